RMS-to-DC converter
===================

The converter rmsdc takes the current from the EMG preamp at its input IIN and
returns at IOUT a DC current equal to the input's RMS value, I_out =
sqrt(mean(I_in^2)). It works on 10 kHz signals from 1 nA to 20 nA rms. This page
describes the design as far as it goes. The converter itself is not built yet.
Its floating-gate cells exist, and the last section gives the rules that the
remaining parts must follow.

Design
------

The converter follows sections 2 to 5 of "A Micropower Multi Decade Dynamic
Range Current-Mode True RMS-to-DC Converter". It is built from these blocks.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - Input splitter
     - Splits I_in into two positive currents, I_in = I_p - I_n, whose product
       is (k I_out)^2.
   * - Squarer/divider
     - Forms T = I_in^2 / I_out in floating-gate translinear loops.
   * - Loop filter
     - Averages T in a one-transistor, one-capacitor log-domain low-pass
       filter. Its output is I_out, which is fed back as the divisor.
   * - Output filter
     - A second stage of the same kind, outside the loop, smooths the copy of
       I_out that leaves at IOUT.
   * - Reset
     - Sets the charge of every floating gate at power-up and at each refresh,
       and holds the loop filter meanwhile.

The floating gates are set by an offset-storing reset. While RSTB is low, each
reset switch joins its floating gate to the device's drain, and a reset current
I_R flows through the device. The gate then stores the charge that makes the
device carry I_R with its inputs at their reset voltages, which cancels the
threshold of every device in a loop (Elemure architecture, Floating-gate charge
and reset). RSTB is low for 10 us at power-up and at each refresh. Leakage
through the switches sets how often a refresh is needed.

Floating-gate cells
-------------------

Two cells exist now, fgmos2 with two inputs and fgmos3 with three. Each is an hv
pMOS of W/L = 4/4 um with its source and n-well on VDD. Each input is 20 fF,
made of two 10 fF cap_cmim units. The units of all inputs sit in one row in
mirrored order, so that fgmos2 reads IN1, IN2, IN2, IN1, inside a ring of dummy
units. The input lines run in a channel under the row, shielded by the dummy
ring, so that the wiring couples the same charge from every input to the gate. A
0.3/10 um pMOS switch joins the floating gate to R. The gate has no other DC
path, and ``elemure build`` refuses a netlist that gives it one.

For the offset-storing reset you tie R to D and draw I_R from that node while
RSTB is low.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Description
   * - VDD
     - Power. Source and n-well of the device.
   * - VSS
     - Ground.
   * - D
     - Drain of the device.
   * - R
     - Far terminal of the reset switch.
   * - RSTB
     - Gate of the reset switch, active low. It is driven to -1.0 V in reset.
   * - IN1 to INn
     - Inputs, the bottom plates of the input capacitors. n is 2 in fgmos2 and
       3 in fgmos3.

The figures of both cells and the tests that cover them are in "Design review
table".

Rules for the parts not built yet
---------------------------------

The second review (issue 5) found four cases that the parts still to come must
handle, and building the cells found a fifth. Each rule below answers one of
them, and the row of the same number in "Design review table" (S1 to S4, then
F1) names its pending row.

1. **Reset drive.** At 0 V on RSTB the switch cannot turn on at ss_cold, where
   R sits near 0.68 V, and a refresh leaves the gate where it was. Your reset
   driver must take RSTB to the level in the port table, or lower, for the
   whole pulse. The chip has no negative supply, so the driver is bootstrapped.

2. **Refresh with a live input.** A refresh stores whatever current flows
   through each device at that moment, so a live input would be stored as an
   offset. During a refresh you divert IIN and the held copies of I_out into a
   dummy load, so that every drive node carries I_R alone. The dc bench gets a
   refresh with its input present, and the rms bench gets one at the sine's
   peak, where a stored signal shows most.

3. **Reset reference start-up.** A reference that is enabled only while RSTB
   is low cannot start within the pulse. The reset reference
   and the gate line of its copies therefore stay biased in operation, and only
   the copies' drains are switched during reset. Their bias must fit within the
   current that the supply budget leaves under the supply_current row. This
   replaces the plan's reference that draws nothing in operation.

4. **Settling after a refresh.** An error left by the second refresh reaches
   IOUT only through both filters. The rms bench therefore leaves another
   6 (tau_1 + tau_2) between the end of the second pulse's hold and its
   measuring window, with the time constants of Elemure architecture, Settling
   and bench length. The longer runs cost CI time, so you renew the CI time
   count when you change the bench.

5. **Charge injection.** When RSTB rises, the switch steps every gate by more
   than 100 mV, which moves the device current by a factor of 20 or more.
   Equal steps cancel in a translinear loop with equal device counts, but the
   operating point still moves. The signal-path study settles the remedy and
   its size. A half-size dummy switch on the complementary phase, slower RSTB
   edges and more gate capacitance are the candidates.
