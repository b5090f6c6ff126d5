Floating-gate cells
===================

This report gives the figures of the two floating-gate cells, fgmos2 and fgmos3, and says how
they were measured. "RMS-to-DC converter, Floating-gate cells" describes the cells and their
ports, and "Design review table" lists the cases they answer.

Layout
------

Each cell is drawn by ``FgMos`` in the compose module. The device is an sg13_hv_pmos of
4/4 um. Each input is two 10 fF cap_cmim units of 2.53 um square, so 20 fF at the typical
corner. The units lie in one row in mirrored order (IN1 IN2 IN2 IN1 in fgmos2, IN1 IN2 IN3 IN3
IN2 IN1 in fgmos3), with their top plates joined on TopMetal1 as the floating gate. A ring of
dummy units with both plates on VDD surrounds the row. The bottom plates drop on Metal3 into a
channel under the row, where each input has one Metal4 line under the ring's Metal5, so no input
wire crosses a gap between units. The reset switch is a 0.3/10 um sg13_hv_pmos from the gate to
R. A test cell, hvdevices, holds a two-finger hv nMOS and a two-finger hv pMOS with their taps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted input-to-gate coupling (fF)
   * - fgmos2
     - 606
     - IN1 1.696, IN2 1.684
   * - fgmos3
     - 795
     - IN1 1.712, IN2 1.681, IN3 1.683
   * - hvdevices
     - 27
     -

The areas are the sign-off's figures. The couplings are the wiring capacitors of
``signoff extract signoff/rmsdc.toml fgmos2 fgmos3`` on the same commit as the table below. All
three cells pass the kit's KLayout DRC, and Magic and Netgen LVS, in the same run, and the kit's
KLayout LVS in ``make test``.

The FG bench
------------

The bench (``benches/fg.sp``) runs on the extracted netlists at tt, ss_cold and ff_hot. Each cell
is reset offset-storing, with R on D and 2 nA drawn from D, while RSTB is low at -1.0 V for
10 us. The cells that measure the refresh draw their 2 nA through hv nMOS copies of a reference,
so that their drive nodes stay near or above 0 V as on the chip. The bench then measures these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Weight of input i
     - The gate's step over the input's 20 mV step, 20 us after it, with D held on 1 uF
   * - Weight error
     - Against the designed weight C_in / (sum of C_in + 1.57 fF/um2 x W x L), 0.3072 in fgmos2
       and 0.2350 in fgmos3
   * - Weight spread
     - Greatest minus least weight of a cell, over their mean
   * - Refresh error
     - Gate error at the end of a second 10 us pulse, after the inputs moved the gate by about
       100 to 170 mV, against a cell that was not disturbed
   * - Injection
     - Gate against drain 1 ms after RSTB rises
   * - Drift
     - Gate change from 1 ms to 101 ms with the switch off
   * - Bench start
     - Hold node against the drain before the hold is switched in, which shows whether ngspice
       found the operating point or fell back to a pseudo-transient start

.. include:: fgmos_figures.rst

The weight error at tt is about 9 %, which is the wiring capacitance that the design value does
not count (about 7 fF to VDD, 1.4 fF to VSS and 1.7 fF to each input). The spread between
inputs stays within 0.25 % at every corner.

Open figures
------------

The refresh error with RSTB at 0 V is 41 mV at ss_cold, which is why the reset drive is
-1.0 V. The injection step of 114 to 144 mV and the drift figures are printed only. The two cells
share one switch, yet their transient drifts differ by a factor of 37 at tt and swap order at
ff_hot, so the drift rows are not used. The script test ``switch_leakage`` gives the leakage of the switch from its
operating point at each corner instead, and checks it against a transient of the same switch on
75 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage into the gate (fA)
     - Drift of 75 fF (mV/s)
   * - tt
     - 0.061
     - 0.81
   * - ss_cold
     - 0.0024
     - 0.032
   * - ff_hot
     - 5.6
     - 74

These are from ``make test`` on the same commit. At ff_hot the drift reaches 0.36 mV, or 1 % of
the device current, in 4.9 ms, which the signal-path study weighs against the cancellation of
equal drift in a loop.

The script test ``fg_weight_hand`` simulates the weight of IN1 of fgmos2 on its schematic at tt
and compares it with the design value. It read 0.3001 against 0.3072.
