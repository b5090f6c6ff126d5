# Review of the signal-path study's changes to the plan

This review covers the six changes that the signal-path study made to the converter plan. These are the feedforward class-AB splitter, the PRE start, the 3 ms reset with its 100 us release, the 1/2 um FG devices with their trims, the 0.3/2 um transmission gates and the plain cap_cmim filters. The loop under review is `loop_os.sp` as committed in 0180eec. The review hunts the same failure classes as design-review.md: ordinary operation at tt, limits, errors and mode changes, and the budgets.

Each failing case says whether it rests on a run or on reasoning. The runs used the study's runner with the unchanged loop, except where a row names a review copy. The review decks are listed after the table.

## Findings

| ID | Failing case | Severity | Fix, or why none | Covering test or run |
|---|---|---|---|---|
| G1 | The drift rates in loopdc.md are 1000 times too small. `loopdc.py` turns each leakage into pA (line 286) and then scales by 1e-3 again (lines 227 to 229). With the study's own sensitivities and leakages at ff_hot, the drift from each gate's own leakage is 0.67 %/ms at 1 nA, 0.41 %/ms at 10 nA and 0.10 %/ms at 20 nA, so 1 % takes 1.5 ms at 1 nA, not 1.5 s. With worst signs it takes 55 us. G alone falls by 1.57 to 1.75 V/s (loopdc.md), so it loses the 237 mV that collapsed I_out by 92 % in reset.md within 136 to 151 ms. A 3 ms pulse cannot refresh that often, and at ff_hot the drift also lands in the ripple window as a step at each refresh. The benches cannot show it, because a transient does not resolve femtoampere drift (C2). Reasoning from the study's figures. | HIGH | Remove the second 1e-3 and regenerate loopdc.md. The leakage spread must then fall by about 700 times at 1 nA for a 1 s interval at 1 %. Capacitance alone cannot do that within the 50 kHz node rule. Measure a T-switch whose middle node is held at the gate's operating voltage, and a switch in a well of its own tied to the FG drain. Replace G's nMOS switch first, since it leaks -30 fA against 1.6 to 7.1 fA for the pMOS switches. | A unit test of `drift_table` in which 1 fA on a gate of 1 %/fC gives 1 %/s. The leak decks with the new switches at ff_hot. The plan's 40-sample ff_hot crossing run to the refresh interval. |
| G2 | The reset stores no offset for the splitter sinks. N5 and N6 are 1/2 um nMOS on one gate G, and they are disconnected during the reset. The kit's 7 mV um gives one sigma of 7.0 mV for the difference of two 2 um2 devices. Run: `rms_probe.sp` at tt and 20 nA gives +0.14 % with the committed loop and -7.68 % with `loop_sink.sp`, which puts 7 mV in series with N5's gate. That is 7.8 % of error per sigma against the 1.2 % budget of R4. The 4/8 um sinks that `montecarlo.py` offers as an option leave 1.75 mV, about 2 % by the same slope. | HIGH | Store the sinks' offsets too. Split G into G5 and G6, each coupled to V6 by its own cap_cmim and reset as a diode on its own I_Q copy. The copies join the DC path and are sized there. Sizing the sinks to 0.3 % instead would need about 1,400 um2 per device, which breaks G's coupling and V6's pole. | The shifted-N5 case rerun on the fixed loop must move rms_error by less than 0.3 %. The mismatch_error row with 40 samples at 1 and 20 nA. |
| G3 | rms_error fails at ff_hot and 20 nA rms, and the splitter's drains reach VDD. Run: `rms_probe.sp` at ff_hot gives +6.29 % against the 5 % row, with V6 peaking at 1.665 V and V5 at 1.570 V against VDD = 1.575 V. At 10 nA V6 peaks at 1.579 V (error +0.14 %), and at 5 nA at 1.499 V. `dc_probe.sp` at ff_hot with +20 nA holds V6 at 1.61 to 1.62 V, with -2.37 % of error. The reset voltage at ff_hot is 1.167 V (reset.md), which leaves 0.41 V for the swing of the split's small side, whose current falls to I_Q^2 / I_peak at each peak. Widening the FG devices makes it worse. With 2/1 um devices at tt, V6 reached 1.709 V and the error was +30.1 %. | HIGH | Reduce the small side's drain swing. Raise the least current of the split at the 20 nA peak (a larger I_Q, or I_Q from a copy of I_f), or give the half-diode devices a larger own-drain weight. Then retrim R7. | A row or bench check that V5 and V6 stay below VDD - 0.12 V at ff_hot for 20 nA rms and +-20 nA DC. rms_error and dc_error at ff_hot. |
| G4 | The ripple row fails after every refresh. Run: `ripple_probe.sp` at 10 nA rms. After HLD falls, the 100 us mean of I_out drops 11.8 % at tt (10.165 to 8.966 nA), 10.8 % at ss_cold and 14.2 % at ff_hot, and recovers about 0.7 ms later. VC rises by 7.7 mV at tt at the same time. SUM and Q3 carry 5.3 and 3.7 pF (loopdc.md) and lose their bias while the squarer drains sit on the reset copies. HLD falls only 20 us after SEL, so C1 discharges through its diode before T returns. This explanation is reasoning. | HIGH | Keep HLD high until SUM and Q3 have recovered, with the delay set from their recovery at ss_cold. Or keep SUM and Q3 biased through the refresh from a replica current. The T-path mirrors also still miss R1 and should shrink. | ripple.sp at the three corners, with a window that opens after the power-up has settled (see G6). |
| G5 | The hold freezes C1 at the phase where the refresh falls. The refresh falls at a peak of the sine, and C1 carries its full ripple, which the plan puts near 7 % at 10 nA. The output stage cannot filter a 3.1 ms step. Run: `ripple_probe.sp` shows I_out stepping by -2.1 % at tt, -1.8 % at ss_cold and -1.7 % at ff_hot at the start of the hold, already at the 2 % row before G4 adds to it. | MEDIUM | Hold C2 as well. Isolate VO from the drain of xmo and from xno during the refresh, so that IOUT carries C2's filtered value. | ripple.sp with the refresh at a peak and at a zero crossing of the sine. |
| G6 | PRE starts C1 near its final value, but C2 still starts from VDD. Run: `ripple_probe.sp` gives IOUT means of 0.07 nA at 4.2 ms and 4.06 nA at 4.73 ms at tt after a 4.11 ms release, and 0.15 nA at 4.73 ms at ss_cold. ripple.sp opens its window at 4.725 ms, so it reads the start-up as ripple: 64.0 % at tt, 110.2 % at ss_cold and 15.2 % at ff_hot. At 1 nA the half-size copy that pulls C2 down is ten times smaller than at 10 nA, so the output takes about ten times longer to arrive. This last figure is reasoning. | MEDIUM | Let PRE also put a copy of the reference on the output diode xmo. Start ripple.sp's window after the output has settled from power-up, not a fixed 8 time constants after the release. | ripple.sp, and a power-up bench at 1 nA rms at ss_cold that reports when IOUT comes within 1 %. |
| G7 | The DC-path mismatch exceeds the 1.2 % budget even without the sinks. With the kit's 7 and 4.5 mV um and n U_T = 35 mV, the output chain (xmf to xpout, xdo to xno, xmo to xpio) gives 1.14 %. The nMOS pair xdo and xno of 1000 um2 gives 0.89 % of that. Each nMOS reset copy of 1000 um2 gives 0.89 % against the reference, not the plan's 0.5 %, which is about 1.1 % for six copies halved. The divisor copy gives 0.38 % and the T mirror 0.32 %. The root sum is 1.65 %. Reasoning. | MEDIUM | Make the nMOS DC mirrors about four times larger, or use one reset copy switched to every FG drain in turn, so that its error is common to all gates and cancels with I_R. The sizing module must use each flavour's own coefficient. | The sizing module's mismatch sum with the loop's actual devices, and the mismatch_error row. |
| G8 | The area leaves no margin. C1 and C2 as plain cap_cmim take 32,400 and 5,625 um2, against the plan's 16,000 um2 of stacked MOS and MIM. The DC-path devices of `loop_os.sp` hold 29,640 um2 of gate before dummies. That is 67,665 um2, or 88,000 um2 with the plan's 30 % for rings and routing. Dummies and the larger mirrors of G7 take it past 100,000 um2. Reasoning. | MEDIUM | Stack C1's MIM over the DC-path mirrors, or go back to the stacked MOS and MIM capacitor, which needs about 9,600 um2 for 50 pF at 5.2 fF/um2. Add an area count to the sizing module. | The area row, and a sizing test that sums the drawn areas. |
| G9 | A supply step between refreshes moves I_out, because G is referred partly to VSS. Run: `supply_step.sp` at tt, 1 nA DC, with VDD stepped down 50 mV gives -1.92 % against +2.35 % in the same run without the step, so the step costs 4.3 %. G moved 4.05 mV. The no-step run drifts by itself, and the difference assumes that drift repeats. | MEDIUM | Derive S from a VDD-referred FG pMOS whose current the reset stores, mirrored into the sinks. Or have a supply monitor trigger a refresh. The datasheet states the allowed step. | supply_step.sp at three corners with steps of +-75 mV at 1 and 20 nA. |
| G10 | The release edge has an untested cliff. reset.md shows 2 to 9 mV on G with a 100 us edge and 79 to 265 mV with 10 us, which leaves I_out 92 % low at ff_hot and still falling after 8 ms. Nothing between was tried, and an on-chip ramp will vary with the corner. The collapse does not recover until the next refresh. Reasoning on the study's runs. | MEDIUM | Sweep the edge from 20 to 70 us at ff_hot and require twice the edge at which I_out first moves by 1 %. Add a half-size nMOS dummy switch on G, driven by RSTB, to cancel the injection. | reset_sweep cases at 20, 30 and 50 us at ff_hot, and a step row for G. |
| G11 | The 1/2 um FG devices leave weak inversion well below the plan's 60 nA. Run: `slope.sp` gives n U_T of 40.5 mV at 1 nA, 53.6 mV at 20 nA and 63.6 mV at 40 nA at tt, with a similar rise at ss_cold (36.9 to 50.2 mV) and ff_hot (46.6 to 59.6 mV). The rms rows at tt and ss_cold still pass at 20 nA (+0.14 % and -1.41 %), so no row fails on this alone. | LOW | Correct the plan's rule to the device that is used. A wider device cannot fix this until G3 is mended. | `slope.sp` as a check of any new FG size. |
| G12 | The fixed 4 ms power-up reset leaves 1.1 ms over the 2.86 ms in which the reset reference settles at ss_cold (loopdc.md). That margin holds with an ideal 2 nA source and a 10 us VDD ramp. A reference current 30 % low would need about 4.1 ms by proportional scaling. Reasoning. | LOW | Release the power-up reset from a detector on the reference line, or size the counter for the generator's low corner and the slowest supply ramp. | powerup.sp at ss_cold with ir = 1.4 nA and a 1 ms VDD ramp. |
| G13 | The CI count has no sound timing yet. The study's Monte Carlo took a mean of 294 s per 1 nA run on the shared machine (`/tmp/study-montecarlo/result.json`), which is 196 CPU minutes for 40 samples. Its 20 nA runs took 15 to 375 s there depending on load, on the loop before its last change. | LOW | Time one converter run on an idle machine before the count, as the plan says, and size the 1 nA sample count from it. | The CI time count in doc/. |

## Review decks

The review decks are copies in /tmp/review-fresh. They add `.meas` lines and change nothing else, unless the table says so.

| Deck | Source | Change |
|---|---|---|
| `rms_probe.sp` | rms.sp | Maximum and minimum of V5, V6, G, N5C and N6C over the window |
| `dc_probe.sp` | dc.sp | Maximum and minimum of V5 and V6 over the window |
| `ripple_probe.sp` | ripple.sp | I_out before, during and after the refresh, and a waveform of I_out, G and VC |
| `supply_step.sp` | dc.sp | A VDD step 1 ms into the window, I_out averaged before it and from 12 ms after it |
| `loop_sink.sp` | loop_os.sp | 7 mV in series with the gate of N5 |
| `slope.sp` | New | Diode slopes of 1/2 um hv pMOS and nMOS from 0.5 to 40 nA |

The ff_hot run of `ripple_probe.sp` was stopped from outside after it had written its waveform. Its figures in G4 to G6 come from that waveform and not from its `.meas` lines.

## Checked and found sound

The supply current at 20 nA rms is 144.3 nA at tt, 139.7 nA at ss_cold and 151.7 nA at ff_hot (`rms_probe.sp`), under the 165 nA target. rms_error passes at tt and ss_cold at 20 nA, and at ff_hot at 5 and 10 nA (-0.36 % and +0.14 %). dc_error at ff_hot passes at -20 nA (-0.32 %). A 3 ms pulse holds 12 of the slowest reset tails (248 us at ff_hot), so its length is sound. The off-state leakage of the 0.3/2 um gates, about 0.4 pA, is 0.04 % of a 1 nA branch. It cancels in T between D1, D2 and D3, and it moves the held C1 by about 41 uV over a 3.1 ms hold.

## Not checked

You should not read this review as a check of the following.

- The 40-sample Monte Carlo of the committed loop. The study's run in /tmp/study-montecarlo used the loop before its last change.
- The voltage step at the IIN pin when IIN moves between V6 and the dummy load. The benches drive IIN from an ideal source with no capacitance, so the charge a real pin carries across that step is not simulated.
- The R7 trims over the corners, the random part of G's release step, and leakage drift at ss_cold and tt.
- The 2 and 1 nA rms cases at ff_hot and ss_cold with the committed loop.
- The working tree's later `loop_os.sp`, which gives each sink a floating gate of its own, reset on its drain with a matched I_Q copy. That is the direction G2 asks for, but every run here used the loop of 0180eec. The working tree's `loopdc.py` still carries the second 1e-3 of G1.
