Floating-gate cells
===================

The library has two floating-gate cells, fgmos2 with two inputs and fgmos3 with three, and a
test cell, hvdevices. You use the floating-gate cells in the converter's translinear loops. This
page describes their layout, the bench that measures them and its figures. "RMS-to-DC
converter, Floating-gate cells" gives their ports, and "Design review table" lists the cases
that they answer.

The cells
---------

``FgMos`` in the compose module draws each cell as two instances, an input array and a core.
The device is an sg13_hv_pmos of 4/4 um with its source and n-well on VDD. Each input is two
10 fF cap_cmim units of 2.53 um square, so 20 fF at the typical corner. The reset switch is a
0.3/10 um sg13_hv_pmos from the gate to R.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Contents
   * - inputs
     - fgmos2_inputs, fgmos3_inputs
     - A ``CapArray`` ("Matched primitives, Capacitor arrays") with equal ratios. The active units
       lie in one row in mirrored order, IN1 IN2 IN2 IN1 in fgmos2 and IN1 IN2 IN3 IN3 IN2 IN1 in
       fgmos3. Their bottom plates, joined in one Metal5 strip, are the floating gate, and each
       input drives its units' top plates. A ring of dummy units with both plates on VDD surrounds
       the row on the row's own pitch. The input lines run on Metal4 between VDD shields in a
       channel under the bottom dummy row's Metal5.
   * - core
     - fgmos_core_w4l4
     - The FG device and the reset switch inside an n+ ring on VDD in their n-well, and the well
       inside a p+ ring on VSS. Lines on Metal2 and Metal3 leave the rings. fgmos2 and fgmos3 use
       this one cell.

The floating gate sits on the MINUS terminal of every unit, because the kit's model puts a
55 mOhm resistor in series with PLUS and a gate behind it loses charge numerically in a
transient. Nothing on Metal4 lies under the gate's strip, which would face it.

The gap between units, MIM edge to MIM edge, is 3.06 um all round the array, so every active
unit sees a neighbour at the same distance on every side. The gap is the largest of four needs
that the library computes from the rule table. The one that sets it is TopMetal1's space from the
end of each top plate's stub, which reaches down past the drop's TopVia1, to the top plates of the
bottom dummy row. The gate's strip overhangs the end units by half a gap, as it spans every inner
gap. With an overhang of only the MIM's Metal5 enclosure, IN1's units at the ends coupled
0.13 fF less to the gate than IN2's, a weight spread of 0.57 to 0.64 %.

Each top plate reaches its input through a TopMetal1 stub down past the strip, a TopVia1 onto a
Metal5 pad a wide-line space below the strip, and a Metal3 drop to the input's Metal4 line. A
Metal4 shield on VDD runs on each side of every input line, every line is as long as the row, and
the dummy row's Metal5 on VDD covers the channel up to a wide-line space below the pads. The
shields keep each input's load equal and its coupling to the next input small.

The gate leaves the array on Metal3 under the top dummy row, and the core sits above the array
with its gate line over the array's. Inside the core the gate's wiring runs below the FG device,
while RSTB's poly, its Metal1 and its Metal2 line lie above the switch, so the gate's coupling to
RSTB is the core's alone and the same in both cells.

hvdevices holds a two-finger hv nMOS inside a p+ ring, mirrored so that its drain leaves on the
left, and a two-finger hv pMOS inside an n+ ring in its well, the well inside a p+ ring. A Metal1
bridge joins the two p+ rings. It draws and signs off the device primitives and rings that the
floating-gate cells do not use.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted input-to-gate wiring (fF)
     - Extracted gate-to-RSTB wiring (fF)
   * - fgmos2
     - 815
     - IN1 0.889, IN2 0.942
     - 0.0283
   * - fgmos3
     - 1081
     - IN1 0.889, IN2 0.942, IN3 0.942
     - 0.0283
   * - hvdevices
     - 82
     -
     -

The areas are the figures of the sign-off run that "Figures" names, and the wiring capacitors
come from the extracted netlists of the same run. All three cells pass the kit's KLayout DRC,
Magic and Netgen LVS, extraction, the LEF check and the rebuilt check in that run, and the kit's
KLayout LVS and the own layout rules in ``make test``. The LEF of each cell obstructs its drawn
metal and leaves every pin an open path to the outline on its own layer.

The FG bench
------------

The bench ``benches/fg.sp`` runs under ``signoff run signoff/rmsdc.toml`` on the extracted
netlists at tt, ss_cold and ff_hot. Each cell is reset offset-storing, with R on D and 2 nA drawn
from D while RSTB is low. Drive nodes draw their 2 nA through hv nMOS copies of a reference, so
that a node that the gate lets go stays near or above 0 V as on the chip. The bench measures
these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Weight of input i
     - The gate's step over the input's 20 mV step, 20 us after it, with D held on 1 uF, on the
       reference instances. Their gate sits above its reset voltage by the first release's
       injection (row fg_injection), and their inputs step in turn and stay up
   * - Weight error
     - Against the designed weight C_in / (sum of C_in + 1.57 fF/um2 x gate area), 0.3072 in
       fgmos2 and 0.2350 in fgmos3
   * - Weight spread
     - Greatest minus least weight of a cell, over their mean. At the reset voltage, where a
       converter's released gates sit, with each input stepped from the same base, the spread
       is larger than the table's
   * - Release step
     - The gate's change while RSTB rises from 0 V to VDD over 100 us, after 2 ms at 0 V, with
       the drain on its reset current alone
   * - Injection
     - Gate against the held drain after RSTB rises from -1.0 V in 1 us, the first plan's
       release, kept for comparison
   * - Refresh error
     - Gate error at the end of a second 10 us pulse, against an instance whose inputs did not
       step, with RSTB at -1.0 V and at 0 V. The inputs move the gate by about 50 mV, and every
       instance starts the second pulse with the injection of the first release. D sits on a
       2/10 um hv nMOS sink with 100 fF. On the reset_mirror copies a 10 us pulse fails to
       settle at either drive, and the pulse T_R follows rule 1 of "RMS-to-DC converter, Rules
       for the parts not built yet"
   * - Leakage, capacitance and drift
     - The gate is held at its reset voltage by a source to node 0, on a supply referred to the
       gate. The source's current at the operating point is the leakage, a 10 mV ramp on it gives
       the gate's total capacitance, and the drift is the leakage over the capacitance
   * - Bench start
     - Hold node against the drain before the hold is switched in, which shows whether ngspice
       found the operating point or fell back to a pseudo-transient start

The leakage is measured against node 0 because the MIM model's 55 mOhm series resistor turns
the rounding of a node near 1 V into picoamperes of false current. A transient of the free gate
does not serve either. At abstol 10 fA two gates with identical switches drifted 37 times apart.

Figures
-------

.. include:: fgmos_figures.rst

The weight error at tt is 8.2 to 9.0 %, which is the wiring capacitance that the design value
does not count, 5.7 fF to VDD in fgmos2 and 6.8 fF in fgmos3, 1.6 to 2.0 fF to VSS and 0.89 to
0.94 fF to each input. With the gate on the top plates it was 9.5 to 9.9 %, with 9 to 11 fF to
VDD. IN1's units at the row's ends couple 53 aF less to the gate than the inner units, 0.25 % of
an input's 20.9 fF, and at the reset voltage that sets the spread.

The release step is 0.23 to 0.26 mV on both cells at I_R = 2 nA on an hv nMOS copy, within
0.02 mV of each other at every corner, since the gate's coupling to RSTB is 0.0283 fF in both.
Before the cells were rebuilt inside their rings, fgmos3's gate ran under the RSTB poly with twice
fgmos2's coupling and stepped 0.46 to 0.49 mV. The first plan's release from -1.0 V in 1 us
steps the gate by 117 to 147 mV (row fg_injection).

The two refresh rows hold under the conditions that row "Refresh error" of "The FG bench" gives.

The leakage into either gate is 0.062 fA at tt, 0.0028 fA at ss_cold and 4.6 fA at ff_hot. On
fgmos2's 72 to 78 fF gate that drifts 0.83, 0.036 and 63 mV/s. At ff_hot the drift reaches
0.36 mV, or 1 % of the device current, in 5.7 ms. Equal drift on every gate of a loop cancels, so
the refresh interval comes from the spread of leakage between gates, which the signal-path study
measures.

Second measurements
-------------------

``make test`` checks the bench's figures against a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1

   * - Test
     - What it compares
     - Result in the run of ``tests/run.sh`` on the tree of 052827d
   * - fg_measure
     - Every figure that the bench prints, on stand-in gates with known voltages and currents,
       against its hand value, each own row just inside and just past its limit, and the
       greatest and least weight on each input
     - Every figure within 0.1 % of its hand value
   * - fg_drift
     - The slope of each free gate with 1 pA injected, against (1 pA + leakage) / capacitance
       from the bench, and the switch alone against the bench's leakage, at tt and ff_hot
     - Slope 13.40 V/s against 13.39 V/s on fgmos2 at tt, within 0.1 % on both cells at both
       corners. The switch alone leaks 0.06209 fA at tt and 4.557 fA at ff_hot, as the bench's
       gate does
   * - fg_weight_hand
     - The weight of IN1 of fgmos2 on its schematic at tt, against the design value
     - 0.3001 against 0.3072
   * - coupling_cases
     - The coupling report on small netlists, against the sum of their capacitors: 30 aF and
       20 aF to RSTB, written in both orders of their nets, and 10 aF on each piece of a gate
       split by a wire resistor
     - 0.0500 fF and 0.0200 fF, as summed
   * - coupling_to_reset
     - The extracted gate-to-RSTB coupling of fgmos2 against fgmos3, within 2 %
     - 0.0283 fF against 0.0283 fF
