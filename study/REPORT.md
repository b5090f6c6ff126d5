# Signal-path and reset study

This study fixes the topology and sizes of the converter's signal path at schematic level and
settles the offset-storing reset in the whole loop, before more of the converter is laid out. It
compares the offset-storing reset with the paper's zero-charge reset. Every device of the loop is
a kit device with the kit's corner models. Ideal sources appear only in the benches, and they
stand in for the on-chip sequencer that drives RSTB, RST, SEL, HLD and PRE, for the reset
reference's 2 nA generator, for the input and for the supply.

## The loop

`study/loop_os.sp` holds the loop with the offset-storing reset and `study/loop_zc.sp` the same
loop with the zero-charge reset. `study/parts.sp` holds the switch and the floating-gate
subcircuits. The squarer/divider follows the paper's Figs. 3 to 5 (eq. 10): M4 is the divisor
diode, M5 and M6 carry Ip and In as half-diodes, and M1, M2 and M3 give Ip^2/Iout, In^2/Iout and
Ip In/Iout. The sum I1 + I2 - 2 I3 feeds a 1T1C log-domain loop filter, whose diode's copies feed
the divisor and a half-size output stage.

| Block | Devices and sizes |
|---|---|
| FG devices M1 to M6 | hv pMOS 1/2 um, two cap_cmim inputs of 2 x 2 um (6.3 fF each), a 0.3/10 um pMOS reset switch, about 16 fF of gate in all |
| Drain-coupling trims (R7) | The half-diodes' own-drain capacitor is 2.7 % shorter, for a C_gd of 0.17 fF. M1 to M3 sit on 1/1 um pMOS cascodes and both of their capacitors are 4 % longer, because the cascode's source moves with the log of the current |
| Splitter sinks N5, N6 | hv nMOS 1/2 um on 1/1 um nMOS cascodes. Each has a floating gate of its own, coupled to V6 by a 1.8 x 1.8 um cap_cmim and reset as a diode on I_Q = I_R / 4 from matched 1000 um2 pMOS copies |
| Reset reference | I_R = 2 nA into a 1000 um2 nMOS diode, six 1000 um2 copies switched onto the FG drains during a refresh |
| DC path | Filter diode and its copies 2000 um2 pMOS, turnarounds and the T mirrors 1000 to 2000 um2 nMOS, all 10 um long |
| Loop filter | C1, a 180 x 180 um cap_cmim to VDD, with the mirror gates about 60 pF |
| Output filter | A half-size copy of I_f into C2, a 75 x 75 um cap_cmim, about 11 pF with the gates, and an IOUT copy of twice that |
| Switches | Transmission gates of 0.3/2 um |

IIN enters V6, the drain of M6, so the pin sits at a pMOS diode's voltage. The split is
class-AB without a loop of its own: as In falls V6 rises, the sinks' gates follow V6 through
their capacitors, and the common sink current S = Ip = In + Iin grows. With the coupling of the
sinks' gates near M6's own weight, Ip In stays near I_Q^2. Ip - In = Iin holds by Kirchhoff's
law at V5 and V6 as long as the two sinks carry the same S, which the reset makes true to the
matching of the two pMOS copies.

### Reset sequence

| Step | Signal | What happens |
|---|---|---|
| 1 | SEL and HLD rise | Every FG drain moves onto its own I_R copy, IIN onto a dummy load at the pin's voltage, the sinks' drains onto their I_Q copies. C1 and C2 hold |
| 2 | RSTB falls to 0 V, RST rises to VDD | Each floating gate joins its drain for T_R |
| 3 | RSTB ramps to VDD and RST to 0 V over 100 us | The switches turn off while every drain carries its reset current alone |
| 4 | SEL falls 10 us after the ramp | The drains, IIN and the divisor and splitter sinks return |
| 5 | HLD falls 2 ms after SEL | C1 and C2 rejoin the loop once the squarer's outputs have recovered |

At power-up PRE puts short reference copies on the filter diodes, about 7 I_R on C1's and half that
on C2's, so that C1 and C2, which sit on VDD and rise with it, come down to a nonzero I_out
within the power-up reset.

The zero-charge loop holds every FG gate and drive node at VDD while RSTB is low, as in the paper,
and keeps the rest of the sequence.

## How to run it

`make study` runs five drivers side by side and writes their records under `build/study/`. Each
run has a folder of its own and one ngspice thread. A driver exits non-zero if a run fails or a
figure is missing. `study/run.py` writes the corner's model libraries ahead of each deck and sets
the deck's own `.param` values, `study/tables.py` prints the tables below from the records.

| Driver | Decks | What it measures |
|---|---|---|
| `rms_sweep.py` | `rms.sp`, `dc.sp`, `ripple.sp` | RMS error at 1 to 20 nA rms at three corners with each reset, DC inputs of +-20 nA with a refresh, the ripple over a window that holds a refresh, the class-AB bias, the halved capacitor, the start from VDD and the tolerance check |
| `reset_sweep.py` | `reset.sp` | Reset voltages and time constants, gate error at the end of the pulse, turn-off steps and the change of I_out, for pulses of 0.3, 1 and 3 ms, edges of 1, 10 and 100 us, RSTB low at 0 V and -1 V, at three corners, and gates started from wrong charge at ss_cold |
| `loopdc.py` | `inject.sp`, `poles.sp`, `powerup.sp` | Switch leakage and the loop's sensitivity to 1 pA on each gate at ff_hot, the pole of every node at the least current of a 1 nA rms cycle, and the power-up from a VDD ramp |
| `montecarlo.py` | `rms.sp` | 40 fixed-seed samples at 1 and 20 nA rms at tt with each reset, one invocation per reset |

The rms bench ramps VDD in 10 us, holds the power-up reset for 4 ms, settles for the larger of 8
(tau_1 + tau_2) and 3 ms, refreshes at a peak of the sine, waits 2 ms of hold and 6 (tau_1 + tau_2),
and measures over 20 periods. The time constants follow "Elemure architecture", Settling and
bench length. The error is the mean of IOUT over the window against irms, the ripple its peak to
peak over the mean, and the supply current the mean current of the VDD source, which includes the
reset reference.

## Results

The runs below were started by `make study` on commit 7ccd878, whose loop, parts and benches are
those of this report's commit. Three drivers were restarted with `--reuse` while they ran, which
kept the runs already finished: the rms sweep with two processes, and the Monte Carlo as one
invocation per reset. The leakage and pole benches (`inject.sp`, `poles.sp`) were then changed to
start from a VDD ramp, because the operating point that they started from left the reference
line unsettled. After the second fresh review (design review H1 and H3) the leakage bench and
the reset sweep were given the second sink gate g6, and the reset sweep's pulse was moved to
start after the class-AB bias line has settled. Those runs come from the version in this
report's commit. The tables were
written by `study/tables.py` from the records under `build/study/`.

With the offset-storing reset the loop meets rms_error at all fifteen points, within 1.8 %, the
supply current at 20 nA rms is 143 to 148 nA against the 165 nA target, the ripple after a
refresh is under 1 % at 10 nA, and DC inputs of +-20 nA with a refresh while they are present
read within 1.6 %. These figures are taken after the bench's refresh, when the class-AB bias line
has settled. The loop misses the ripple row over a window that holds a refresh, the drift budget
at ff_hot, the mismatch row at 1 nA (and at 20 nA once the coupling capacitors' mismatch is
counted), the convergence check at 1 nA, and a clean power-up. The zero-charge reset
misses rms_error at eleven points.

The class-AB bias trades error at 1 nA against current. I_Q = I_R puts +11.6 % of error on 1 nA,
because the multiplier term 2 I3 = 2 I_Q^2 / I_out is then eight times the output, and
I_R / 20 leaves the split without enough current to follow the sine at 20 nA. I_R / 4 costs
about 4 nA over I_R / 20 at 1 nA.

Halving M5's V4 capacitor gives -12.7 % at 1 nA, +1.7 % at 10 nA and +4.2 % at 20 nA, so the
fault fails rms_error at 1 nA. `study/halved_estimate.py` evaluates the relations derived in its
header for the same loop (Ct = 16.5 fF, I_Q = 0.5 nA) and gives -8.9 %, +3.9 % and +6.8 %, with
the same sign at each point and within a factor of 2.4.

The Monte Carlo meets R4 at 20 nA, where abs(e_0) + 3.3 sigma is 5.90 % and the worst sample
-4.04 %, but only without the mismatch of the sinks' coupling capacitors, which these samples
leave out. By the kit's coefficient that adds about 0.6 % per sigma and takes the sum to about
6.3 % (design review H4). At 1 nA sigma is 6.3 % and seed 13 reads +20.1 %. Seed 20 stopped in
ngspice with a time step too small on the reference line and counts as failed. The kit's
capacitor mismatch is not in these samples. By the driver's model of the ideal loop the 2 x 2 um units add
about 0.5 % of sigma at 1 nA and 0.2 % at 20 nA to the offset-storing loop, and 6.1 % and 1.2 %
to the zero-charge loop.

Leakage sets the refresh interval at ff_hot. Each pMOS switch leaks 2 to 6 fA at its gate's
operating point, and one gate can move I_out by 267 %/fC at 1 nA (M5), so M5's leakage alone
moves I_out by 1.2 %/ms. The gates' effects partly cancel, most of all between the two sinks'
gates g and g6, which pull I_out by nearly equal amounts in opposite senses. The tables give the
drift over 10, 40 and 100 ms for each gate's own leakage (the spread), for the largest leakage on
every gate (equal), and for the worst signs (a bound). The noise column, half the part of the two
injected steps that does not reverse, summed over the gates and weighted by their leakage, is
larger than the spread's drift rate at 1 and 10 nA and about equal to it at 20 nA, so those
rates are not resolved. Only the single-gate figure and the bound stand, and both put the
refresh interval at milliseconds, against a refresh of 3 ms and a hold of 2 ms.

The times in the last table come from runs that shared the machine with four to six others. On
this machine eight ngspice runs side by side each take about five times as long as one alone,
so CI should not run more than five at a time. At these times the plan's count for rmsdc (15 rms
runs, 18 dc runs, 80 Monte Carlo runs and 15 runs under the halved-capacitor fault) takes about
11,000 s of run time on the schematic loop, about 37 minutes at five runs at a time. The
extracted converter will be slower, so the count is renewed when it is built.

### RMS, DC and ripple

Signed RMS error in percent, rms bench (`rms.sp`), runs `rms_<reset>_<corner>_<irms>`
| irms | os tt | os ss_cold | os ff_hot | zc tt | zc ss_cold | zc ff_hot |
|---|---|---|---|---|---|---|
| 1 nA | -1.06 | +0.60 | +1.60 | -29.26 | -27.20 | +2.21 |
| 2 nA | -1.60 | -0.47 | -0.11 | -9.63 | -12.54 | +20.63 |
| 5 nA | -1.71 | -1.50 | -0.33 | -3.42 | -7.10 | +32.26 |
| 10 nA | -1.43 | -1.74 | +0.19 | -2.62 | -6.36 | +34.99 |
| 20 nA | -0.98 | -1.58 | +0.64 | -1.36 | -6.10 | +35.72 |

Supply current at 20 nA rms, ripple at 10 nA rms after the refresh and over a window that holds it (`ripple.sp`), and the error of a 20 nA DC input of each sign with a refresh while it is present (`dc.sp`)
| Reset | Corner | Supply at 20 nA (nA) | Ripple (%) | Ripple with refresh (%) | DC +20 nA (%) | DC -20 nA (%) |
|---|---|---|---|---|---|---|
| os | tt | 145.6 | 0.49 | 16.06 | -0.65 | +0.54 |
| os | ss_cold | 142.8 | 0.59 | 7.09 | -1.54 | -1.53 |
| os | ff_hot | 147.8 | 0.99 | 14.96 | -1.29 | -1.11 |
| zc | tt | 138.0 | 3.57 | 14.60 | -24.62 | +4.72 |
| zc | ss_cold | 133.7 | 0.97 | 17.24 | -10.61 | +4.80 |
| zc | ff_hot | 181.9 | 12.44 | 18.86 | -58.20 | +0.42 |

Class-AB bias I_Q at tt, offset-storing reset, runs `bias_<setting>_<irms>`
| Bias | Error 1 nA (%) | Ripple 1 nA (%) | Supply 1 nA (nA) | Error 20 nA (%) | Ripple 20 nA (%) | Supply 20 nA (nA) |
|---|---|---|---|---|---|---|
| I_Q = I_R | +11.62 | 2.54 | 27.4 | -1.35 | 1.19 | 152.3 |
| I_Q = I_R / 2 | +1.13 | 0.67 | 21.1 | -1.19 | 1.07 | 148.1 |
| I_Q = I_R / 4, chosen | -1.06 | 0.21 | 17.7 | -0.98 | 2.14 | 145.6 |
| I_Q = I_R / 20, near class B | -7.28 | 0.27 | 13.3 | +316.03 | 435.48 | 532.5 |

M5's V4 input capacitor halved, tt, runs `halved_<irms>`
| irms | Halved (%) | Sound (%) |
|---|---|---|
| 1 nA | -12.70 | -1.06 |
| 10 nA | +1.66 | -1.43 |
| 20 nA | +4.21 | -0.98 |

C1 precharged to VDD at power-up instead of the reference copy, tt, runs `precharged_<irms>`
| irms | Error (%) | Supply (nA) |
|---|---|---|
| 1 nA | -1.04 | 17.7 |
| 10 nA | -1.53 | 77.5 |

Tolerance check at tt, offset-storing reset: the change of the error when reltol goes from 1e-4 to 1e-5 and abstol from 1e-13 to 1e-14, runs `tight_<tolerance>_<irms>`
| irms | Error (%) | reltol 1e-5 (points) | abstol 1e-14 (points) |
|---|---|---|---|
| 1 nA | -1.058 | -2.045 | -1.851 |
| 20 nA | -0.980 | +0.135 | -0.008 |

Wall time of one ngspice run, by kind, with five to seven runs sharing the machine
| Kind | Runs | Mean (s) | Longest (s) |
|---|---|---|---|
| rms 1 nA | 6 | 123 | 189 |
| rms 2 nA | 6 | 70 | 123 |
| rms 5 nA | 6 | 44 | 70 |
| rms 10 nA | 6 | 46 | 82 |
| rms 20 nA | 6 | 49 | 87 |
| dc | 12 | 78 | 130 |
| ripple | 6 | 84 | 128 |
| bias | 6 | 101 | 158 |
| halved | 3 | 90 | 139 |
| precharged | 2 | 93 | 129 |
| tight | 4 | 99 | 145 |

### Reset

Reset voltages and tail time constants, 10 ms reference pulse (`reset.sp`)
| Run | RSTB low (V) | FG gates (V) | G (V) | Tail tau (us) |
|---|---|---|---|---|
| reference_tt_v0 | 0 | 0.9691 | 0.4049 | 208 to 577 |
| reference_tt_v-1 | -1 | 0.9691 | 0.4049 | 208 to 578 |
| reference_ss_cold_v0 | 0 | 0.7999 | 0.4899 | 179 to 542 |
| reference_ss_cold_v-1 | -1 | 0.7999 | 0.4899 | 179 to 520 |
| reference_ff_hot_v0 | 0 | 1.1676 | 0.2889 | 258 to 917 |
| reference_ff_hot_v-1 | -1 | 1.1676 | 0.2889 | 258 to 918 |

Gate error at the end of the pulse and turn-off step, largest of the six FG gates, and of the sinks' gates g and g6, and the change of I_out against the 100 us release from 0 V, runs `<corner>_v<RSTB low>_tr<T_R>_e<edge>`
| Run | FG error (mV) | g error (mV) | g6 error (mV) | FG step (mV) | g step (mV) | g6 step (mV) | I_out change (%) |
|---|---|---|---|---|---|---|---|
| ff_hot_v-1_tr0.3m_e100u | 4.87 | +4.16 | +4.16 | 1.78 | -9.5 | -9.5 | +0.61 |
| ff_hot_v-1_tr0.3m_e10u | 4.87 | +4.16 | +4.16 | 28.86 | -204.2 | -204.2 | +5.30 |
| ff_hot_v-1_tr0.3m_e1u | 4.87 | +4.16 | +4.16 | 260.85 | -240.9 | -240.9 | -33.19 |
| ff_hot_v-1_tr1m_e100u | 0.31 | +1.68 | +1.68 | 0.20 | -10.5 | -10.5 | -0.74 |
| ff_hot_v-1_tr1m_e10u | 0.31 | +1.68 | +1.68 | 34.04 | -213.6 | -213.6 | +4.47 |
| ff_hot_v-1_tr1m_e1u | 0.31 | +1.68 | +1.68 | 281.84 | -230.3 | -230.3 | -40.25 |
| ff_hot_v-1_tr3m_e100u | 0.00 | +0.03 | +0.03 | 0.27 | -10.5 | -10.5 | -0.69 |
| ff_hot_v-1_tr3m_e10u | 0.00 | +0.03 | +0.03 | 34.85 | -215.9 | -215.9 | +4.67 |
| ff_hot_v-1_tr3m_e1u | 0.00 | +0.03 | +0.03 | 283.19 | -230.6 | -230.6 | -42.67 |
| ff_hot_v0_tr0.3m_e100u | 4.87 | +4.16 | +4.16 | 1.75 | -7.8 | -7.8 | +0.00 |
| ff_hot_v0_tr0.3m_e10u | 4.87 | +4.16 | +4.16 | 11.28 | -115.1 | -115.1 | +2.92 |
| ff_hot_v0_tr0.3m_e1u | 4.87 | +4.16 | +4.16 | 22.06 | -255.6 | -255.6 | +7.33 |
| ff_hot_v0_tr1m_e100u | 0.31 | +1.68 | +1.68 | 0.17 | -8.5 | -8.5 | +0.00 |
| ff_hot_v0_tr1m_e10u | 0.31 | +1.68 | +1.68 | 12.31 | -120.0 | -120.0 | +0.32 |
| ff_hot_v0_tr1m_e1u | 0.31 | +1.68 | +1.68 | 29.63 | -255.3 | -255.3 | +5.86 |
| ff_hot_v0_tr3m_e100u | 0.00 | +0.03 | +0.03 | 0.20 | -8.5 | -8.5 | +0.00 |
| ff_hot_v0_tr3m_e10u | 0.00 | +0.03 | +0.03 | 12.44 | -123.5 | -123.5 | +1.15 |
| ff_hot_v0_tr3m_e1u | 0.00 | +0.03 | +0.03 | 30.15 | -255.9 | -255.9 | +5.27 |
| ss_cold_v-1_tr0.3m_e100u | 1.91 | +2.51 | +2.51 | 0.87 | -13.4 | -13.4 | -0.22 |
| ss_cold_v-1_tr0.3m_e10u | 1.91 | +2.51 | +2.51 | 3.76 | -100.5 | -100.5 | +1.30 |
| ss_cold_v-1_tr0.3m_e1u | 1.91 | +2.51 | +2.51 | 30.71 | -171.1 | -171.1 | +6.69 |
| ss_cold_v-1_tr1m_e100u | 0.04 | +0.49 | +0.49 | 0.03 | -14.1 | -14.1 | +0.57 |
| ss_cold_v-1_tr1m_e10u | 0.04 | +0.49 | +0.49 | 3.77 | -103.2 | -103.2 | +1.48 |
| ss_cold_v-1_tr1m_e1u | 0.04 | +0.49 | +0.49 | 42.00 | -165.1 | -165.1 | +7.15 |
| ss_cold_v-1_tr3m_e100u | 0.00 | +0.00 | +0.00 | 0.03 | -14.0 | -14.0 | +0.16 |
| ss_cold_v-1_tr3m_e10u | 0.00 | +0.00 | +0.00 | 3.77 | -103.4 | -103.4 | +1.37 |
| ss_cold_v-1_tr3m_e1u | 0.00 | +0.00 | +0.00 | 42.09 | -165.5 | -165.5 | +7.08 |
| ss_cold_v0_tr0.3m_e100u | 2.06 | +2.52 | +2.52 | 0.95 | -9.2 | -9.2 | +0.00 |
| ss_cold_v0_tr0.3m_e10u | 2.06 | +2.52 | +2.52 | 0.49 | -32.5 | -32.5 | -0.46 |
| ss_cold_v0_tr0.3m_e1u | 2.06 | +2.52 | +2.52 | 1.04 | -55.1 | -55.1 | -2.06 |
| ss_cold_v0_tr1m_e100u | 0.04 | +0.50 | +0.50 | 0.04 | -9.8 | -9.8 | +0.00 |
| ss_cold_v0_tr1m_e10u | 0.04 | +0.50 | +0.50 | 0.36 | -33.3 | -33.3 | +0.02 |
| ss_cold_v0_tr1m_e1u | 0.04 | +0.50 | +0.50 | 0.97 | -55.3 | -55.3 | -1.86 |
| ss_cold_v0_tr3m_e100u | 0.00 | +0.00 | +0.00 | 0.03 | -9.8 | -9.8 | +0.00 |
| ss_cold_v0_tr3m_e10u | 0.00 | +0.00 | +0.00 | 0.36 | -33.5 | -33.5 | -0.22 |
| ss_cold_v0_tr3m_e1u | 0.00 | +0.00 | +0.00 | 0.97 | -55.4 | -55.4 | -1.94 |
| tt_v-1_tr0.3m_e100u | 3.24 | +3.62 | +3.62 | 1.41 | -11.3 | -11.3 | +0.20 |
| tt_v-1_tr0.3m_e10u | 3.24 | +3.62 | +3.62 | 18.00 | -130.5 | -130.5 | +4.93 |
| tt_v-1_tr0.3m_e1u | 3.24 | +3.62 | +3.62 | 148.49 | -163.9 | -163.9 | +13.72 |
| tt_v-1_tr1m_e100u | 0.11 | +0.96 | +0.96 | 0.14 | -12.3 | -12.3 | +1.19 |
| tt_v-1_tr1m_e10u | 0.11 | +0.96 | +0.96 | 19.36 | -136.5 | -136.5 | +5.63 |
| tt_v-1_tr1m_e1u | 0.11 | +0.96 | +0.96 | 163.67 | -156.1 | -156.1 | +13.72 |
| tt_v-1_tr3m_e100u | 0.00 | +0.01 | +0.01 | 0.16 | -12.3 | -12.3 | +0.26 |
| tt_v-1_tr3m_e10u | 0.00 | +0.01 | +0.01 | 19.58 | -137.3 | -137.3 | +5.60 |
| tt_v-1_tr3m_e1u | 0.00 | +0.01 | +0.01 | 164.21 | -156.4 | -156.4 | +13.59 |
| tt_v0_tr0.3m_e100u | 3.23 | +3.62 | +3.62 | 1.36 | -8.8 | -8.8 | +0.00 |
| tt_v0_tr0.3m_e10u | 3.23 | +3.62 | +3.62 | 3.47 | -66.7 | -66.7 | +4.97 |
| tt_v0_tr0.3m_e1u | 3.23 | +3.62 | +3.62 | 2.56 | -138.0 | -138.0 | +3.30 |
| tt_v0_tr1m_e100u | 0.11 | +0.95 | +0.95 | 0.10 | -9.5 | -9.5 | +0.00 |
| tt_v0_tr1m_e10u | 0.11 | +0.95 | +0.95 | 3.57 | -69.0 | -69.0 | +3.89 |
| tt_v0_tr1m_e1u | 0.11 | +0.95 | +0.95 | 2.40 | -140.4 | -140.4 | +3.99 |
| tt_v0_tr3m_e100u | 0.00 | +0.01 | +0.01 | 0.14 | -9.5 | -9.5 | +0.00 |
| tt_v0_tr3m_e10u | 0.00 | +0.01 | +0.01 | 3.58 | -69.8 | -69.8 | +3.71 |
| tt_v0_tr3m_e1u | 0.00 | +0.01 | +0.01 | 2.40 | -140.8 | -140.8 | +3.92 |

I_out 8 ms after the release, against the 100 us release from 0 V, and against the DC input of 10 nA
| Run | I_out change (%) | I_out error (%) |
|---|---|---|
| settled_ff_hot_v-1_tr1m_e100u | -1.68 | -0.31 |
| settled_ff_hot_v-1_tr1m_e10u | +6.22 | +7.70 |
| settled_ff_hot_v0_tr1m_e100u | +0.00 | +1.39 |
| settled_ff_hot_v0_tr1m_e10u | +1.68 | +3.09 |
| settled_ss_cold_v-1_tr1m_e100u | +1.10 | -1.10 |
| settled_ss_cold_v-1_tr1m_e10u | +7.54 | +5.21 |
| settled_ss_cold_v0_tr1m_e100u | +0.00 | -2.17 |
| settled_ss_cold_v0_tr1m_e10u | +2.62 | +0.39 |
| settled_tt_v-1_tr1m_e100u | +1.79 | +1.10 |
| settled_tt_v-1_tr1m_e10u | +9.77 | +9.02 |
| settled_tt_v0_tr1m_e100u | +0.00 | -0.68 |
| settled_tt_v0_tr1m_e10u | +2.35 | +1.66 |

Gates started from wrong charge at ss_cold, error left at the end of the pulse
| Run | Start error, FG (mV) | End error, FG (mV) | End error, g (mV) | End error, g6 (mV) |
|---|---|---|---|---|
| wrong_ss_cold_v0_tr0.3m | 38.5 | 3.186 | +2.175 | +2.175 |
| wrong_ss_cold_v0_tr1m | 38.5 | 0.085 | +0.631 | +0.631 |
| wrong_ss_cold_v0_tr3m | 38.5 | 0.000 | +0.002 | +0.002 |
| wrong_ss_cold_v-1_tr0.3m | 38.5 | 1.905 | +2.508 | +2.508 |
| wrong_ss_cold_v-1_tr1m | 38.5 | 0.038 | +0.485 | +0.485 |
| wrong_ss_cold_v-1_tr3m | 38.5 | 0.000 | +0.001 | +0.001 |

### Leakage, poles and power-up


Gate leakage and sensitivity at ff_hot, DC input 10 nA, I_out 10.15 nA (`inject.sp`)
| Gate | V (V) | Leak (fA) | C (fF) | Drift (mV/s) | dI_out/I_out (%/fC) | Noise (%/fC) |
|---|---|---|---|---|---|---|
| xm1 | 1.084 | +5.64 | 16.4 | +344 | -87.2 | 5.7 |
| xm2 | 1.360 | +2.51 | 15.9 | +158 | -2.1 | 36.8 |
| xm3 | 1.222 | +4.15 | 15.8 | +262 | +7.0 | 38.5 |
| xm4 | 1.089 | +5.42 | 15.7 | +344 | -66.4 | 18.0 |
| xm5 | 1.087 | +5.44 | 15.8 | +345 | +134.5 | 7.9 |
| xm6 | 1.226 | +4.56 | 15.2 | +300 | -8.9 | 8.8 |
| g | 0.412 | -0.55 | 8.7 | -63 | +293.2 | 4.0 |
| g6 | 0.412 | -0.55 | 8.7 | -63 | -281.3 | 19.2 |

Gate leakage and sensitivity at ff_hot, DC input 20 nA, I_out 19.97 nA (`inject.sp`)
| Gate | V (V) | Leak (fA) | C (fF) | Drift (mV/s) | dI_out/I_out (%/fC) | Noise (%/fC) |
|---|---|---|---|---|---|---|
| xm1 | 1.051 | +6.00 | 16.8 | +357 | -57.1 | 6.7 |
| xm2 | 1.402 | +1.92 | 15.9 | +120 | +0.5 | 0.5 |
| xm3 | 1.225 | +4.11 | 15.8 | +260 | +3.0 | 3.6 |
| xm4 | 1.053 | +5.73 | 16.2 | +355 | -56.7 | 3.6 |
| xm5 | 1.052 | +5.74 | 16.2 | +355 | +108.0 | 0.4 |
| xm6 | 1.228 | +5.56 | 15.2 | +366 | -9.1 | 0.3 |
| g | 0.441 | -0.62 | 9.0 | -69 | +252.2 | 0.1 |
| g6 | 0.441 | -0.62 | 9.0 | -69 | -246.9 | 3.3 |

Gate leakage and sensitivity at ff_hot, DC input 1 nA, I_out 1.04 nA (`inject.sp`)
| Gate | V (V) | Leak (fA) | C (fF) | Drift (mV/s) | dI_out/I_out (%/fC) | Noise (%/fC) |
|---|---|---|---|---|---|---|
| xm1 | 1.156 | +4.89 | 15.9 | +307 | -184.1 | 28.0 |
| xm2 | 1.238 | +3.84 | 15.8 | +243 | -6.6 | 16.5 |
| xm3 | 1.199 | +4.36 | 15.8 | +276 | +149.0 | 6.0 |
| xm4 | 1.199 | +4.48 | 15.2 | +294 | -80.4 | 17.6 |
| xm5 | 1.179 | +4.61 | 15.3 | +302 | +267.3 | 50.4 |
| xm6 | 1.225 | +4.25 | 15.2 | +280 | -67.2 | 63.9 |
| g | 0.334 | -0.35 | 8.4 | -41 | +593.2 | 52.8 |
| g6 | 0.334 | -0.35 | 8.4 | -41 | -465.2 | 30.7 |

Output drift from leakage at ff_hot
| Input | Leakage | 10 ms (%) | 40 ms (%) | 100 ms (%) | Refresh for 1 % (ms) |
|---|---|---|---|---|---|
| 10 nA | each gate its own (spread) | -1.431 | -5.725 | -14.314 | 7.0 |
| 10 nA | the largest on every gate (equal) | -0.630 | -2.520 | -6.301 | 15.9 |
| 10 nA | the largest on every gate, worst signs (bound) | 49.664 | 198.658 | 496.645 | 0.2 |
| 20 nA | each gate its own (spread) | -0.892 | -3.569 | -8.923 | 11.2 |
| 20 nA | the largest on every gate (equal) | -0.371 | -1.482 | -3.705 | 27.0 |
| 20 nA | the largest on every gate, worst signs (bound) | 44.052 | 176.208 | 440.520 | 0.2 |
| 1 nA | each gate its own (spread) | 2.653 | 10.611 | 26.527 | 3.8 |
| 1 nA | the largest on every gate (equal) | 10.057 | 40.230 | 100.574 | 1.0 |
| 1 nA | the largest on every gate, worst signs (bound) | 88.572 | 354.287 | 885.717 | 0.1 |

Poles at tt with C1 held at I_out = 0.845 nA and IIN = 0 (`poles.sp`)
| Node | Pole (kHz) | C (fF) | g (nS) |
|---|---|---|---|
| v4 | 24.5 | 64.3 | 15.18 |
| v5 | 3.2 | 17.0 | 0.39 |
| v6 | 7.3 | 26.0 | 1.21 |
| g | floating gate, follows v6 |  |  |
| d1 | 18.7 | 2.5 | 0.24 |
| d2 | 18.9 | 2.5 | 0.25 |
| d3 | 18.8 | 2.5 | 0.25 |
| k1 | 18.2 | 2.4 | 0.24 |
| k2 | 19.0 | 2.4 | 0.25 |
| k3 | 18.9 | 2.4 | 0.25 |
| sum | 0.3 | 5328.6 | 5.24 |
| q3 | 0.3 | 3933.4 | 3.99 |
| n5d | 135.8 | 2.0 | 1.67 |
| n6d | 164.7 | 2.0 | 1.92 |

q3 by its parts: I = 0.012 nA, n U_T = 36.7 mV, C = 3896 fF, I / (2 pi n U_T C) = 0.01 kHz against 0.25 kHz simulated.

Power-up from a VDD ramp with a 10 nA rms input, times from the start of the ramp (`powerup.sp`). A cell reads failed where the run failed or the figure never came
| Corner | IREF line settled (ms) | Release (ms) | Gates settled (ms) | I_out within 1 % (ms) | Final I_out (nA) |
|---|---|---|---|---|---|
| ss_cold | 4.57 | failed | failed | failed | failed |
| tt | 2.68 | 2.70 | 7.51 | 3.71 | 177.19 |

### Monte Carlo

Monte Carlo at tt, seeds 1 to 40, `rms.sp` with the kit's mismatch library (`montecarlo.py`)
| Set | Samples | Failed seeds | e_0 (%) | Worst (%) | Mean (%) | Sigma (%) | abs(e_0) + 3.3 sigma (%) | Inside 6 % | Run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| os_1n | 39 | 20 | -1.06 | +20.14 (seed 13) | -0.53 | 6.30 | 21.85 | no | 130 |
| os_20n | 40 | none | -0.98 | -4.04 (seed 19) | -0.79 | 1.49 | 5.90 | yes | 61 |
| zc_1n | 40 | none | -29.26 | -41.29 (seed 29) | -28.38 | 6.09 | 49.35 | no | 94 |
| zc_20n | 40 | none | -1.36 | -16.70 (seed 18) | -1.29 | 7.63 | 26.56 | no | 38 |

## What the study chose

| Question | Choice | Why, with the run |
|---|---|---|
| Reset | Offset-storing | With the same sizes, the zero-charge loop misses rms_error at eleven of fifteen points, from -29.3 % at 1 nA and tt to +35.7 % at 20 nA and ff_hot (runs `rms_zc_*`), while the offset-storing loop stays within 1.8 % at every point (`rms_os_*`) |
| Drive | RSTB between 0 V and VDD | -1 V gives the same reset voltages and tails (`reference_*_v-1`), and with fast edges it throws the FG gates by tens to hundreds of mV |
| Pulse | T_R = 3 ms | Gates started 27 to 39 mV off (the sinks' gates 110 mV) at ss_cold are left within 0.002 mV after 3 ms, against 0.09 mV (the sinks' gates 0.63 mV) after 1 ms (`wrong_ss_cold_*`) |
| Edge | 100 us | FG steps of at most 0.2 mV, alike within 0.27 mV, against 0.4 to 35 mV with 10 us and up to 283 mV with 1 us (reset sweep) |
| Split | Feedforward class-AB, I_Q = I_R / 4 | A feedback common-mode loop could not track at 1 nA (design review T1). The bias rows below give the effect of I_Q on error, ripple and current |
| Sinks | Floating gates of their own, reset on matched copies | Uncalibrated 1/2 um sinks put 7.8 % of error per sigma of their offset (design review G2) |
| Start | Reference copies on both filter diodes (PRE) | A start from C1 at VDD settled in the rms bench (runs `precharged_*`), but the loop can settle near 1 uA when it is released early (design review T2 and T9), and PRE shortens the start |
| Hold | HLD falls 2 ms after SEL | The squarer's outputs need that long to recover at 1 nA (design review G4) |
| Tolerances | reltol 1e-4, abstol 1e-13, gear, 0.5 us step | Tightening each tenfold moves the error at 20 nA by at most 0.14 point, under a tenth of the margin. At 1 nA it moves it by about 2 points, which is listed as a miss |

## Listed misses

These configurations miss a row or a rule of the plan at schematic level. None of them is eased, and each stays open until the converter is built.

| Miss | Figure | Run | What the next attempt changes |
|---|---|---|---|
| Ripple over a window that holds a refresh, 10 nA | 16.1 % at tt, 7.1 % at ss_cold, 15.0 % at ff_hot, against 2 % | `ripple_os_*_10n` | A waveform of the tt case (a copy of ripple.sp, not kept) shows I_out still rising by about 0.3 nA/ms before the refresh and a jump of about 1 nA when HLD falls, as the floating drains of the held filter diodes and their sinks dump their charge into C1 and C2. Park each held drain at its node's voltage during the hold, and settle longer after power-up |
| Drift from leakage at ff_hot | M5's leakage alone moves I_out by 1.2 %/ms at 1 nA. The spread of leakage between the gates gives 1 % in 3.8 ms at 1 nA, 7.0 ms at 10 nA and 11.2 ms at 20 nA, within the measurement's noise. A refresh takes 3 ms and its hold 2 ms | `inject_*` in loopdc.py | The 16 fF gates drift at about 0.3 V/s at ff_hot. Larger gates within the node rule, a switch whose far side is held at the gate's voltage, and less sensitivity on the sinks' gates, which take about 600 %/fC at 1 nA |
| Mismatch | At 1 nA worst +20.1 % (seed 13), sigma 6.3 %, abs(e_0) + 3.3 sigma = 21.8 %, against 6 %, and seed 20 failed in ngspice. At 20 nA about 6.3 % with the coupling capacitors' mismatch (design review H4) | `montecarlo.py`, sets os_1n and os_20n | The sinks' floating gates take the random part of their switches' charge injection at the release. On a trial copy of the loop with 1.2 um coupling capacitors and sink switches free of mismatch (runs not kept), two of three seeds moved from about -5 % to under 1 %. Larger sink gates or a charge-cancelling dummy switch, larger coupling capacitors in a common-centroid pair, and the DC-path mirrors of G7 |
| Convergence at 1 nA | Tightening reltol or abstol tenfold moves the 1 nA error from -1.06 % to -3.10 % or -2.91 %, against a tenth of the 3.9 point margin | `tight_*_1n` | Run the 1 nA cases at reltol 1e-5 and abstol 1e-14 together, and check them at 1e-6 and 1e-15 |
| Zero-charge reset | rms_error missed at 11 of 15 points, from -29.3 % to +35.7 % | `rms_zc_*` | None. The baseline keeps the devices' threshold mismatch and their zero-charge operating point |
| Power-up from a VDD ramp | Released as the reference settled (2.7 ms), I_out ended at 177 nA for a 10 nA rms input at tt, and the ss_cold run failed in ngspice. The class-AB bias line settles only 6.5 ms (tt) to 8.5 ms (ss_cold) after the ramp, so a release before that stores almost no bias in the sinks (design review H2) | `powerup_tt`, `powerup_ss_cold` in loopdc.py | Release only once C1 and the bias line have settled, or precharge the bias line during PRE |
| Reset of the sinks' gates | Their tail is 520 to 540 us at ss_cold and about 0.92 ms at ff_hot with the bias line settled, so 3 ms holds 3.3 to 5.8 tails, not ten. A 3 ms pulse still leaves them within 0.03 mV at every corner | `reference_*`, `wrong_ss_cold_*` | Reset the sinks' gates on a larger I_Q, or on I_R through a ratio, or lengthen the pulse to 10 ms at a lower refresh rate |
| Class-B fallback | +316 % at 20 nA and -7.3 % at 1 nA with I_Q = I_R / 20 | `bias_classb_*` | None. The split needs a least current |
| Poles at the least current | The held state of `poles.sp` carried 0.012 nA in the multiplier against about 0.3 nA expected and gave v5 at 3.2 kHz and v6 at 7.3 kHz, and its check of q3 against I / (2 pi n U_T C) failed, 0.01 kHz by parts against 0.25 kHz simulated. The measurement is therefore open. The sum and q3 nodes sit below 1 kHz, as the plan allows for mirrors that feed only the loop filter | `poles_tt`, `slope_tt` | Hold the state with the split at its quiescent current before stepping the nodes. From w = 0.39, an estimated 0.9 nA and 17 fF, w I / (2 pi n U_T C) puts v5's pole near 90 kHz |
| DC-path mismatch, area and supply step | 1.65 % of DC-path sigma against 1.2 %, about 88,000 um2 against 100,000 um2 with no dummies, 4.3 % for a 50 mV supply step at 1 nA | Design review G7 to G9, on the loop of 0180eec | Larger DC mirrors, stacked MOS and MIM filters, and a refresh on a supply step |

## Not done

- The pole check of `poles.sp` rests on one held state at tt. The zero-crossing point of a 1 nA rms cycle was taken, not the peaks, where the small side of the split carries its least current.
- No release edge between 10 and 100 us was run (design review G10).
- The supply-step case of design review G9 and the edge cliff were not rerun on the final loop.
- cap_cmim mismatch is not in the Monte Carlo. The runner's header selects `cap_typ`, and `montecarlo.py` estimates the capacitors' share instead, from a model of the ideal loop with the kit's coefficient for the 2 x 2 um unit.
- The Monte Carlo of the zero-charge loop ran after that of the offset-storing loop, on one to three processes.
- No bench repeats a refresh at the refresh interval (design review H5).
