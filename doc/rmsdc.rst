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
and reset). RSTB swings between 0 V and VDD. It is held low for the pulse T_R at
each refresh and longer at power-up, and released over about 100 us. Leakage
through the switches sets how often a refresh is needed.

Floating-gate cells
-------------------

Two cells exist now, fgmos2 with two inputs and fgmos3 with three. Each is an hv
pMOS of W/L = 4/4 um with its source and n-well on VDD. Each input is 20 fF,
made of two 10 fF cap_cmim units. The units of all inputs sit in one row in
mirrored order, so that fgmos2 reads IN1, IN2, IN2, IN1, inside a ring of dummy
units. The floating gate is the units' bottom plates (MINUS) and each input drives
its units' top plates (PLUS). The input lines run between VDD shields in a channel under the row,
shielded by the dummy ring, so that the lines couple the same charge from every
input to the gate. The units at the row's ends, IN1's, couple 53 aF less to the
gate than the inner ones ("Matched primitives, Capacitor arrays"). A 0.3/10 um pMOS switch joins the floating gate to R. The
device and the switch sit inside an n+ ring on VDD in their n-well, and the well
inside a p+ ring on VSS ("Floating-gate cells, The cells"). The gate has no other DC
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
     - Gate of the reset switch, active low, between 0 V and VDD. It is released over about 100 us.
   * - IN1 to INn
     - Inputs, the top plates of the input capacitors. n is 2 in fgmos2 and
       3 in fgmos3.

The figures of both cells and the tests that cover them are in "Design review
table".

Floating-gate lint
------------------

``elemure lint NETLIST`` finds every floating gate of a SPICE netlist by its
structure and checks that the gate has one reset switch and no other DC path.
``elemure build`` runs the same check on every SPICE view that it writes and
compares the gates that it finds with the gates that each cell declares. A
declared gate that the lint does not find, or a gate that it finds and the cell
does not declare, stops the build with a message that names the cell and the
net.

The lint flattens the top cell, which is the cell that you name with ``--top``,
else the elements outside any subckt, else the last subckt of the file. Net
names compare without regard to case, so FG and fg are one net. A plain R card
of at most 1 kOhm is a wire and joins its two nets into one node, so a gate that
an RC extraction splits into pieces is checked as one gate. A kit resistor is
never a wire. The rails are ground (0 and gnd) and every port of the top cell or
.global net that reaches a MOS bulk.

A node is a floating gate when it meets every condition in this table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Meaning
   * - Internal
     - The node is neither ground nor a port of the top cell. A .global net
       can be a floating gate.
   * - Gate
     - The node reaches the gate of at least one MOS.
   * - Coupling input
     - The node reaches a plate of a kit capacitor (cap_cmim, cap_rfcmim,
       sg13_hv_svaricap or a C card on the kit's model cmim_core) whose other
       plate is on a node that is not a rail. Other C cards and cparasitic do
       not count, so extracted coupling does not make a gate.
   * - Not driven
     - No MOS channel joins the node to a rail. An amplifier node with a Miller
       capacitor is driven by its load and is not a floating gate.

A resistor, diode, source or MOS bulk on a node does not stop it from being a
floating gate. These are what the check then reports.

Checks on each gate
~~~~~~~~~~~~~~~~~~~

A reset switch is a MOS with one channel end on the gate and the other on a node
that is neither a rail nor another floating gate. Its own gate sits on a node
that is not the floating gate, not its far end and not a rail. Its far end is a
port, a .global net or a node that another element drives at DC, such as the
next switch of a series pair. Each gate needs exactly one. MOS gates, capacitor plates, C cards and the controlling inputs of
E and G sources may sit on the gate in any number. Everything else fails, as the
table shows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - On the gate
     - Report
   * - No MOS channel at all
     - ``no reset switch``
   * - Two or more reset switches, such as a transmission gate
     - ``second switch (X1 to r, X2 to r2)``
   * - A switch with its gate on the floating gate or on its far end
     - ``diode-connected switch X1 to r``
   * - A switch with its gate on a rail
     - ``switch X1 to r, gate on rail vdd``
   * - A switch whose far end is another floating gate
     - ``switch X1 joins gates ga and gb``
   * - A switch with both channel ends on the gate
     - ``shorted switch X1, both channel ends on the gate``
   * - A switch whose far end nothing else drives
     - ``switch X1 to nc, which nothing else drives``
   * - The bulk of a MOS
     - ``bulk of X2 to d2, vss``
   * - An R card that is not a wire (above 1 kOhm, or with a model or an
       expression for its value), a kit resistor or tap, a diode, a bipolar, a
       source, an inductor, an ESD clamp or a pad
     - ``DC path through R1 to vss``
   * - The MINUS plate of cap_rfcmim, which the kit's model joins to its bn
       pin through 1 GOhm
     - ``DC path through XC2 to sub``

The report gives one line per gate and then a summary line. This is the report
of a gate with a resistor on it.

.. code-block:: text

   FAIL fg: reset switch X1, 2 capacitors; DC path through R1 to d
   FAIL fgleak: 1 floating gate, 1 failure

Reading the netlist
~~~~~~~~~~~~~~~~~~~

The lint reads one file and refuses, with its line number, every line that it
cannot read as an element. A stray line of text whose first letter is an
element letter is therefore an error, not an element. Each element must have its
full count of nodes, a model where one is due and a number or an expression
where a value is due, and every word after that must be a parameter. A model
must be a .model of the file or a model of the kit. An instance names a
subckt of the file or a device of the kit's ngspice models with the kit's pin
count. The lint does not follow .include or .lib, so the file must hold every
subckt that it calls. Unknown dot lines are errors too.

What the lint does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A resistor of 1 kOhm or less from a gate to a driven node joins the two into
  one node, and the gate is no longer found.
- A switch from a gate to a rail reads as a drive, so a gate that is reset to a
  rail, as in the zero-charge reset, is not found. In the library's cells the
  build's comparison with the declared gates catches both of these cases.
- In a netlist without a top cell only ground and .global nets are rails, so
  you declare the supplies of such a deck .global.
- A gate that a resistor above the wire limit splits into two pieces, with the
  MOS gate on one and the coupling capacitors on the other, is found on neither
  piece, and a DC path on either passes.
- It does not judge nodes that are biased through a pseudo-resistor. Where the
  diode-connected MOS of the pseudo-resistor goes to a rail, the node counts as
  driven and is not checked, and elsewhere it fails as a diode-connected switch.
- It does not find a gate whose coupling is only through C cards or MOS
  capacitors.
- It does not check the coupling weights, the sizes of the capacitors or the
  leakage of the reset switch itself.

The first four are listed in signoff/pending as miss:lint_wire_to_driven_node,
miss:lint_reset_to_rail, miss:lint_top_level_supply and
miss:lint_gate_split_by_resistor.

Rules for the parts not built yet
---------------------------------

The second review (issue 5) found four cases that the parts still to come must
handle, building the cells found a fifth, and a review of those changes found
more. Each rule below names the rows of "Design review table" that it answers,
and those rows name the pending rows.

1. **Reset drive and pulse (S1, N3, N4, D1).** RSTB swings between 0 V and
   VDD, so the chip needs no negative supply and no bootstrapped driver. At 0 V
   the switch is weak at ss_cold. A 10 us pulse leaves a disturbed fgmos2 gate
   41 mV off, and its time constant is about 140 us with the reset node at
   0.81 V. Your pulse T_R therefore holds at least ten time constants of the
   slowest gate, each computed at ss_cold from the gate's own reset voltage,
   switch and total capacitance. Where that passes a few milliseconds, raise
   the reset node or give the switch a well of its own. The signal-path study
   chose RSTB between 0 V and VDD, a pulse of 3 ms and a release over 100 us.
   In the whole loop the reset's tail is set by the reset reference's gate
   line, not by the switches, and -1 V gained nothing over 0 V ("Signal-path
   and reset study", Reset).

2. **Refresh with a live input (S2, N5, N6, N7, N10).** A refresh stores
   whatever current flows through each device at that moment, so a live input
   would be stored as an offset. During a refresh you divert IIN and the
   copies of I_out that feed drive nodes into a dummy load that takes either
   sign at the pin's voltage, so that every drive node carries I_R alone. The
   copy that feeds the output stage stays, because its 11 pF would lose 58 %
   to 96 % of its charge in a 1.1 ms refresh (D3). You also isolate every
   output drain, which afterwards stays within 77 mV of its reset voltage. The
   phases do not overlap: the gate switches turn fully off first, and at least
   1 us later IIN and the copies return and the copy drains open. The pulse
   length, or I_R during reset, follows from the largest reset-phase node. The
   dc bench gets a refresh with its input present, and the rms bench gets one at
   the sine's peak, where a stored signal shows most.

3. **Reset reference start-up (S3, N8).** A reference that is enabled only
   while RSTB is low cannot start within the pulse. The reset reference
   and the gate line of its copies therefore stay biased in operation, and only
   the copies' drains are switched during reset. Their bias must fit within the
   current that the supply budget leaves under the supply_current row. This
   replaces the plan's reference that draws nothing in operation. At power-up
   the reset is held until the copies' gate line settles, about 3 ms for eight
   1000 um2 copies at ss_cold (D2). The study found that a loop filter that
   starts from VDD can settle in a high-current state, so PRE instead puts a
   short reference copy on each filter diode, and the release must also wait
   until C1 has come down ("Signal-path and reset study", rows T2 and T9 of
   "Design review table").

4. **Settling after a refresh (S4, N9).** An error left by a refresh reaches
   IOUT only through both filters, and the gates drift between refreshes. The
   rms bench therefore refreshes at the datasheet's interval, leaves 6 (tau_1 +
   tau_2) after a refresh before it measures, and measures over a window that
   holds a refresh at its worst phase, with the time constants of Elemure
   architecture, Settling and bench length. The longer runs cost CI time, so you
   renew the CI time count when you change the bench.

5. **Release step (F1, N1, N2, C1).** A release from -1.0 V with a 1 us edge
   steps a gate by more than 100 mV, a current factor of more than 20, and the
   steps do not cancel between a drive diode and a device with a held drain.
   You therefore release RSTB from 0 V over about 100 us and hold every drain
   on its own reset current alone until its switch is off. The fg bench's
   figures for both releases are the rows fg_injection, fg2_release_step and
   fg3_release_step of "Floating-gate cells, Figures". The step
   cancels only where it is equal, so every FG-MOS of a loop has the same
   switch, gate capacitance, edge, drain load at release and coupling to RSTB.
   In the study's whole loop, with the 100 us release from 0 V, the six FG
   gates stepped by at most 0.2 mV and alike within 0.27 mV, and I_out settled
   within 2.2 % of a 10 nA DC input at the three corners. The random part is inside the
   study's Monte Carlo samples, and it enters the sizing module's mismatch
   sum.

6. **Node capacitance (N12).** The 80 fF rule of a drive node counts each
   input's line wiring beside its 20 fF of MIM. With a VDD shield on each side
   of every input line and the gate on the bottom plates it is 13.9 to 14.1 fF
   per input in fgmos2 and 19.0 to 19.3 fF in fgmos3 (extracted netlists of the
   sign-off run on 052827d). A drive node therefore feeds two inputs of either
   cell within 80 fF, at most 78.6 fF for two fgmos3 inputs. With the gate on
   the top plates the fgmos3 inputs came to 21.2 to 21.4 fF and two of them to
   83 fF (review J3).
