## Loop DC study: gate leakage, node poles and power-up

This study covers the offset-storing loop, `loop_os.sp`, at its default parameters. It answers
three review rows. R2 asks how fast switch leakage moves I_out between refreshes, R1 asks whether
every signal-path node reaches 50 kHz at the least current of a 1 nA rms cycle, and D2 asks how
the loop comes up from a VDD ramp.

You reproduce every figure below with

    python3 study/loopdc.py /tmp/study-loopdc/results.json --folder /tmp/study-loopdc/runs

The driver runs at most two ngspice processes and writes each run to a folder of its own under
`--folder`. It exits non-zero if a run fails or a figure is missing. With `--reuse` it keeps the
runs of that folder that finished with the same parameters, tolerances, loop and `parts.sp`. The three benches are
`inject.sp`, `poles.sp` and `powerup.sp`. The driver writes the small leakage and slope decks
itself from the operating points that these benches print, and reads the loop's instances and
defaults from `loop_os.sp` at run time.

Every loop run uses reltol 1e-4 and abstol 1e-14 unless its table says otherwise. The written
decks, `leak_*.sp` and `slope_tt.sp`, use reltol 1e-6 and abstol 1e-16. All three benches set
junction gmin to 1e-18 S, because the default 1e-12 S at about 1 V would carry 1 pA, as much
as the injected test current.

`loop_os.sp` changed while these runs were made. The loop runs (`inject_*`, `poles_tt`,
`powerup_*`) used xm1 to xm3 as plain offset-storing cells, the same circuit as `fgout` with
`otrim=0`. The last rerun of the leakage decks read the new default `otrim=0.04`, so the
capacitance of xm1 to xm3 in the tables is about 3 % above that of the simulated loop. No drift
figure of I_out uses that capacitance. Rerun the driver without `--reuse` to bring every figure to
the current defaults.

### Gate leakage and output drift (R2)

#### Method

1. `inject.sp` starts from the reset's operating point, releases RSTB over 100 us and settles
   the loop on a DC input `idc` for 40 loop time constants (20 at 1 nA).
2. The driver reads every gate voltage and its switch's other terminal from that run. It then
   writes `leak_<idc>.sp`, which biases one 0.3/10 um switch per gate at those voltages. The
   gate side sits at node 0 through a 0 V source and every other terminal sits on a source
   referred to the gate, so that the femtoampere current is not lost in rounding. The pMOS
   switch has its gate and bulk at VDD. The nMOS switch of `g` has its gate and bulk at 0 V.
3. The same deck holds a copy of each whole gate (the FG cell, or the five parts on `g`) with
   its inputs at their operating voltages through 1 kOhm. A 10 mV, 50 kHz sine on the gate gives
   its capacitance from the currents at the rising and falling zero crossings.
4. `inject.sp` runs again with each gate's leakage cancelled by a bench source (`icomp1` to
   `icomp7`), so that the loop holds still. Each gate in turn takes +1 pA for `tp` and one window
   later -1 pA for `tp`. The sensitivity is half the difference of the two steps of I_out,
   divided by I_out and by the charge, which cancels the loop's own linear drift.
5. The drift rate is the sum over gates of sensitivity times leakage. The refresh interval is
   the time to 1 % of I_out at that rate.

The leakage is that of the switch alone. The whole-cell copies leak the same to within 0.01 fA,
so the FG device and the MIM capacitors add nothing. A positive leakage charges the gate up.

The spread column is half the part of the two steps of I_out that does not reverse with the
pulse, per fC. It is the noise floor of the sensitivity. At 10 and 20 nA it lies well under the
three large sensitivities (xm1, xm4, xm5). At 1 nA the windows are 11 ms long, and even at reltol
1e-5 with a 60 us pulse the loop wanders by several % per window, so only xm1, xm5 and xm6 stand
clear of their spread there. The worst-sign rows add the magnitudes and so include the noise,
which makes them pessimistic.

A plain transient does not give the drift. Without the cancelling sources, the 1 nA run's I_out
moved by 0.3 % to 15 % per 11 ms window, and the cancelled run moved by a similar amount, so
that motion is integration error of the floating gates and not leakage.

#### DC input 1nA, ff_hot

I_out 1.022 nA. Runs: operating point `inject.sp` ff_hot idc=1n nsettle=20 nwindow=6 tstep=2u, reltol 1e-4; leakage `leak_1n.sp` ff_hot; sensitivity `inject.sp` ff_hot idc=1n nsettle=20 nwindow=6 tstep=2u tp=60u icomp1..7 from the leak run, reltol 1e-5.

| Gate | V (V) | Switch leak (fA) | C (fF) | Leak drift (mV/s) | 1 pA drift (V/s) | dI_out/I_out (%/fC) | Spread (%/fC) |
|---|---|---|---|---|---|---|---|
| `x1.xm1.fg` | 1.1637 | 4.64 | 15.9 | 293 | 63.1 | -164 | 9.6 |
| `x1.xm2.fg` | 1.2657 | 3.14 | 15.8 | 198 | 63.1 | -1.36 | 29 |
| `x1.xm3.fg` | 1.2150 | 3.91 | 15.8 | 247 | 63.3 | +96.8 | 72 |
| `x1.xm4.fg` | 1.1995 | 4.43 | 15.2 | 291 | 65.7 | -80.9 | 47 |
| `x1.xm5.fg` | 1.1817 | 4.53 | 15.2 | 297 | 65.6 | +169 | 11 |
| `x1.xm6.fg` | 1.2335 | 4.02 | 15.2 | 264 | 65.7 | -63.9 | 8.7 |
| `x1.g` | 0.3314 | -29.87 | 17.1 | -1748 | 58.5 | -30.2 | 23 |

| Leakage case | Rate (%/s) | 10 ms (%) | 40 ms (%) | 100 ms (%) | Refresh for 1 % |
|---|---|---|---|---|---|
| Each gate its own leakage | +0.668 | +0.00668 | +0.0267 | +0.0668 | 1.5 s |
| Largest leakage on every gate, one sign | -2.22 | -0.0222 | -0.0886 | -0.222 | 451 ms |
| Largest leakage on every gate, worst signs | +18.1 | +0.181 | +0.725 | +1.81 | 55.2 ms |

#### DC input 10nA, ff_hot

I_out 9.882 nA. Runs: operating point `inject.sp` ff_hot idc=10n, reltol 1e-4; leakage `leak_10n.sp` ff_hot; sensitivity `inject.sp` ff_hot idc=10n icomp1..7 from the leak run, reltol 1e-4.

| Gate | V (V) | Switch leak (fA) | C (fF) | Leak drift (mV/s) | 1 pA drift (V/s) | dI_out/I_out (%/fC) | Spread (%/fC) |
|---|---|---|---|---|---|---|---|
| `x1.xm1.fg` | 1.0886 | 5.61 | 16.4 | 343 | 61.1 | -66.2 | 16 |
| `x1.xm2.fg` | 1.4342 | 2.34 | 15.9 | 147 | 62.9 | -9.38 | 9.4 |
| `x1.xm3.fg` | 1.2613 | 4.06 | 15.8 | 257 | 63.3 | +7.49 | 24 |
| `x1.xm4.fg` | 1.0907 | 5.40 | 15.7 | 343 | 63.6 | -39 | 1 |
| `x1.xm5.fg` | 1.0889 | 5.43 | 15.8 | 344 | 63.4 | +118 | 22 |
| `x1.xm6.fg` | 1.2664 | 4.63 | 15.2 | 304 | 65.7 | +0.137 | 0.15 |
| `x1.g` | 0.4108 | -30.27 | 18.3 | -1658 | 54.8 | -11.1 | 17 |

| Leakage case | Rate (%/s) | 10 ms (%) | 40 ms (%) | 100 ms (%) | Refresh for 1 % |
|---|---|---|---|---|---|
| Each gate its own leakage | +0.405 | +0.00405 | +0.0162 | +0.0405 | 2.5 s |
| Largest leakage on every gate, one sign | +0.00624 | +6.24e-05 | +0.00025 | +0.000624 | 1.6e+02 s |
| Largest leakage on every gate, worst signs | +7.62 | +0.0762 | +0.305 | +0.762 | 131 ms |

#### DC input 20nA, ff_hot

I_out 19.577 nA. Runs: operating point `inject.sp` ff_hot idc=20n, reltol 1e-4; leakage `leak_20n.sp` ff_hot; sensitivity `inject.sp` ff_hot idc=20n icomp1..7 from the leak run, reltol 1e-4.

| Gate | V (V) | Switch leak (fA) | C (fF) | Leak drift (mV/s) | 1 pA drift (V/s) | dI_out/I_out (%/fC) | Spread (%/fC) |
|---|---|---|---|---|---|---|---|
| `x1.xm1.fg` | 1.0539 | 5.96 | 16.8 | 356 | 59.7 | -55.9 | 6.7 |
| `x1.xm2.fg` | 1.5010 | 1.60 | 16.0 | 100 | 62.7 | -0.109 | 7.1 |
| `x1.xm3.fg` | 1.2771 | 3.99 | 15.8 | 253 | 63.3 | -1.86 | 6.2 |
| `x1.xm4.fg` | 1.0544 | 5.71 | 16.1 | 354 | 62.0 | -60.3 | 1.5 |
| `x1.xm5.fg` | 1.0537 | 5.73 | 16.2 | 354 | 61.9 | +109 | 4.3 |
| `x1.xm6.fg` | 1.3057 | 7.10 | 15.2 | 467 | 65.7 | +2.93 | 3 |
| `x1.g` | 0.4395 | -30.34 | 19.3 | -1574 | 51.9 | +1.91 | 11 |

| Leakage case | Rate (%/s) | 10 ms (%) | 40 ms (%) | 100 ms (%) | Refresh for 1 % |
|---|---|---|---|---|---|
| Each gate its own leakage | -0.0988 | -0.000988 | -0.00395 | -0.00988 | 10 s |
| Largest leakage on every gate, one sign | -0.134 | -0.00134 | -0.00536 | -0.0134 | 7.5 s |
| Largest leakage on every gate, worst signs | +7.03 | +0.0703 | +0.281 | +0.703 | 142 ms |


### Node poles at the least current (R1)

#### Method

`poles.sp` (tt) settles the loop on a 1 nA rms, 10 kHz sine for eight loop time constants. At a
zero crossing, at 15.2 ms, HLD isolates C1 and a second sine cancels the input, so the loop rests
at IIN = 0 with I_out held at 0.975 nA. From 15.4 ms each node takes 10 pA for 1 ms and gives
it back for another 1 ms. The driver takes the node's slow drift out (from the second half of the
window for a fast node, from the 100 us before the step for a slow one), then reads the
conductance g from the final value, the time constant from the 63 % point, and the capacitance
C from the slope over the first fiftieth of the time constant. The pole is g / (2 pi C). The
floating gate `g` has no DC path, so it takes 10 pA for 5 us and -10 pA for 5 us, and only its
apparent capacitance follows.

The FG gates themselves are driven through their capacitors by V4, V5 and V6, so their speed is
that of those nodes. The table adds the FG drains D1 to D3 and the cascode sources K1 to K3.

Run: `poles.sp` tt, reltol 1e-4, gmin 1e-18.

| Node | V (V) | g (nS) | C (fF) | tau (us) | Pole g/2piC (kHz) | Pole 1/2pi tau (kHz) | 50 kHz |
|---|---|---|---|---|---|---|---|
| `v4` | 1.0031 | 18.11 | 89.3 | 5.36 | 32.3 | 29.7 | miss |
| `v5` | 0.9864 | 11.40 | 14.6 | 1.39 | 124 | 115 | pass |
| `v6` | 0.9863 | 24.14 | 21.4 | 0.951 | 179 | 167 | pass |
| `g` | 0.4314 | floating | 32.0 | n/a | n/a | n/a | follows V6 |
| `d1` | 0.9599 | 51.67 | 5.1 | 0.078 | 1.62e+03 | 2.04e+03 | pass |
| `d2` | 0.9598 | 50.99 | 5.1 | 0.0788 | 1.6e+03 | 2.02e+03 | pass |
| `d3` | 0.9597 | 50.95 | 5.1 | 0.0789 | 1.6e+03 | 2.02e+03 | pass |
| `k1` | 0.9598 | 51.90 | 4.9 | 0.078 | 1.7e+03 | 2.04e+03 | pass |
| `k2` | 0.9596 | 51.21 | 4.9 | 0.0788 | 1.68e+03 | 2.02e+03 | pass |
| `k3` | 0.9596 | 51.19 | 4.9 | 0.0788 | 1.68e+03 | 2.02e+03 | pass |
| `sum` | 0.2323 | 5.87 | 5252.4 | 610 | 0.178 | 0.261 | miss |
| `q3` | 0.3025 | 39.67 | 3707.1 | 92.5 | 1.7 | 1.72 | miss |
| `n5d` | 0.9863 | 11.39 | 14.2 | 1.39 | 128 | 115 | pass |
| `n6d` | 0.9862 | 24.13 | 19.9 | 0.949 | 193 | 168 | pass |

V4 has a single pole, and the two estimates agree. SUM carries T = (Ip - In)^2 / I_out, which is
zero at the zero crossing, so its conductance there is only the output conductance of its
devices. Q3 carries I3 = Ip In / I_out. Both nodes hold 3000 to 4000 um2 of gate.

#### Check of one node by its parts

Q3 is the diode xm9 with the gates of xm10a and xm10b and the drain of the cascode xk3. The
driver writes `slope_tt.sp` with copies at the held voltages. A copy of xm9 at V(Q3) gives its
current I. Two more diode copies fed with I and 2 I by current-controlled sources give
n U_T = dV / ln 2. A copy of each of the four parts, with its Q3 terminal on a 10 mV, 50 kHz sine,
gives its capacitance, and C is their sum.

Runs: `slope_tt.sp` tt, reltol 1e-6, and `poles.sp` tt, reltol 1e-4.

| Figure | By parts | Simulated node |
|---|---|---|
| Current I (nA) | 1.369 | |
| n U_T (mV) | 35.71 | |
| g (nS) | 38.34 (I / n U_T) | 39.67 |
| C (fF) | 3673 (sum of four parts) | 3707 |
| Pole (kHz) | 1.661 | 1.703 (g/2piC), 1.720 (1/2pi tau) |

The pole by parts lies 2.5 % to 3.5 % under the simulated one, so the method resolves far less
than a factor of 2. n U_T of 35.7 mV at 27 C gives n = 1.38.

### Power-up from a VDD ramp (D2)

#### Method

`powerup.sp` ramps VDD from 0 in 10 us with I_R flowing and holds the power-up reset (RSTB low,
SEL and PRE high) until `tpu`. A first run holds the reset for 12 ms. The driver takes v(iref) at
12 ms as final and sets `tpu` to the last time that v(iref) lies more than 1 mV from it, rounded
up to 0.1 ms. The second run releases RSTB over 100 us at `tpu`, SEL and PRE fall 10 us later,
and a 10 nA rms, 10 kHz sine reaches the loop. The driver averages each FG gate and I_out over
each 100 us period from the fall of SEL. A gate has settled when every later period mean lies
within 1 mV of the last, and I_out has settled when every later period mean lies within 1 % of
the last.

| Figure | ss_cold | tt |
|---|---|---|
| Final v(iref), reset held 12 ms (V) | 0.4086 | 0.3161 |
| v(iref) within 1 mV of final (ms) | 2.86 | 2.45 |
| Release of RSTB, tpu (ms) | 2.9 | 2.5 |
| v(iref) back within 1 mV after the release (ms) | 3.52 | 3.24 |
| Every FG gate settled, period mean within 1 mV (ms) | 3.91 | 3.11 |
| I_out settled, period mean within 1 % (ms) | 5.01 | 4.31 |
| Final I_out (nA) | 9.764 | 9.845 |
| Spread of the last 5 period means (%) | 0.050 | 0.026 |

Times count from the start of the VDD ramp. Runs: ss_cold: `powerup.sp` ss_cold tpu=12m tafter=100u, reltol 1e-4 then `powerup.sp` ss_cold tpu=2.9m tafter=5m, reltol 1e-4; tt: `powerup.sp` tt tpu=12m tafter=100u, reltol 1e-4 then `powerup.sp` tt tpu=2.5m tafter=5m, reltol 1e-4.

During the power-up reset I_out stays near 0, not at I_R. C1 starts at VDD with the ramp, and
by estimate the PRE copy's 2 nA would need about 15 ms to pull 60 pF down by the 0.5 V of the diode's
gate drive. The loop therefore starts from I_out near 0 at the release and reaches 1 % about
2.1 ms (ss_cold) and 1.8 ms (tt) after it. At tt the kick of the release moves v(iref) by about 12 mV.
It returns within 1 mV 0.6 ms (ss_cold) and 0.7 ms (tt) after the release.

| Gate | ss_cold settled (ms) | tt settled (ms) |
|---|---|---|
| `x1.xm1.fg` | 3.51 | 3.11 |
| `x1.xm2.fg` | 3.51 | 3.11 |
| `x1.xm3.fg` | 3.51 | 3.11 |
| `x1.xm4.fg` | 3.91 | 3.11 |
| `x1.xm5.fg` | 3.41 | 3.01 |
| `x1.xm6.fg` | 3.51 | 3.11 |
| `x1.g` | 3.51 | 3.01 |

### Findings

| Row | Result |
|---|---|
| R2 leakage | The nMOS switch of `g` leaks -30 fA at ff_hot, with its gate and source at 0 V, five to twenty times the pMOS switches (1.6 to 7.1 fA). It drains `g` at about 1.6 V/s against 0.1 to 0.47 V/s for the FG gates. |
| R2 drift, own leakage | 0.67 %/s at 1 nA, 0.41 %/s at 10 nA and 0.10 %/s at 20 nA. 1 % takes 1.5 s at 1 nA. |
| R2 drift, largest leakage on every gate | With worst signs 18 %/s at 1 nA, 7.6 %/s at 10 nA and 7.0 %/s at 20 nA. The longest refresh interval for 1 % is 55 ms, set by 1 nA. 40 ms holds in every case, 100 ms does not. |
| R1 poles | V4 at 30 kHz, Q3 at 1.7 kHz and SUM at 0.2 to 0.3 kHz miss the 50 kHz rule. V5, V6, N5D and N6D reach 115 to 190 kHz, and the FG drains and cascode sources about 2 MHz. |
| D2 power-up | v(iref) settles within 1 mV at 2.86 ms (ss_cold) and 2.45 ms (tt). With the release there, every FG gate settles by 3.91 and 3.11 ms, and I_out by 5.01 and 4.31 ms. |

The T path (xm9, xm10a, xm10b and the diode xdt) still uses the 1000 um2 mirrors that R1 names.
Its pole at 1.7 kHz is the R1 failure itself. Its least current is also the least of the whole
loop, since SUM carries (Ip - In)^2 / I_out, which is zero at every zero crossing.

The least current of V5 and V6 comes at the peaks of the sine, where one of Ip and In is
smallest, and not at the zero crossing that this study was asked to use. Their poles there are
lower than in the table by the ratio of the currents.
