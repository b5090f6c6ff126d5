Design review table
===================

This table lists every failing case that a review of the converter has found,
with its severity, the change made for it and the test or run that shows whether
it is mended. Rows R1 to R8 are the findings of "Design review of the converter
plan", which changed the plan before any design work. Rows S1 to S4 are the four
cases of the second review in issue 5, with severities given here.
Rows F1 to F4 were found while the floating-gate cells fgmos2 and fgmos3 were
built. Rows N1 to N14 are a second review of the changes that this work made to
the plan (the reset drive, the rules for the reset circuits, the cell layout and
the injection finding), made by a reviewer who had not worked on them. It ran
schematic-level simulations of the extracted cells with the kit's models, and the
figures in those rows come from those runs. Rows C1 to C8 are the findings of
"Design review of the converter plan, Review of the first cells", and rows D1 to
D4 those of its "Review of the changed reset". That review changed the reset
drive to 0 V and VDD with a slow release, which supersedes the -1.0 V drive of
S1 and the driver rules of N3 and N4. Rows T1 to T9 were found by the
signal-path study (issue 8) while it built the whole loop at schematic level,
and rows G1 to G13 are a review of the study's changes to the plan by a reviewer
who had not worked on them, made on the loop of commit 0180eec. Rows H1 to H6 are
a second such review of the study's last changes (commit 7ccd878), made by
reading and by four short runs of the study's decks, which are not kept.
Rows K1 to K6 were found while the library gained hierarchy and guard rings and
the FG cells were rebuilt inside their rings (issue 9), and rows J1 to J9 are a
review of that change by a reviewer who had not worked on it, made on commit
96e089b by reading, by measuring the layouts and the extracted netlists, and by
probe layouts that are not kept.
Rows L1 to L7 were found while the matched primitives were built (issue 10), and
rows P1 to P7 are a review of that change by a reviewer who had not worked on it,
made on commits 92b00c3 and f074fac by reading, by extracted netlists, by side
runs of the mirror and fg benches and by probe layouts and decks that are not
kept.
Row W1 corrects the guide of the floating-gate cells (issue 24).
"Signal-path and
reset study" gives the figures of the study's runs. Where the
covering test comes with a later part of the work, the row
names that part. A case that is still open keeps a row in the sign-off's pending
list, and the table gives the name of that row.

The fg bench named below runs under the sign-off configuration of rmsdc on the
extracted netlists of both cells, at tt, ss_cold and ff_hot. A row marked
printed only is measured and reported at every corner but does not fail the
sign-off. The script tests fg_weight_hand, fg_measure and fg_drift run in
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The first plan's signal-path mirrors of 1000 um2 put a pole near
       1.6 kHz at 1 nA. The converter then passed only 12.6 % of the RMS of a
       1 nA rms input.
     - HIGH
     - Every signal-path node is held to about 80 fF, so that its pole lies at
       50 kHz or more at the least current of a 1 nA rms cycle. Matching moves
       to the DC path, and the offset-storing reset cancels the threshold
       mismatch of the small devices.
     - Not built yet. It comes with the signal-path study (issue 3) and then
       with the row ``rms_error``, which stays pending.
   * - R2
     - A minimum 0.3/0.4 um reset switch leaks up to 7.3 pA at ff_hot. Its
       threshold spread makes the gates drift apart and moves I_out by 11 % to
       25 % within one bench.
     - HIGH
     - The reset switch is 0.3/10 um in both cells. With both terminals at
       the gate's reset voltage it leaks 4.6 fA into the gate at ff_hot,
       0.062 fA at tt and 0.0028 fA at ss_cold, which drifts fgmos2's 75 fF
       gate by 61 mV/s at ff_hot.
     - The fg bench gives each gate's leakage at its reset voltage, its
       capacitance and their drift in the rows ``fg2_drift`` and ``fg3_drift``
       (see F2 and C2). The 40-sample run at
       ff_hot to the refresh interval is not built yet. It comes with the
       crossing runs, under the pending row ``unbuilt:run:crossings``.
   * - R3
     - With the zero-charge reset, the loop filter discharges while RSTB is low.
       The step is 1.65 % at 20 nA, and at 10 nA rms it lifts the ripple to
       about 2.15 % against the 2 % row.
     - MEDIUM
     - The loop filter capacitor is held during the reset and its recovery.
     - Not built yet. It comes with the whole converter, whose rms bench
       applies a second RSTB pulse and measures after it.
   * - R4
     - At a one-sigma error of 2 %, one of the 40 fixed-seed samples passes the
       6 % row with a chance of 10 % to 39 % per input, and the miss is
       permanent.
     - MEDIUM
     - The row is budgeted so that the typical-corner error plus 3.3 sigma
       stays within 6 %, which holds sigma to 1.2 %. The sizing module sums
       every listed source of mismatch.
     - Not built yet. It comes with the sizing module's mismatch sum, whose
       unit test fails above 1.2 %, and with the converter's Monte Carlo run
       under the row ``mismatch_error``.
   * - R5
     - The first plan's 116 transient runs of 40 ms would take 56 to 61 minutes
       of CI against a limit of 60.
     - HIGH
     - The loop filter shrinks to about 80 pF over two stages, each rms run
       stops once the output has settled, and the plan counts the runs.
     - The CI time count records the first full CI run, which signs off the
       two floating-gate cells. The converter's runs are not counted yet. They
       come with the whole converter and its benches, when the count is
       renewed from report.json.
   * - R6
     - 1 mV of offset in the preamp puts 20 nA of DC into IIN, which the
       converter counts as signal. A 2 nA rms input then reads 20.1 nA.
     - MEDIUM
     - The V-to-I stage gets a DC servo with its corner below 20 Hz, a project
       row limits the DC current of the preamp's output, and the
       transconductance is characterised over the range of the IIN pin at
       each corner.
     - Not built yet. It comes with the preamp and the monitor, as the
       preamp's output-current row and a chain case with a 1 mV offset source.
   * - R7
     - On a diode-connected FG-MOS, the drain-to-gate coupling adds to the
       weight sum. I_out moves by -1.3 % at tt and -1.7 % at ss_cold.
     - LOW
     - The coupling-weight report counts C_gd and the extracted drain-to-gate
       coupling as an input, and the input capacitors are trimmed to equal
       sums. The cell layout was changed for the same reason. In the first
       layout, the wiring of one input coupled 0.47 fF to the gate and that of
       the other 1.41 fF, a weight mismatch of 4.5 %, and a later layout still
       left 0.8 %. The input lines now run in a channel under the row, shielded
       by the Metal5 of the dummy ring, and the gate plate reaches half a gap
       past the end units. The extracted difference is now 0.012 fF in fgmos2
       and 0.031 fF in fgmos3.
     - The fg bench's rows ``fg2_weight_spread`` and ``fg3_weight_spread``
       (at most 0.5 %), and the rows ``fg2_w1_error`` to ``fg3_w3_error``,
       which hold each weight within 12 % of its design value at tt. The test
       fg_weight_hand simulates one input's weight on the schematic and
       compares it with C_in / (sum of C_in + 1.57 fF/um2 x W x L). The lint
       case in which a drain coupling of 0.2 % must be flagged as unequal sums
       is not built yet. It comes with the coupling-weight report.
   * - R8
     - Halving an input capacitor of a splitter FG-MOS mostly shifts k, which
       the loop absorbs, so the planted fault could pass ``rms_error``.
     - LOW
     - The fault halves one named input of the squarer's input FG-MOS, whose
       weight enters T directly. The design review records that capacitor and
       a worked estimate of its error.
     - Not built yet. It comes with the whole converter as the fault
       ``fg_cap_halved``, under the pending row
       ``unbuilt:fault:fg_cap_halved``.
   * - S1
     - With RSTB at 0 V, the reset switch cannot turn on at ss_cold, so a
       refresh does not restore the gate.
     - HIGH
     - The case holds. A refresh after the inputs moved the gate by about 50 mV
       leaves 41 mV of gate error at ss_cold with RSTB at 0 V, against 0.32 mV
       at tt and 0.12 mV at ff_hot. The switch alone at ss_cold, with R held at
       0.68 V, conducts 1.57 pS at 0 V of gate drive and 185 nS at -0.5 V. A
       drive of -1.0 V leaves 0.16 mV at ss_cold, 0.04 mV at tt and 0.035 mV at
       ff_hot. The fg bench starts each refresh from a disturbed gate, because a
       refresh from the operating point is what hid the case. The plan now keeps
       RSTB between 0 V and VDD and lengthens the pulse instead (D1), so no
       negative driver is built.
     - The row ``fg_refresh_error`` (at most 0.36 mV, RSTB at -1.0 V), and
       ``fg_refresh_error_0v``, printed only, with RSTB at 0 V and a 10 us
       pulse. The pulse at 0 V is chosen in the signal-path study (D1).
   * - S2
     - A refresh while the input is live stores the signal on the gates.
     - HIGH
     - Not built yet. The rule is in "RMS-to-DC converter, Rules for the parts
       not built yet", rule 2.
     - Not built yet. It comes with the dc and rms benches of the whole
       converter, under the pending row ``unbuilt:refresh_live_input``.
   * - S3
     - A reset reference that is enabled only while RSTB is low cannot start
       within the 10 us pulse.
     - HIGH
     - Not built yet. The rule is in "RMS-to-DC converter, Rules for the parts
       not built yet", rule 3.
     - Not built yet. It comes with the reset reference and its copies in the
       whole converter, under the pending row
       ``unbuilt:reset_reference_start``.
   * - S4
     - The rms bench measures before an error left by the refresh has reached
       the output.
     - MEDIUM
     - Not built yet. The rule is in "RMS-to-DC converter, Rules for the parts
       not built yet", rule 4.
     - Not built yet. It comes with the rms bench of the whole converter,
       under the pending row ``unbuilt:rms_bench_settling``.
   * - F1
     - When the switch turns off, RSTB swings from -1.0 V to VDD and steps the
       gate by 114 mV at ss_cold, 144 mV at tt and 125 mV at ff_hot. That
       moves the device current by a factor of about 20 to 50.
     - HIGH
     - No fix yet. Every gate with the same switch and capacitance takes about
       the same step, which a translinear loop with equal device counts
       cancels, but the operating point still moves. The signal-path study
       must size the remedy, which may be a half-size dummy switch on the
       complementary phase, slower RSTB edges or more gate capacitance.
     - The fg bench prints the step as ``fg_injection``, printed only, and
       measures the slow release of C1 in ``fg2_release_step`` and
       ``fg3_release_step``. What is left for the whole loop is listed as
       ``unbuilt:fg_injection_fix``.
   * - F2
     - The gate drift from the transient cannot be relied on. fgmos2 and
       fgmos3 have the same switch, yet read 3.4 and 126 mV/s at tt and
       88 and 35 mV/s at ff_hot, and the figures move with the integration
       settings.
     - MEDIUM
     - Fixed by C2. The drift comes from each gate's DC leakage and
       capacitance, not from a transient.
     - The fg bench's drift rows, and the script test fg_drift.
   * - F3
     - ngspice stops with a time step too small when an ideal source drives
       the MIM model's 55 mOhm series resistor at tight tolerances. A 1 uF
       node at the operating point sends it into a pseudo-transient start that
       leaves the node near 0 V.
     - LOW
     - The fg bench drives every input through 1 kOhm, uses a current
       tolerance of 1e-14 and a junction gmin of 1e-18, and switches its hold
       capacitor in after the reset through a smooth conductance.
     - The fg bench, which runs to its end at all three corners with these
       settings.
   * - F4
     - The kit's KLayout LVS failed on every cell. Its reader takes
       transistors and capacitors only as M and C elements, not as the
       subcircuit calls of the SPICE view, and it keeps the schematic's
       shorted dummy capacitors while its extraction leaves them out.
     - LOW
     - ``elemure build`` also writes a netlist for the kit's LVS, with M and C
       elements and without capacitors whose plates share one net. All three
       cells now match.
     - The script tests kit_lvs, which runs the kit's LVS on fgmos2, fgmos3
       and hvdevices, and kit_lvs_catches_a_moved_unit, in which one unit of
       IN2 moved onto IN1 must fail.
   * - N1
     - A common gate step cancels only if every switch splits its channel
       charge the same way. On a drive diode R is soft, on an output device it
       is a held drain. Two identical cells carry 0.54, 0.31 and 2.81 times
       each other's current at tt, ss_cold and ff_hot with a 1 us RSTB edge
       (0.997 with a switch that holds no channel charge). A 100 us edge still
       leaves 3 to 6 %.
     - HIGH
     - Open. The injection must be made small in itself, not left to cancel,
       the hold after the pulse needs a length, and fg_injection becomes a row
       measured on a diode-driven pair. The signal-path study sizes it.
     - Not built yet. It comes with the signal-path study (issue 3), under the
       pending row ``unbuilt:fg_injection_fix``.
   * - N2
     - The injection has a random part. In 40 Monte Carlo samples of fgmos2 its
       sigma is 0.96 mV at tt and ss_cold and 0.71 mV at ff_hot, 1.5 % to 2.6 %
       of device current, mostly from the switch's width mismatch. Each device
       alone exceeds the 1.2 % sigma budget of R4, which does not list the
       term.
     - HIGH
     - Open. A shorter switch with its leakage held off another way (two
       switches in series, the middle node held at the gate's potential), or a
       drive level that tracks R, and the term added to the sizing sum. A dummy
       switch does not remove it.
     - Not built yet. It comes with the signal-path study and the sizing
       module, under ``unbuilt:fg_injection_fix``.
   * - N3
     - The step grows with the drive level. With a 1 us edge it is 15, 85, 144
       and 207 mV at tt for RSTB at 0, -0.5, -1.0 and -1.5 V.
     - MEDIUM
     - Superseded. RSTB swings between 0 V and VDD and is released over about
       100 us (C1), which leaves 0.31 to 0.49 mV.
     - The fg bench's ``fg_injection`` figure at -1.0 V, printed only, and the
       release-step rows.
   * - N4
     - Any n+ diffusion on the negative RSTB net clamps it. A minimum hv nMOS
       drain at -1.0 V forward-conducts 18 to 28 uA, and 1 nA already flows at
       -0.20 V to -0.41 V. The kit's dantenna clamps near -0.5 V, which undoes
       the S1 fix.
     - HIGH
     - Superseded. With RSTB between 0 V and VDD no node goes negative, and
       no driver is built.
     - None needed.
   * - N5
     - The order of release matters. Opening the reset-current copies 1 us
       before RSTB rises stores 12 to 16 mV of gate error, and returning a live
       10 nA input 100 ns before stores -16 to -27 mV.
     - MEDIUM
     - Rule: non-overlapping phases. The gate switches go fully off first, and
       at least 1 us later IIN and the copies return and the copy drains open.
     - Not built yet. It comes with the converter's reset circuits and the dc
       bench's refresh case, under ``unbuilt:refresh_live_input``.
   * - N6
     - Diverting the drive nodes leaves the drains of output devices. An nMOS
       mirror on an output drain sinks 1.6 to 23 uA at the reset voltage
       against 2 nA of I_R, and the drain's weight in these cells is 0.50 % to
       0.55 %, so a drain 77 mV away from its reset voltage costs 1 % of
       current.
     - MEDIUM
     - Rule: every output drain is isolated during reset and held within 77 mV
       of its reset voltage afterwards.
     - Not built yet. It comes with the converter, under
       ``unbuilt:refresh_live_input``.
   * - N7
     - The refresh error grows with the drive node. At ss_cold it is 0.14 mV on
       the bench's 100 fF node, 0.61 mV on 150 fF and 1.48 mV on 200 fF, and a
       switched 1000 um2 reset copy roughly doubles it.
     - MEDIUM
     - Rule: the pulse length, or a larger I_R in reset, follows from the
       largest reset-phase node of the converter. The cell row holds for 100
       fF.
     - The row ``fg_refresh_error`` for the cell. The converter's figure comes
       with its benches, under ``unbuilt:refresh_live_input``.
   * - N8
     - At power-up the biased reference of rule 3 starts from 0 V. With eight
       1000 um2 copies it needs 2.6 ms at tt and 3.0 ms at ss_cold to reach 99
       %, so a 10 us power-up reset stores I_R of about zero. The benches start
       from a settled reference and never see it.
     - MEDIUM
     - Rule: the power-up reset is held until the copies' gate line settles,
       about 3 ms for eight copies, scaling with copies times area over the
       reference current.
     - Not built yet. It comes with the converter as a transient from a VDD
       ramp, under ``unbuilt:reset_reference_start``.
   * - N9
     - Rule 4 makes the rms bench longer than the refresh interval. At 1 nA, 6
       (tau_1 + tau_2) is 12.5 ms at tt and 14.4 ms at ff_hot, while a 75 fF
       gate drifts 1 % in 4.9 ms at ff_hot, so the bench measures a state the
       chip never has. It also nearly doubles the 1 nA runs' CI time.
     - MEDIUM
     - Rule: the rms bench refreshes at the datasheet's interval, and its
       window includes a refresh at its worst phase. The CI time count is
       renewed.
     - Not built yet. It comes with the rms bench, under
       ``unbuilt:rms_bench_settling``.
   * - N10
     - After release a floating-gate diode node sits 107 to 252 mV below its
       reset voltage, which takes the IIN pin outside the 0.68 V to 1.10 V over
       which the V-to-I stage is characterised. The dummy load of rule 2 must
       also take up to 28 nA of either sign.
     - MEDIUM
     - Rule: a dummy load that takes both signs, held at the pin's post-release
       voltage, and the V-to-I stage characterised over the shifted range.
     - Not built yet. It comes with the converter's dc bench (pin voltage
       before, during and after a refresh at +-20 nA), under
       ``unbuilt:refresh_live_input``.
   * - N11
     - The LEF abstracts blocked metals only up to TopMetal1, which carries the
       floating gate. A 2 um TopMetal2 wire across 10 um of gate would add
       about 1.1 fF, 1.5 % of weight, to a foreign net (estimated from Magic's
       extraction values).
     - LOW
     - Fixed. A cell that draws TopMetal1 also blocks TopMetal2 over its
       outline.
     - The sign-off's lef and rebuilt checks on the committed abstracts.
   * - N12
     - Neighbouring inputs couple to each other: 4.1 fF between IN1 and IN2 of
       fgmos2, up to 5.5 fF in fgmos3. Each input adds 28 to 35 fF to its drive
       node.
     - LOW
     - Rule: the 80 fF node rule counts these, so a drive node feeds at most
       two inputs, and the loop is checked for crosstalk.
     - Not built yet. It comes with the signal-path study.
   * - N13
     - A 4/4 um device leaves weak inversion towards the peak currents: n U_T
       rises from 40 to 55 mV at tt between 2 and 60 nA, which makes T 1.7 %
       low at the 20 nA rms peak.
     - LOW
     - For the signal-path study, which sizes the devices.
     - Not built yet. It comes with the signal-path study.
   * - N14
     - The fg bench's ideal 2 nA sinks drove the refresh instances' drive nodes
       to -5 to -6 V between pulses, which no chip node does.
     - LOW
     - Fixed. The bench draws the reset current through hv nMOS copies of a 2
       nA reference, and checks that its hold node starts on the drain (row
       ``fg_bench_start``), which catches the pseudo-transient start of F3.
     - The fg bench at all three corners, and the script test fg_measure,
       which puts the figure just inside and just past its row.
   * - C1
     - With RSTB driven from -1.0 V and a 1 us edge the gate steps 114 to
       144 mV, a current factor of 24, and 161 mV at tt with the drain free.
     - HIGH
     - RSTB swings between 0 V and VDD and is released over 100 us, each drain
       on its reset current alone from an hv nMOS copy. With C5 mended both
       cells meet the 0.36 mV row on the fg bench.
     - The rows ``fg2_release_step`` and ``fg3_release_step``, and
       ``fg_injection``, printed only, for the -1.0 V, 1 us release. The whole
       loop comes with the signal-path study.
   * - C2
     - Drift from a transient is numerical. At abstol 10 fA two gates with
       identical switches read 3.4 and 126 mV/s at tt, and a tighter abstol
       changed the figures fourfold to twelvefold or stalled ngspice.
     - HIGH
     - The fg bench holds each gate at its reset voltage on a supply referred
       to the gate, reads the leakage at the operating point and the
       capacitance from a 10 mV ramp, and divides. Against node 0 the
       femtoampere current is not lost in the rounding of the MIM model's
       55 mOhm series resistor, which gave 1 to 300 pA of noise when the gate
       sat near 1 V.
     - The rows ``fg2_drift`` and ``fg3_drift``, printed only, and the script
       test fg_drift. There 1 pA injected into the free gate moves it at the
       rate that the bench's capacitance gives, within 0.1 %, and the switch
       alone leaks what the bench's gate does, at tt and ff_hot.
   * - C3
     - The lint passed DC paths. A second MOS with its bulk on the gate, a
       diode-connected switch, a switch with its gate on a rail, a gate
       exported as a port with a resistor in the parent, two gates joined only
       by a switch, a truncated instance card and a stray text line read as a
       diode all passed, and a clean gate split by wire resistors failed.
     - HIGH
     - The lint finds gates by structure, through hierarchy and wire
       resistors, checks that the reset switch is a switch, and rejects every
       card that it cannot read ("RMS-to-DC converter, Floating-gate lint").
       ``elemure build`` compares the gates that it finds with each cell's
       declared gates.
     - The lint cases in tests/cases/lint, as unit tests and in the script
       test lint_cases.
   * - C4
     - The end dummies of the MIM row sit on a 5.03 um pitch against the row's
       4.03 um.
     - MEDIUM
     - Fixed. The dummy ring sits on the row's own pitch on every side, with
       one gap of 3.06 um between all units that the library computes from the
       rule table ("Floating-gate cells, The cells").
     - The unit test dummies_sit_on_the_array_pitch, and the weight spread rows
       of the fg bench.
   * - C5
     - fgmos3's gate runs 0.63 um under the RSTB poly, and its extracted
       coupling to RSTB is 0.092 fF against 0.046 fF in fgmos2, so the two
       cells of one loop step unequally at release.
     - MEDIUM
     - Fixed. fgmos2 and fgmos3 share one core cell, whose gate wiring runs
       below the FG device and away from RSTB, and the extracted coupling is
       0.0285 fF in both cells in the sign-off run on ab5aae8.
     - The rows ``fg2_release_step`` and ``fg3_release_step``, and the script
       test coupling_to_reset, which fails when the two differ by more than
       2 %.
   * - C6
     - The FG cells have one small substrate tap and an n-well tie on one side
       only.
     - MEDIUM
     - Fixed. The FG device and the switch sit inside an n+ ring in their
       well, and the well inside a p+ ring.
     - The ring check ``rules/rings.py`` in ``make rules``, and the fault
       ``guard_ring_deleted``, which the sign-off run counts as caught.
   * - C7
     - The kit's wide-metal rules in their shielded form do not flag two wide
       lines 0.20 um apart.
     - LOW
     - The project's own script ``rules/wide_metal.py`` measures without
       shielding. The kit's deck also missed a 0.215 um Metal1 gap, a
       0.595 um Metal3 gap and a 4.995 um TopMetal2 gap between two wide
       lines, and a notch between two wide arms of one polygon.
     - The case wide_kit_two_wide_m1 of ``tests/rules_test.py``, which runs
       the kit's deck beside the script.
   * - C8
     - Designed weights used the width of one finger, which undercounts the
       gate once an FG device has fingers.
     - LOW
     - Fixed. ``FgMos::designed_weights`` takes the gate area of all fingers,
       and the Mos fields are named ``finger_width`` and ``total_width``.
     - The unit test designed_weights_count_every_finger, with a two-finger
       device.
   * - D1
     - A 1 ms pulse at 0 V has no margin at ss_cold, where a gate's time
       constant is about 140 us or longer.
     - HIGH
     - Rule: the pulse holds ten time constants of the slowest gate, each
       computed at ss_cold ("RMS-to-DC converter, Rules for the parts not built
       yet", rule 1). The fg bench's release instances hold RSTB at 0 V for
       2 ms before their release.
     - Not built yet. It comes with the signal-path study's case from wrong
       charge at ss_cold.
   * - D2
     - The power-up pulse is shorter than the reset reference's start-up of
       about 3 ms at ss_cold.
     - HIGH
     - "RMS-to-DC converter, Rules for the parts not built yet", rule 3: the
       power-up reset is held until the copies' gate line has
       settled, and the loop filter starts from VDD.
     - Not built yet. It comes with the signal-path study's power-up bench,
       under ``unbuilt:reset_reference_start``.
   * - D3
     - Diverting every copy of I_out empties the output stage's 11 pF during a
       refresh.
     - MEDIUM
     - "RMS-to-DC converter, Rules for the parts not built yet", rule 2: only
       the copies that feed drive nodes are diverted, and the ripple window
       holds a refresh.
     - Not built yet. It comes with the rms bench, under
       ``unbuilt:refresh_live_input``.
   * - D4
     - The CI count assumed 20 points per period, where one cell took 90.
     - MEDIUM
     - The benches' tolerances are set by a convergence check, and one
       converter run is timed before the count.
     - Not built yet. It comes with the converter's benches and the CI time
       count.
   * - T1
     - A class-AB split held at Ip In = (k I_out)^2 by a feedback loop (a
       sensing FG device and an integrating gate line) cannot track the split
       of a 10 kHz sine and stay stable at 1 nA, because its crossover must sit
       below the poles of V5 and V6. In the first trial deck, not kept, V6 rose
       to VDD in each positive half and I_out read about twice the input.
     - HIGH
     - A feedforward class-AB bias: the sinks' gates follow V6 through a
       capacitor, so Ip In stays near I_Q^2 with no loop. I_Q no longer scales
       with I_out, which the architecture's splitter row assumed.
     - The study's rms runs at three corners.
   * - T2
     - On the loop before the sinks had gates of their own (trial decks, not
       kept), C1 precharged to VDD started I_out at zero, the divisor node
       floated up and the loop settled near 1 uA, where the FG devices leave
       weak inversion. On the final loop the same start settled normally in
       the rms bench (runs precharged_1n and precharged_10n), but an earlier
       release still ends in that state (T9).
     - HIGH
     - PRE puts a short reference copy on each filter diode, so that I_out
       starts near 14 nA. The release must also wait for C1 (T9).
     - The study's runs precharged_1n and precharged_10n, and powerup.sp.
   * - T3
     - The splitter sinks see drains that swing 0.4 V apart (V5 against V6),
       and their drain conductance unbalanced Ip - In by 3.4 % at 20 nA in a DC
       run on the loop before the change, not kept.
     - MEDIUM
     - nMOS cascodes on both sinks, biased from two stacked diodes on an I_R
       copy.
     - The study's dc runs.
   * - T4
     - An nMOS copy 1 um long carried about a third of the current of a 10 um
       reference with the same W/L ratio, so copies of different length do not
       mirror.
     - MEDIUM
     - Every precise copy has the reference's 10 um length. Only the PRE
       copies, whose value does not matter, are short.
     - The study's reset and rms runs, through the reset currents.
   * - T5
     - A 0.5/0.45 um switch held off with 1 V across leaks about 10 pA at
       ff_hot, 1 % of a 1 nA branch.
     - MEDIUM
     - Switches of 0.3/2 um, about 0.4 pA.
     - The study's dc runs at ff_hot.
   * - T6
     - The squarer's output drains sit on cascodes whose source moves with the
       log of the current, and the drain coupling then compresses T by about
       1 % per decade.
     - LOW
     - Both capacitors of M1 to M3 are 4 % longer.
     - The study's rms and dc runs at tt.
   * - T7
     - The reset time constant of the FG gates is set by the reset reference's
       gate line, which the copies' drains kick by 11 to 16 mV when SEL rises,
       not by the switches. The sinks' floating gates, reset on 0.5 nA, have
       the slowest tail, 520 to 540 us at ss_cold and about 0.9 ms at ff_hot.
     - MEDIUM
     - A 3 ms pulse, which leaves under 0.01 mV on every gate started 27 to
       110 mV off at ss_cold. It holds 3.3 to 5.8 tails of the sinks' gates,
       below the ten of rule 1, and is listed as a miss of the study.
     - The study's reset sweep.
   * - T8
     - The loop settles from power-up more slowly than 8 (tau_1 + tau_2) at
       10 and 20 nA, so a bench that refreshes after that time measures part of
       the start-up.
     - MEDIUM
     - The benches settle for at least 3 ms before the refresh.
     - rms.sp, dc.sp and ripple.sp.
   * - T9
     - The reset copies' reference settles in 2.7 ms at tt and 4.6 ms at
       ss_cold from a VDD ramp. A release as soon as it has settled left I_out
       at 177 nA for a 10 nA rms input at tt, the state of T2, because C1 had
       not yet come down.
     - HIGH
     - None in the study. The power-up release must wait for C1 as well as for
       the reference, by a detector on the filter node or a longer counter.
     - powerup.sp in loopdc.py, listed in the study's report.
   * - G1
     - The study's drift figures were 1000 times too small: the driver scaled
       the leakage by 1e-3 twice.
     - HIGH
     - Mended in loopdc.py. With the right scale, drift at ff_hot sets a
       refresh interval of milliseconds, which the study lists as a miss.
     - tests/study_test.py (1 fA on a gate of 1 %/fC drifts 1 %/s), and
       loopdc.py's drift table.
   * - G2
     - The reset stored no offset for the splitter sinks, whose 7 mV of
       threshold difference moved the rms error by 7.8 % at 20 nA.
     - HIGH
     - Each sink has a floating gate of its own, reset as a diode on a matched
       1000 um2 pMOS copy of I_Q.
     - The study's Monte Carlo at 1 and 20 nA.
   * - G3
     - At ff_hot and 20 nA V6 reached 1.665 V, above VDD, and the rms error was
       +6.29 %, because the small side of the split needed 0.4 V of swing above
       a 1.167 V reset voltage.
     - HIGH
     - The sinks' gates are coupled to V6 more strongly (1.8 um capacitors), so
       the split reaches the peak with less swing.
     - The study's rms runs at ff_hot.
   * - G4
     - I_out dipped 11 to 14 % for about 0.7 ms after each refresh, because
       HLD fell 20 us after SEL, before the sum and q3 nodes had recovered.
     - HIGH
     - HLD falls 2 ms after SEL.
     - ripple.sp at three corners.
   * - G5
     - The hold froze C1 at the ripple peak where the refresh falls, a step of
       about 2 % on IOUT.
     - MEDIUM
     - HLD holds C2 as well, so IOUT keeps its filtered value.
     - ripple.sp.
   * - G6
     - C2 started from VDD at power-up, and ripple.sp read the start-up as
       ripple.
     - MEDIUM
     - PRE precharges C2 from a reference copy, and the benches settle for at
       least 3 ms (T8).
     - ripple.sp.
   * - G7
     - The DC-path mismatch comes to about 1.65 % by the kit's coefficients,
       over the 1.2 % budget, with 0.89 % for each 1000 um2 nMOS pair.
     - MEDIUM
     - None in the study. The DC mirrors are to grow about fourfold, or one
       reset copy is switched to every gate in turn. The sizing module sums
       the shares with each flavour's coefficient.
     - The mismatch_error row and the sizing module.
   * - G8
     - Plain cap_cmim filters and the DC-path devices reach about 88,000 um2
       with 30 % for rings and routing, against the 100,000 um2 row.
     - MEDIUM
     - None in the study. The filters return to stacked MOS and MIM.
     - The area row.
   * - G9
     - A 50 mV supply step between refreshes moved I_out by about 4 % at 1 nA
       and tt, because the sinks' gates are referred partly to VSS.
     - MEDIUM
     - None in the study. The datasheet states the allowed step, or a step
       triggers a refresh.
     - A supply-step bench with the converter.
   * - G10
     - Edges between 10 and 100 us were not tried, and the earlier loop
       collapsed with a 10 us edge at ff_hot.
     - MEDIUM
     - With the sinks' own gates the 10 us edge moves I_out by at most 10 %
       after settling (reset sweep), and the 100 us edge is kept. A sweep of
       20 to 70 us is still not run.
     - The study's reset sweep.
   * - G11
     - The 1/2 um FG devices leave weak inversion well below 60 nA (n U_T from
       40.5 mV at 1 nA to 53.6 mV at 20 nA at tt).
     - LOW
     - None. No row fails on it at schematic level, and the rule in the plan is
       corrected to the device used.
     - The study's rms runs at 20 nA.
   * - G12
     - A fixed 4 ms power-up reset leaves little margin over the reference's
       settling at ss_cold, with an ideal 2 nA source.
     - LOW
     - The release waits for a detector (T9).
     - powerup.sp.
   * - G13
     - The CI count had no sound run timing.
     - LOW
     - The study's report gives the time of each kind of run, measured with
       five or six runs sharing the machine.
     - The CI time count, with the converter's benches.
   * - H1
     - The study's drift figures leave out the second sink gate g6. In a
       review run at ff_hot and 20 nA, g6 moved I_out by -250 %/fC against
       +241 %/fC for g, with equal leakage, so the spread, equal and bound
       cases of the drift table change in size and sign.
     - HIGH
     - g6 joined the gate lists of loopdc.py and reset_sweep.py and the pulses
       of inject.sp, and the study's report restates the drift with it. The
       refresh interval stays at milliseconds, listed as a miss of the study.
     - loopdc.py's inject runs with g6.
   * - H2
     - The I_Q line pref settles about 6.5 ms (tt) and 8.5 ms (ss_cold) after
       the VDD ramp, 4 ms after the reset reference. A release at 4 ms stores
       2 % of I_Q in the sinks at tt and none at ss_cold, so the split runs near
       class B until the first refresh. T9's 177 nA may have this cause as
       well as C1.
     - HIGH
     - None yet. The power-up release waits for the I_Q line too, or the line
       is precharged during PRE. The study's rms, dc and ripple figures come
       after their refresh, when the line has settled.
     - A powerup.sp case that releases after the I_Q line has settled.
   * - H3
     - reset.sp starts its pulse 6.1 ms after power-up, while the I_Q line is
       still settling at ss_cold, so the sink gates' errors after 0.3 and 1 ms
       (-54 and -13 mV) and their slow tail at ff_hot measure the line's
       start-up more than the reset.
     - MEDIUM
     - The reset sweep now starts its pulse 10.1 ms after power-up, after the
       line has settled, and the report's reset figures come from that sweep.
       The sinks' gates keep a tail of 0.5 to 0.9 ms there, so it is their
       own (T7).
     - The study's reset sweep.
   * - H4
     - The Monte Carlo leaves out the mismatch of the sinks' 1.8 um coupling
       capacitors, about 0.6 % of rms error per sigma at 20 nA by the kit's
       coefficient, which takes abs(e_0) + 3.3 sigma at 20 nA from 5.90 % to
       about 6.3 %.
     - MEDIUM
     - None yet. Larger coupling capacitors in a common-centroid pair, and a
       Monte Carlo with the kit's capacitor mismatch.
     - montecarlo.py with cap_typ_mismatch.
   * - H5
     - A refresh freezes IOUT for 5.1 ms, and the benches need about 18 ms at
       1 nA to reach the state they measure, so a refresh interval near the
       drift bound is never measured, and no bench repeats a refresh.
     - MEDIUM
     - None yet. An rms case that repeats the refresh at the stated interval.
     - rms.sp with repeated refreshes.
   * - H6
     - The matched pMOS copies xpq5 and xpq6 are a DC-path source that G7's
       sum leaves out, about 0.35 % more, 1.69 % in all.
     - LOW
     - None yet. The sizing module names the pair.
     - The sizing module's mismatch sum.
   * - K1
     - In the cells rebuilt with dummies on the array's pitch, the extraction
       coupled the input line nearest the row to the gate through the 0.24 um
       slot between the bottom plates and the channel's Metal5, about 4 aF per
       um of line. IN1's line is the longest, so fgmos3's weight spread at tt
       was 0.55 % against the row's 0.5 %.
     - MEDIUM
     - Fixed. A Metal4 line on VDD runs between the slot and the input lines.
       The extracted input-to-gate wiring is then the same on every input's
       inner units, and IN1 reads 43 aF less than IN2 and IN3 from the row's
       ends, 0.2 % of spread.
     - The rows ``fg2_weight_spread`` and ``fg3_weight_spread``.
   * - K2
     - With the cells inside their rings, ngspice's operating point of the fg
       bench failed at ss_cold after 1000 iterations and fell back to a
       pseudo-transient start, which left the hold node at 0 V against a
       drain at 0.80 V, and the refresh error at 13.6 mV.
     - HIGH
     - Fixed. The bench allows 10000 iterations, and the operating point
       converges at every corner.
     - The row ``fg_bench_start``, and sign-off's note on a pseudo-transient
       start, which no longer appears.
   * - K3
     - The kit's LU.b flags an N+ area only when no part of it comes within
       20 um of a tie, so a long N+ strip that starts beside a tie and ends
       30 um away passes the deck.
     - LOW
     - The project's own ``rules/lu_b.py`` measures the farthest point of
       every N+ area in the Euclidean metric.
     - The cases lu_strip, lu_axis_inside and lu_axis_past of
       ``tests/rules_test.py``, which run the kit's deck beside the script.
   * - K4
     - The FG cells have no N+ Activ in the p-well, so LU.b cannot see a
       deleted ring there.
     - LOW
     - The ring check reads the rings each cell needs from
       ``rules/rings.toml``, which the fault's patch does not touch.
     - The fault ``guard_ring_deleted``.
   * - K5
     - The ring check counts a contact for the side of the ring's bounding box
       nearest to it, so a contact in a corner square, or in one much wider
       side, can count for the neighbouring side, and it accepts any Metal1
       polygon with a hole that covers the contacts as the strap.
     - LOW
     - None. The rings that GuardRing draws have equal sides and a strap over
       the ring itself, which the library's unit tests hold.
     - The unit test ring_closes_with_contacts_on_every_side.
   * - K6
     - Placement by layer outlines errs on the far side and takes the
       wide-line spacing for every metal pair, so groups with narrow metal
       sit farther apart than the rules need.
     - LOW
     - None. Area, not a rule, is at stake, and the converter's area row has
       room ("Elemure architecture, Area").
     - The unit test groups_keep_the_largest_spacing.
   * - J1
     - The ring check passed an n+ ring in an n-well of its own around a pMOS
       in a separate well, so that the ring tied nothing.
     - MEDIUM
     - Fixed. An n+ ring holds only targets in its own merged n-well.
     - The ring case of that layout in ``tests/rings_test.py``, which must
       fail.
   * - J2
     - The end units of the row see a dummy whose top plate is on VDD where
       every inner unit sees an active neighbour on the gate, and IN1, the
       input at the ends, has 2.344 fF of wiring to the gate against 2.387 fF
       on the inner inputs in both cells, a systematic 0.19 % of weight, about
       two thirds of the mismatch budget's share for capacitor ratios.
     - MEDIUM
     - None yet. Putting the end dummies' top plates on the gate adds about
       20 fF to it and lowers every weight, so the choice comes with the
       CapArray primitive, from which FgMos is to take its input array
       (issue 10). The weight spread rows hold it at 0.2 % meanwhile.
       With the gate on the bottom plates the end units couple 53 aF less
       (0.889 against 0.942 fF), and P4 records the attempt of issue 10.
     - The rows ``fg2_weight_spread`` and ``fg3_weight_spread``.
   * - J3
     - The input lines loaded their drive nodes unequally, 10.9 to 20.4 fF
       beside their MIM units, and coupled to each other by 4.1 fF in fgmos2
       and 6.3 fF in fgmos3, about 1.4 % of a neighbour's swing at 1 nA and
       10 kHz by a hand estimate.
     - MEDIUM
     - Fixed in part. A VDD shield runs on each side of every input line and
       every line is as long as the row. The lines now couple by 0.32 to
       0.34 fF and load each input equally within 1.2 %, but with more wiring
       than before, 16.2 fF per input in fgmos2 and 21.2 to 21.4 fF in fgmos3.
       The sizing module is to count it in each drive node's budget.
     - The extracted netlists of the sign-off run; the splitter's bench, when
       it comes, measures the drive nodes.
   * - J4
     - The strap check took any Metal1 polygon with any hole, so a strap cut
       open at a corner passed where an unrelated hole lay elsewhere.
     - LOW
     - Fixed. The strap must have a hole that holds every target of its
       ring.
     - The ring case of a cut strap with a stray hole in
       ``tests/rings_test.py``.
   * - J5
     - The Spacing table kept 0.24 um between two Metal5 plates wider than
       10 um, which M5.f sets at 0.6 um.
     - LOW
     - Fixed. Two outlines of one metal keep the plate spacing where either
       is wider than the plate width on both axes.
     - The unit test groups_keep_the_largest_spacing.
   * - J6
     - The fault's expected text ``rings: FAIL`` also matched a check that
       could not run, or a failure in another cell.
     - LOW
     - Fixed. The fault expects ``sits outside every ntap ring``, the ring
       check's line for a pMOS outside its ring.
     - The fault ``guard_ring_deleted`` in the sign-off run.
   * - J7
     - LU.b counted a p+ tie without a contact, as the kit's deck does, so a
       ring with its contacts removed still passed.
     - LOW
     - Fixed. ``rules/lu_b.py`` counts only ties that touch a contact, and
       "Own layout rules" says how this differs from the kit's deck.
     - The LU.b case of an uncontacted tie in ``tests/rules_test.py``.
   * - J8
     - ``elemure coupling`` stops at a kit capacitor between the gate and the
       net, so it cannot report an input's wiring to the gate.
     - LOW
     - None yet. The report is to list kit capacitors beside the summed C
       cards when the input weights get a check of their own (J2).
     - None yet.
   * - J9
     - ``tests/run.sh`` ran the rule tests under ``python3`` where the
       Makefile uses ``$PYTHON_EXE``.
     - LOW
     - Fixed. Both use ``${PYTHON_EXE:-python3}``.
     - ``tests/run.sh``.
   * - L1
     - The landed FG cells had the floating gate on the cap_cmim PLUS
       terminal, behind the model's 55 mOhm series resistor, where a gate
       loses charge numerically in a transient (architecture, Simulating the
       floating gate).
     - HIGH
     - Fixed in the layout. ``CapArray`` joins the active units' bottom
       plates (MINUS) as its common node, and FgMos takes its input array
       from it. The lint's refusal of a gate on PLUS and the study's decks
       come with issue 16.
     - The fg bench's rows in the sign-off run on 052827d, all met, with the
       weight errors at 8.2 to 9.0 % against 9.5 to 9.9 % before.
   * - L2
     - With the gate's Metal5 strip ending at the MIM's enclosure beyond the
       end units, IN1's units at the ends coupled 0.13 fF less to the gate
       than IN2's, a weight spread of 0.52 to 0.64 % against the 0.5 % row.
     - MEDIUM
     - Fixed. The strip overhangs the end units by half a gap, as it spans
       every inner gap. The spread is 0.20 to 0.25 %.
     - The rows ``fg2_weight_spread`` and ``fg3_weight_spread``.
   * - L3
     - A mirror's rows of N+ diffusion lay up to 60 um from the p+ ring, past
       LU.b's 20 um, and the p+ rail implant came within 0.37 um of a thick
       oxide nMOS gate (pSD.j1, 0.4 um).
     - MEDIUM
     - Fixed. Every row sits on a contacted tap rail that carries the
       sources, 0.43 um below the diffusion.
     - ``make rules`` and the kit's DRC in the sign-off run.
   * - L4
     - Rails joined to the ring on Metal1 cut the ring's strap into one hole
       per row, and the ring check, which wants every target in one hole,
       failed both mirrors.
     - LOW
     - Fixed. The rails join on a Metal2 bar and reach the ring through a
       via. The ring check's strap rule stays as it is.
     - ``make rules``.
   * - L5
     - The kit's KLayout LVS drops a MOS whose four terminals share one net
       from the layout, while the CDL kept the mirrors' dummies, so the kit's
       LVS failed both mirrors.
     - LOW
     - Fixed. The CDL leaves out such a MOS, and the SPICE view keeps it.
     - The unit test cdl_uses_elements_and_drops_shorted_capacitors and the
       test kit_lvs.
   * - L6
     - The reset copies' ratio error with their outputs at half the supply is
       0.506 % at ff_hot and 1 nA against the 0.5 % row, from the drain
       voltage; on their diode's voltage they match within 0.0001 %.
     - LOW
     - None in the cell. The error is common to the six copies and drops out
       of the loop's reset. A cascode or drains nearer the diode's voltage
       comes with the converter.
     - The row ``reset_mirror_error``, pending.
   * - L7
     - The Monte Carlo sigmas at the study's sizes miss the plan's budget: a
       reset copy against the reference 0.70 to 0.83 % and against the mean
       of the copies 0.53 to 0.60 % (0.5 %), the capacitor ratios 0.54 and
       0.61 % (0.3 %) and the input pair's offset 3.3 mV (2 mV). The kit's
       parameters give the same by estimate, within 0.80 to 1.06.
     - MEDIUM
     - None in this work, which builds at the study's sizes. The matching
       part of the study's second round weighs area against a stored copy,
       and the tracked-switch part chooses the buffer's offset.
     - The sigma rows, pending, and ``tests/matching.py``.
   * - P1
     - The mirror rows cannot see placement. A layout with each branch dealt
       into rows of its own passed every mirror row with the same figures,
       since the simulator has no gradients and the kit's mismatch does not
       depend on place, and the guide said the match rows showed the
       layout.
     - HIGH
     - Fixed. A unit test reads each unit's branch back from the built
       layouts, by the track its drain lands on, and holds every branch's
       centroid and second moments to the array's. It fails on the clustered
       layout. The guide says that the match rows compare the netlists only.
     - The unit test drawn_branches_keep_their_centroid_and_moments.
   * - P2
     - The reset copies loaded their drains unequally, 224 to 340 fF, and the
       gates of six fgmos2 released on them stepped 0.21 mV apart at tt.
     - MEDIUM
     - Fixed in two steps. Every track in every row with the branches
       rotated over the places evened the loads to 500 to 505 fF but left the
       reference's track beside two of the outputs, and the steps spread
       0.125 mV at tt and 0.525 mV at ff_hot. With the reference
       diode-connected inside the cell, every neighbour of an output moves
       with it, and the spread is 0.005 mV at tt and 0.016 mV at ff_hot.
     - The row ``copy_release_spread`` of ``benches/release.sp``.
   * - P3
     - The output mirror's 10 x 3 grid put every diode unit in the middle
       column, so a gradient of the second order reaches the ratio in full,
       and the unit test checked a 6 x 5 grid that the library did not build.
     - MEDIUM
     - Fixed. The pattern swaps pairs of places until every device's second
       moments follow the array's, and the tests use the built grids.
     - The unit tests second_moments_follow_the_array and
       drawn_branches_keep_their_centroid_and_moments.
   * - P4
     - The capacitor arrays' end units couple 26 aF less each to the common
       node, so the 1:2:4 ratios err by -0.21 and -0.40 % at tt, and the
       common node's take-off beside the centre unit adds to it. The guide
       said every unit saw the same strip.
     - MEDIUM
     - None yet. End units with both plates on the common node were tried
       and reverted: IN1 then coupled 0.32 fF more than the inner inputs, the
       spread rose to 1.4 to 1.7 % and fgmos2's weight error to 13.6 %. The
       guides now give the end units' figures.
     - The rows ``cap_array_error``, ``fg2_weight_spread`` and
       ``fg3_weight_spread``, all met, and J2 above.
   * - P5
     - The reset copies' sigma rows count the reference's own spread, which
       moves all six alike and drops out of the loop's reset.
     - MEDIUM
     - Fixed. Rows of each copy against the mean of the six stand beside
       them, with their estimate.
     - The rows ``reset_dev1_sigma`` to ``reset_dev6_sigma``, pending.
   * - P6
     - The input pair's offset is about 3.5 mV by the kit's parameters, not
       the plan's 2 mV, and no bench measured the pair.
     - MEDIUM
     - The mirror bench measures the pair's offset, and its sigma row is
       pending with its estimate.
     - The row ``input_pair_sigma``.
   * - P7
     - Smaller claims: the plan's 0.3 % for capacitor ratios holds for one
       20 fF unit, not for a ratio (0.40 % for 1:1); DA couples 0.499 fF to
       GA where DB couples 0.463 fF to GB; the README called the cells signed
       off beside their pending rows.
     - LOW
     - Fixed in the pending list, the guide and the README. The pair's gate
       vias were tried over each device's own first unit and gave 0.587 fF
       against 0.499 fF with cross coupling, so they stay over A's.
     - None; the figures are in the guide.
   * - W1
     - The guide's refresh, weight-spread and release-step statements held
       only under the fg bench's conditions, which it did not give.
     - LOW
     - Fixed. "Floating-gate cells" gives those conditions.
     - None. It is a change to documents.
