## Offset-storing reset in the whole loop

This section measures the offset-storing reset of `loop_os.sp` at schematic level. It gives the reset voltage and settling of every floating gate, the gate error left by a short reset pulse, the turn-off step at the release, and the shift of I_out that the release causes. It ends with the drive, pulse and edge we recommend.

### Bench

`reset.sp` drives the loop from ideal bench sources. The input is a DC current of 10 nA into IIN, so that I_out is flat and no sine has to settle. Each run follows the same sequence.

1. VDD ramps from 0 in 10 µs from `uic`, and the power-up reset holds RSTB at the drive level under test until tpu = 4 ms. RSTB and RST then ramp over 100 µs, and SEL and PRE fall 10 µs later.
2. The loop runs for top = 2 ms, so that C1 holds a nearly settled value when the next reset starts.
3. The reset under test raises HLD and SEL, drops RSTB to vlow for T_R, then ramps RSTB to VDD and RST to 0 over tedge. SEL falls 10 µs after the ramp ends and HLD 20 µs after that.
4. I_out is averaged over 100 µs, tset after HLD falls.

With `wrong=1` the power-up reset is left out. RSTB stays at VDD and RST at 0 from the `uic` start, so every gate keeps the charge the VDD ramp leaves on it until the reset under test.

| Parameter | Meaning | Sweep |
|---|---|---|
| `tr` | T_R, length of the reset under test | 0.3, 1, 3 ms, and 10 ms for the reference |
| `tedge` | RSTB ramp to VDD and RST ramp to 0 | 1, 10, 100 µs |
| `vlow` | RSTB low level, RST is VDD during the pulse | 0 V, −1 V |
| `wrong` | 1 leaves out the power-up reset | 0, and 1 at ss_cold |
| `tset` | delay from HLD falling to the I_out window | 2 ms, and 8 ms for the settled runs |
| `tstep` | `.tran` step, which also caps the time step | 2 µs, 1 µs on a retry, 0.5 µs for the check |

The quantities are defined as follows.

- The gate error is v(gate) at the end of the pulse, when the RSTB ramp starts, minus the same gate at the end of the 10 ms reference pulse of the same corner and drive.
- The turn-off step is v(gate) 5 µs after RSTB reaches VDD, which is 5 µs before SEL falls, minus v(gate) when the ramp starts.
- ΔI_out is I_out of a case against the same corner and T_R released from 0 V over 100 µs.

Every figure below comes from `reset_sweep.py` with loop `loop_os.sp`, reltol 1e-4, abstol 1e-13, no mismatch. The run name in each table is the run folder. Its name carries the corner, `v` for vlow, `tr` and `e` for tedge.

### Reset voltage and time constants

The reset voltage is the gate at the end of the 10 ms pulse. You take the time constant in two ways from the same runs.

- The tail τ fits ln|error| against time where the error lies between 0.03 mV and 3 mV and at least 50 µs into the pulse. The error is taken against the end of the 10 ms pulse, and 3 to 7 samples fall in the fit.
- The 1/e time is the time after RSTB starts to fall until the error first drops below 1/e of its value at that moment.

Time constants at ss_cold, runs `reference_ss_cold_v0`, `reference_ss_cold_v-1` and `wrong_ss_cold_v0_tr10m`:

| Gate | Reset voltage (V) | Tail τ, 0 V (µs) | Tail τ, −1 V (µs) | 1/e, 0 V (µs) | 1/e, −1 V (µs) | Wrong charge: tail τ (µs) | Wrong charge: 1/e (µs) |
|---|---|---|---|---|---|---|---|
| M1 | 0.7999 | 180 | 180 | 89.0 | 94.9 | 194 | 5.6 |
| M2 | 0.7999 | 182 | 180 | 30.3 | 40.2 | 194 | 1.8 |
| M3 | 0.7999 | 180 | 180 | 69.1 | 62.2 | 194 | 21.7 |
| M4 | 0.7999 | 180 | 180 | 91.3 | 92.5 | 190 | 28.2 |
| M5 | 0.7999 | 180 | 180 | 90.5 | 91.9 | 189 | 27.6 |
| M6 | 0.7999 | 180 | 180 | 69.6 | 70.0 | 188 | 2.0 |
| G | 0.4512 | 175 | 178 | 9.3 | 8.9 | 179 | 0.5 |

The tail is the same for all seven gates and for both drives, so the reset switches do not set it. It belongs to the IREF gate line. When SEL rises, the six copies' drains jump from VSS to the FG drains, and this kicks IREF up by about 11 mV at ss_cold. The line then recovers with its own time constant and carries every reset voltage with it. An exploratory waveform of IREF and M4's gate (`reset.sp` at ss_cold with tpu = 3 ms, top = 300 µs, tr = 1 ms, 0.1 µs step, not part of the driver) gave 172 µs for both. The 1/e times mix the switch with the drain nodes settling after SEL rises. They lie between 0.5 and 95 µs and do not improve with the −1 V drive, so even at 0 V and ss_cold the switch is not the slow element.

Runs `reference_{corner}_v0` and `reference_{corner}_v-1`:

| Corner | Reset voltage M1 to M6 (V) | Reset voltage G (V) | Tail τ, all gates (µs) | IREF kick at SEL rise (mV) |
|---|---|---|---|---|
| tt | 0.9690 | 0.3966 | 199 to 200 | 12.9 to 14.5 |
| ss_cold | 0.7999 | 0.4512 | 175 to 182 | 10.7 |
| ff_hot | 1.1674 to 1.1675 | 0.2792 | 247 to 249 | 14.6 to 15.9 |

The slowest corner is ff_hot, at 248 µs, not ss_cold. IREF was flat before the first release in every reference. It moved by at most 0.004 mV over the last 200 µs of the power-up reset.

### Gate error at the end of the pulse

The edge comes after the end of the pulse, so the error does not depend on it. The three edges agree within 0.0002 mV, and the table gives one row for each corner, drive and T_R. The six FG gates carry the same error to within 0.1 mV because the IREF line sets it.

| Corner | RSTB low (V) | T_R (ms) | M1 to M6 (mV) | G (mV) | Runs |
|---|---|---|---|---|---|
| tt | 0 | 0.3 | −3.16 | 2.78 | tt_v0_tr0.3m_e* |
| tt | 0 | 1 | −0.09 | 0.08 | tt_v0_tr1m_e* |
| tt | 0 | 3 | 0.00 | 0.00 | tt_v0_tr3m_e* |
| tt | −1 | 0.3 | −3.17 | 2.78 | tt_v-1_tr0.3m_e* |
| tt | −1 | 1 | −0.09 | 0.08 | tt_v-1_tr1m_e* |
| tt | −1 | 3 | 0.00 | 0.00 | tt_v-1_tr3m_e* |
| ss_cold | 0 | 0.3 | −2.06 | 0.26 | ss_cold_v0_tr0.3m_e* |
| ss_cold | 0 | 1 | −0.04 | 0.01 | ss_cold_v0_tr1m_e* |
| ss_cold | 0 | 3 | 0.00 | 0.00 | ss_cold_v0_tr3m_e* |
| ss_cold | −1 | 0.3 | −2.06 | 0.26 | ss_cold_v-1_tr0.3m_e* |
| ss_cold | −1 | 1 | −0.04 | 0.01 | ss_cold_v-1_tr1m_e* |
| ss_cold | −1 | 3 | 0.00 | 0.00 | ss_cold_v-1_tr3m_e* |
| ff_hot | 0 | 0.3 | −4.78 | 4.25 | ff_hot_v0_tr0.3m_e* |
| ff_hot | 0 | 1 | −0.21 to −0.15 | 0.24 | ff_hot_v0_tr1m_e* |
| ff_hot | 0 | 3 | 0.06 to 0.13 | 0.00 | ff_hot_v0_tr3m_e* |
| ff_hot | −1 | 0.3 | −4.73 to −4.67 | 4.25 | ff_hot_v-1_tr0.3m_e* |
| ff_hot | −1 | 1 | −0.21 to −0.15 | 0.24 | ff_hot_v-1_tr1m_e* |
| ff_hot | −1 | 3 | 0.06 to 0.13 | 0.00 | ff_hot_v-1_tr3m_e* |

### Turn-off step and I_out shift

The class-AB gate G takes by far the largest step. RST falling turns off xsg, a 0.3/10 µm nMOS, and its channel charge lands on G. Over 100 µs the switch is still conducting for most of the ramp and G loses only 2 to 9 mV. Over 10 µs or 1 µs G drops by 79 to 382 mV. At ff_hot this leaves G near ground and the N5 and N6 sinks nearly off. I_out is 82 % low 2 ms after the release and 92 % low after 8 ms. The FG steps stay at or below 0.21 mV with the 100 µs edge once the pulse has settled. The faster edges also move the FG gates, by up to 36 mV at 10 µs, and from −1 V a 1 µs edge throws every FG gate up by 30 to 282 mV. Common FG steps of 140 to 170 mV at tt move I_out by less than 2 %, so the loop rejects much of a step shared by all six gates. It does not reject a step on G.

With T_R = 0.3 ms and a 100 µs edge the FG "step" is 1 to 1.8 mV. That is the gate still settling during the ramp, not injection.

ΔI_out in this table is measured 2 ms after HLD falls, when the loop is still moving by up to 2 % per ms. Read it as a coarse figure. The settled runs in the next table give the 100 µs and 10 µs edges at T_R = 1 ms after 8 ms.

G's step with the 100 µs edge is sensitive to the time step. The same case gives −5.7 mV in `ss_cold_v0_tr1m_e100u` and −6.8 mV in `settled_ss_cold_v0_tr1m_e100u`, which differs only in the later window, so read G's 100 µs steps to about ±1.5 mV.

| Corner | RSTB low (V) | T_R (ms) | Edge (µs) | M1 | M2 | M3 | M4 | M5 | M6 | G | ΔI_out at 2 ms (%) | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.3 | 100 | 1.34 | 1.31 | 1.32 | 1.39 | 1.39 | 1.40 | −2.69 | 0.00 | tt_v0_tr0.3m_e100u |
| tt | 0 | 0.3 | 10 | −1.71 | 4.73 | 1.50 | 0.52 | 0.52 | 0.69 | −114.49 | 1.92 | tt_v0_tr0.3m_e10u |
| tt | 0 | 0.3 | 1 | −1.45 | −1.26 | −1.36 | 1.12 | 1.06 | −0.41 | −204.99 | −4.64 | tt_v0_tr0.3m_e1u |
| tt | 0 | 1 | 100 | 0.06 | 0.02 | 0.04 | 0.11 | 0.11 | 0.13 | −1.84 | 0.00 | tt_v0_tr1m_e100u |
| tt | 0 | 1 | 10 | −1.96 | 4.86 | 1.44 | 0.30 | 0.30 | 0.45 | −121.74 | −0.04 | tt_v0_tr1m_e10u |
| tt | 0 | 1 | 1 | −1.25 | −1.55 | −1.40 | 1.49 | 1.41 | −0.39 | −209.00 | −7.00 | tt_v0_tr1m_e1u |
| tt | 0 | 3 | 100 | 0.02 | −0.02 | 0.00 | 0.08 | 0.08 | 0.09 | −1.81 | 0.00 | tt_v0_tr3m_e100u |
| tt | 0 | 3 | 10 | −1.97 | 4.86 | 1.43 | 0.30 | 0.30 | 0.44 | −121.96 | 0.24 | tt_v0_tr3m_e10u |
| tt | 0 | 3 | 1 | −0.81 | −0.97 | −0.89 | 2.00 | 1.92 | 0.16 | −208.42 | −6.48 | tt_v0_tr3m_e1u |
| tt | −1 | 0.3 | 100 | 1.32 | 1.26 | 1.29 | 1.40 | 1.40 | 1.42 | −3.06 | 0.90 | tt_v-1_tr0.3m_e100u |
| tt | −1 | 0.3 | 10 | −3.35 | 19.72 | 8.11 | 1.18 | 1.18 | 0.25 | −140.28 | 1.73 | tt_v-1_tr0.3m_e10u |
| tt | −1 | 0.3 | 1 | 141.66 | 147.20 | 144.46 | 152.45 | 152.57 | 127.28 | −186.17 | 1.61 | tt_v-1_tr0.3m_e1u |
| tt | −1 | 1 | 100 | 0.03 | −0.05 | −0.01 | 0.12 | 0.12 | 0.14 | −2.21 | −0.68 | tt_v-1_tr1m_e100u |
| tt | −1 | 1 | 10 | −3.39 | 21.06 | 8.77 | 1.25 | 1.27 | −0.29 | −146.91 | 1.54 | tt_v-1_tr1m_e10u |
| tt | −1 | 1 | 1 | 156.89 | 160.92 | 158.94 | 167.54 | 167.70 | 141.29 | −182.87 | −0.11 | tt_v-1_tr1m_e1u |
| tt | −1 | 3 | 100 | −0.01 | −0.09 | −0.05 | 0.08 | 0.08 | 0.10 | −2.19 | −0.62 | tt_v-1_tr3m_e100u |
| tt | −1 | 3 | 10 | −3.39 | 21.10 | 8.79 | 1.26 | 1.28 | −0.31 | −147.12 | 1.46 | tt_v-1_tr3m_e10u |
| tt | −1 | 3 | 1 | 157.84 | 161.93 | 159.93 | 168.37 | 168.52 | 142.64 | −182.44 | 0.37 | tt_v-1_tr3m_e1u |
| ss_cold | 0 | 0.3 | 100 | 1.00 | 1.03 | 1.02 | 1.04 | 1.04 | 1.06 | −5.57 | 0.00 | ss_cold_v0_tr0.3m_e100u |
| ss_cold | 0 | 0.3 | 10 | 0.18 | 0.45 | 0.33 | 0.26 | 0.26 | 0.32 | −79.25 | −1.73 | ss_cold_v0_tr0.3m_e10u |
| ss_cold | 0 | 0.3 | 1 | 0.29 | −0.46 | −0.06 | 0.38 | 0.37 | −0.08 | −93.89 | −1.69 | ss_cold_v0_tr0.3m_e1u |
| ss_cold | 0 | 1 | 100 | 0.11 | 0.15 | 0.13 | 0.16 | 0.16 | 0.17 | −5.73 | 0.00 | ss_cold_v0_tr1m_e100u |
| ss_cold | 0 | 1 | 10 | 0.11 | 0.25 | 0.19 | 0.19 | 0.19 | 0.19 | −79.67 | −1.85 | ss_cold_v0_tr1m_e10u |
| ss_cold | 0 | 1 | 1 | 0.50 | −0.54 | −0.01 | 0.58 | 0.58 | −0.01 | −94.13 | −1.81 | ss_cold_v0_tr1m_e1u |
| ss_cold | 0 | 3 | 100 | 0.09 | 0.13 | 0.11 | 0.14 | 0.14 | 0.15 | −5.74 | 0.00 | ss_cold_v0_tr3m_e100u |
| ss_cold | 0 | 3 | 10 | 0.11 | 0.24 | 0.19 | 0.19 | 0.19 | 0.19 | −79.68 | −1.93 | ss_cold_v0_tr3m_e10u |
| ss_cold | 0 | 3 | 1 | 0.51 | −0.54 | 0.00 | 0.59 | 0.59 | 0.00 | −94.14 | −1.90 | ss_cold_v0_tr3m_e1u |
| ss_cold | −1 | 0.3 | 100 | 0.95 | 0.83 | 0.89 | 1.03 | 1.03 | 1.05 | −6.87 | 0.57 | ss_cold_v-1_tr0.3m_e100u |
| ss_cold | −1 | 0.3 | 10 | −2.72 | 6.72 | 1.77 | 0.42 | 0.43 | 0.65 | −90.83 | 2.19 | ss_cold_v-1_tr0.3m_e10u |
| ss_cold | −1 | 0.3 | 1 | 30.07 | 38.38 | 34.24 | 41.84 | 40.65 | 36.57 | −120.49 | 7.07 | ss_cold_v-1_tr0.3m_e1u |
| ss_cold | −1 | 1 | 100 | 0.05 | −0.10 | −0.02 | 0.15 | 0.15 | 0.17 | −7.09 | 3.91 | ss_cold_v-1_tr1m_e100u |
| ss_cold | −1 | 1 | 10 | −3.03 | 8.42 | 2.43 | 0.27 | 0.26 | 0.65 | −90.94 | 7.02 | ss_cold_v-1_tr1m_e10u |
| ss_cold | −1 | 1 | 1 | 38.53 | 46.89 | 42.72 | 50.60 | 49.42 | 44.23 | −115.85 | 7.46 | ss_cold_v-1_tr1m_e1u |
| ss_cold | −1 | 3 | 100 | 0.03 | −0.12 | −0.04 | 0.13 | 0.13 | 0.15 | −7.09 | 3.79 | ss_cold_v-1_tr3m_e100u |
| ss_cold | −1 | 3 | 10 | −3.03 | 8.45 | 2.44 | 0.26 | 0.26 | 0.65 | −90.95 | 6.87 | ss_cold_v-1_tr3m_e10u |
| ss_cold | −1 | 3 | 1 | 38.96 | 47.17 | 43.08 | 50.73 | 49.60 | 44.53 | −115.65 | 13.14 | ss_cold_v-1_tr3m_e1u |
| ff_hot | 0 | 0.3 | 100 | 1.73 | 1.66 | 1.69 | 1.77 | 1.78 | 1.79 | −3.05 | 0.00 | ff_hot_v0_tr0.3m_e100u |
| ff_hot | 0 | 0.3 | 10 | −1.95 | 13.15 | 5.56 | 0.87 | 0.86 | 0.64 | −230.53 | −82.15 | ff_hot_v0_tr0.3m_e10u |
| ff_hot | 0 | 0.3 | 1 | 10.62 | 17.57 | 14.14 | 20.54 | 19.95 | 8.94 | −382.19 | −82.20 | ff_hot_v0_tr0.3m_e1u |
| ff_hot | 0 | 1 | 100 | 0.12 | 0.02 | 0.07 | 0.17 | 0.17 | 0.19 | −2.49 | 0.00 | ff_hot_v0_tr1m_e100u |
| ff_hot | 0 | 1 | 10 | −2.29 | 13.13 | 5.39 | 0.62 | 0.62 | 0.02 | −236.57 | −82.12 | ff_hot_v0_tr1m_e10u |
| ff_hot | 0 | 1 | 1 | 20.64 | 24.00 | 22.36 | 30.63 | 30.06 | 17.44 | −366.04 | −82.38 | ff_hot_v0_tr1m_e1u |
| ff_hot | 0 | 3 | 100 | 0.02 | −0.07 | −0.02 | 0.08 | 0.08 | 0.10 | −2.43 | 0.00 | ff_hot_v0_tr3m_e100u |
| ff_hot | 0 | 3 | 10 | −2.31 | 13.19 | 5.41 | 0.61 | 0.60 | −0.01 | −237.34 | −82.34 | ff_hot_v0_tr3m_e10u |
| ff_hot | 0 | 3 | 1 | 21.13 | 24.34 | 22.77 | 31.12 | 30.55 | 17.83 | −366.17 | −82.55 | ff_hot_v0_tr3m_e1u |
| ff_hot | −1 | 0.3 | 100 | 1.73 | 1.62 | 1.67 | 1.80 | 1.80 | 1.82 | −3.92 | −0.31 | ff_hot_v-1_tr0.3m_e100u |
| ff_hot | −1 | 0.3 | 10 | 1.30 | 30.18 | 15.69 | 6.42 | 6.59 | 0.82 | −250.49 | −81.86 | ff_hot_v-1_tr0.3m_e10u |
| ff_hot | −1 | 0.3 | 1 | 248.88 | 248.37 | 248.68 | 259.30 | 260.27 | 218.50 | −317.79 | −82.19 | ff_hot_v-1_tr0.3m_e1u |
| ff_hot | −1 | 1 | 100 | 0.10 | −0.05 | 0.03 | 0.18 | 0.18 | 0.21 | −3.00 | 0.45 | ff_hot_v-1_tr1m_e100u |
| ff_hot | −1 | 1 | 10 | 8.94 | 35.79 | 22.34 | 13.95 | 14.30 | 5.09 | −264.27 | −82.29 | ff_hot_v-1_tr1m_e10u |
| ff_hot | −1 | 1 | 1 | 269.92 | 267.85 | 268.94 | 280.11 | 281.14 | 238.05 | −314.03 | −82.37 | ff_hot_v-1_tr1m_e1u |
| ff_hot | −1 | 3 | 100 | 0.00 | −0.15 | −0.08 | 0.09 | 0.09 | 0.11 | −2.95 | 0.31 | ff_hot_v-1_tr3m_e100u |
| ff_hot | −1 | 3 | 10 | 9.46 | 36.15 | 22.78 | 14.46 | 14.82 | 5.39 | −265.08 | −82.48 | ff_hot_v-1_tr3m_e10u |
| ff_hot | −1 | 3 | 1 | 271.14 | 268.98 | 270.12 | 281.33 | 282.37 | 239.19 | −313.81 | −82.54 | ff_hot_v-1_tr3m_e1u |

Settled I_out, T_R = 1 ms, window 8 ms after HLD falls, ΔI_out against the 0 V, 100 µs run of the same corner:

| Corner | RSTB low (V) | Edge (µs) | G step (mV) | I_out (nA) | ΔI_out (%) | Drift over the last ms (%) | Run |
|---|---|---|---|---|---|---|---|
| tt | 0 | 100 | −2.25 | 10.252 | 0.00 | 0.458 | settled_tt_v0_tr1m_e100u |
| tt | 0 | 10 | −120.54 | 10.068 | −1.79 | 0.034 | settled_tt_v0_tr1m_e10u |
| tt | −1 | 100 | −2.30 | 10.023 | −2.23 | 0.007 | settled_tt_v-1_tr1m_e100u |
| tt | −1 | 10 | −145.59 | 10.073 | −1.74 | 0.084 | settled_tt_v-1_tr1m_e10u |
| ss_cold | 0 | 100 | −6.75 | 9.793 | 0.00 | −0.272 | settled_ss_cold_v0_tr1m_e100u |
| ss_cold | 0 | 10 | −76.39 | 9.888 | 0.97 | 0.005 | settled_ss_cold_v0_tr1m_e10u |
| ss_cold | −1 | 100 | −8.60 | 9.844 | 0.52 | −0.287 | settled_ss_cold_v-1_tr1m_e100u |
| ss_cold | −1 | 10 | −103.43 | 10.442 | 6.63 | −0.002 | settled_ss_cold_v-1_tr1m_e10u |
| ff_hot | 0 | 100 | −2.48 | 10.016 | 0.00 | −0.037 | settled_ff_hot_v0_tr1m_e100u |
| ff_hot | 0 | 10 | −236.90 | 0.769 | −92.33 | −4.635 | settled_ff_hot_v0_tr1m_e10u |
| ff_hot | −1 | 100 | −3.00 | 10.080 | 0.64 | 0.040 | settled_ff_hot_v-1_tr1m_e100u |
| ff_hot | −1 | 10 | −264.79 | 0.599 | −94.02 | −7.683 | settled_ff_hot_v-1_tr1m_e10u |

With the 10 µs edge the ff_hot loop has lost 92 to 94 % of I_out after 8 ms and is still falling. At ss_cold the 10 µs edge costs 1.0 % from 0 V and 6.6 % from −1 V. With the 100 µs edge the −1 V drive moves I_out by 0.5 to 0.6 % against 0 V at ss_cold and ff_hot. At tt it moves it by −2.2 %, but there the 0 V base, repeated at a 1 µs step, still drifts by 0.46 % per ms, so the tt figures carry about 1 % of doubt. The settled I_out of the 0 V, 100 µs runs is 2.1 % low at ss_cold, 2.5 % high at tt and 0.2 % high at ff_hot against the 10 nA input.

### Gates that start from a wrong charge

At ss_cold the `wrong=1` runs start every gate from the charge the VDD ramp leaves on it. They then let the loop run for 2 ms before the reset under test, at 100 µs edge. The first row gives each gate's error when RSTB starts to fall, against the 10 ms pulse of the same drive (`wrong_ss_cold_v0_tr10m`, `wrong_ss_cold_v-1_tr10m`). The other rows give the error at the end of the pulse.

| RSTB low (V) | T_R (ms) | M1 | M2 | M3 | M4 | M5 | M6 | G | Run |
|---|---|---|---|---|---|---|---|---|---|
| 0 | start | −26.2 | −33.0 | −30.6 | −25.9 | −26.0 | −27.9 | −170.0 | wrong_ss_cold_v0_tr* |
| 0 | 0.3 | −2.19 | −2.19 | −2.20 | −2.39 | −2.39 | −2.45 | 0.91 | wrong_ss_cold_v0_tr0.3m |
| 0 | 1 | −0.06 | −0.06 | −0.06 | −0.06 | −0.06 | −0.06 | 0.01 | wrong_ss_cold_v0_tr1m |
| 0 | 3 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | wrong_ss_cold_v0_tr3m |
| −1 | start | −26.2 | −33.0 | −30.6 | −25.9 | −26.0 | −27.9 | −170.0 | wrong_ss_cold_v-1_tr* |
| −1 | 0.3 | −2.06 | −2.06 | −2.06 | −2.06 | −2.06 | −2.07 | 0.26 | wrong_ss_cold_v-1_tr0.3m |
| −1 | 1 | −0.04 | −0.04 | −0.04 | −0.04 | −0.04 | −0.04 | 0.01 | wrong_ss_cold_v-1_tr1m |
| −1 | 3 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | wrong_ss_cold_v-1_tr3m |

The VDD ramp leaves the FG gates only 26 to 33 mV off, because each FG gate couples mostly to its own drain nodes. G starts 170 mV off. The slowest gates are M1 to M3, with a tail of 194 µs at 0 V. A 0.3 ms pulse holds 1.5 of these time constants and leaves 2.2 to 2.5 mV. A 1 ms pulse holds 5.2 and leaves 0.06 mV. A 3 ms pulse holds 15 and leaves less than 0.01 mV. The 0 V drive ends within 0.4 mV of the −1 V drive at 0.3 ms and within 0.02 mV at 1 ms.

### Recommendation

Use RSTB low at 0 V, T_R = 1 ms and a 100 µs release edge.

- The 0 V drive serves at ss_cold. Its end-of-pulse errors equal those of the −1 V drive to within 0.02 mV from 1 ms on, in normal and in wrong-charge starts. It needs no negative rail, and it avoids the 30 to 282 mV FG kick that −1 V gives with a fast edge.
- T_R is set by the IREF line after SEL rises, with a tail of 180 µs at ss_cold and 248 µs at ff_hot, and not by the switches. At 1 ms the FG error is at most 0.21 mV (ff_hot) and 0.06 mV from a wrong start at ss_cold, which is about 5 time constants. The 0.3 ms pulse leaves 2 to 5 mV and is too short. 3 ms gains only 0.2 mV over 1 ms.
- The release must be slow because of G. The 100 µs edge keeps G's step to 2 to 9 mV and the settled I_out within 0.6 % of the same release from −1 V at ss_cold and ff_hot. 10 µs already costs 79 to 265 mV on G and a 92 % I_out collapse at ff_hot. We did not try edges between 10 and 100 µs, nor longer than 100 µs.

### Numerical checks

- Step size. `check_ss_cold_v0_tr0.3m_e1u` repeats `ss_cold_v0_tr0.3m_e1u` at a 0.5 µs step. The end values agree within 0.003 mV and the FG steps within 0.06 mV. G's step agrees within 0.32 mV and I_out within 0.13 %.
- Retries. At the 2 µs step some tt and ff_hot runs stop with a time step too small on IREF where SEL falls. The driver repeats these once at 1 µs and records `retried` in the JSON: `ff_hot_v0_tr0.3m_e1u`, `settled_tt_v0_tr1m_e100u`, `settled_tt_v0_tr1m_e10u`, `tt_v-1_tr3m_e1u`, `tt_v0_tr3m_e1u`.
- Settling of I_out. The 2 ms window leaves I_out drifting by up to 2 % per ms, which is why the settled runs exist.

### Reproducing

Run `python3 study/reset_sweep.py /tmp/study-reset/reset.json` from the repository root. It runs the full set of 81 runs, three at a time, into `/tmp/study-reset/runs`, and exits non-zero if a run failed or a figure is missing. On the shared study machine this took about 22 minutes, 980 s for the first 69 runs and 325 s for the 12 settled runs. `--reuse` keeps the runs of a case that already ended well.
