Matched primitives
==================

The converter's DC path and its capacitors are matched structures. The library draws them from
three primitives in the compose module, each about one common centroid: ``CapArray`` for
cap_cmim units with integer ratios, ``CommonCentroidMirror`` for a reference and its copies, and
``MatchedPair`` for two devices with a common source. This page describes the pattern they share,
each primitive, the cells that the library builds from them, and the bench that measures how well
the extracted cells match.

The common-centroid pattern
---------------------------

``Pattern::common_centroid`` spreads a count of units for each device over a grid of rows and
columns. It deals the places of the grid's first half, row by row from the bottom, one at a time
to the device that lags its share most, and mirrors each place through the grid's centre for the
second half. Every device therefore has the grid's centre as its centroid. Dealing alone can
line a device up in whole columns, as it does for 1:2 on three columns, where a gradient of the
second order reaches the ratio in full. The pattern therefore swaps the devices of two places and
their mirror places wherever that brings every device's mean of x^2, y^2 and x y nearer the
array's, until no swap helps or 20 rounds have passed. A device with an odd count takes the
centre place, which only a grid with odd rows and odd columns has. Places left over are
dummies and stay where the dealing left them.

.. list-table::
   :header-rows: 1

   * - Counts and grid
     - Row from left to right (A is the first device)
   * - 2, 2 on 1 x 4
     - A B B A
   * - 2, 2, 2 on 1 x 6
     - A B C C B A
   * - 1, 2, 4 on 1 x 7
     - C B C A C B C

The pattern fails with an error that names the parameter ``units`` when the counts exceed the
grid's places, when a count is zero, or when an odd count has no centre place, and
``rows x columns`` when the grid is empty. Unit tests hold every device's centroid on the centre
and count each device's units for five grids, and hold each device's second moments within a
tenth of the array's, plus a place squared, on the grids of the two mirrors below. A further test
reads the branches back from the built layouts of both mirror cells, each unit's branch from the
track its drain lands on, and holds the same centroids and moments there. It fails on a layout
whose branches are dealt in whole rows.

Capacitor arrays
----------------

A ``CapArray`` is a row of equal square cap_cmim units. Input k has ``ratios[k] x units`` of them
in the pattern's order, and a ring of dummy units on the row's own pitch surrounds the row, both
plates of every dummy on VDD. The common node is the active units' bottom plates (MINUS), joined
in one Metal5 strip that overhangs the end units by half a gap, as it spans every inner gap. The
end units still couple about 26 aF less each to the common node than the inner ones, because
their outer neighbours are dummies on VDD, which is 0.26 % of a 20 fF input in the FG cells and
gives the 1:2:4 cell its ratio errors of -0.21 % and -0.40 % at tt. Each
input drives its units' top plates (PLUS) through a TopMetal1 stub, a TopVia1 onto a Metal5 pad
and a Metal3 drop onto its Metal4 line. The lines run in a channel under the row with a VDD shield
on each side of every line, under the bottom dummy row's Metal5. Metal4 under the strip stays
clear. ``FgMos`` takes its input array from a ``CapArray`` with equal ratios, so that its floating
gate sits on MINUS.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``unit_side``
     - Side of the square MIM of a unit
     - The kit's least MIM width, 1.14 um, up to the largest MIM area
   * - ``ratios``
     - Units of each input over ``units``
     - 1 to 8 inputs, each ratio 1 to 16, at most one odd unit count
   * - ``units``
     - Units for each step of ratio
     - At least 1, and at most 64 active units in the row
   * - ``common``
     - Net of the bottom plates
     - A name

The gap between units, MIM edge to MIM edge, is the largest of four needs computed from the rule
table: the wide-line space between the strip and a dummy's bottom plate, TopMetal1's space between
top plates, its space between stubs, and its space from the end of a stub to the top plates of the
dummy row below. It is 3.06 um for the 2.53 um unit of the FG cells and 3.24 um for a 2 um unit,
whose top plate keeps TopMetal1's least width of 1.64 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - IN1 to INn
     - Metal4, left edge
   * - The common node
     - Metal3, top edge
   * - VDD
     - Metal5, the top dummy row

Mirrors
-------

A ``CommonCentroidMirror`` is a reference, branch 0, and its outputs, all of one flavour, made of
equal two-finger units, each a source, a gate, a shared drain, a gate and a source. Branch k has
``ratios[k] x units`` units, placed by the pattern on a grid of ``rows`` by ``columns``. Spare
places of a row that holds active units keep their gates on the gate line with drain and source
on the rail. ``diode_connected`` ties the reference's drains to the gate line inside the cell, and
the cell then has no REF port.

Each row of units sits on a contacted tap rail of the bulk's kind, p+ for an nMOS and n+ for a
pMOS, which carries the sources, so that no diffusion lies far from a tie (rule LU.b and its
pMOS twin). Every unit's gate joins one Metal1 line along its row, and the rows' lines join one
Metal3 gate spine. Each row has a Metal2 track over its diffusion for every branch whose drain
is not on the gate line, and each unit's drain lands on its branch's track. The branches take the
track places in turn from row to row, every track runs the whole row, and the tracks end on one
Metal3 spine per branch beside the array, with a shield on the rail on each side of every spine.
Over a number of rows that the track count divides, every branch then has the same load, the
same neighbours and the same distance to the gate line. A dummy finger ends every row, and a row of dummy units lies above and below the
array, every dummy with gate, drain and source on the rail. The rails join on a Metal2 bar over
the left end fingers. An nMOS array sits in a p+ ring on VSS. A pMOS array sits in an n+ ring on
VDD in its well, and the well in a p+ ring on VSS.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``flavour``
     - ``MosFlavour::HvNmos`` or ``HvPmos``
     -
   * - ``finger_width``, ``length``
     - W of each finger and L of the unit
     - The kit's model ranges: W 0.3 to 10 um, L from 0.45 um (nMOS) or 0.4 um (pMOS) to 10 um
   * - ``ratios``
     - Units of each branch over ``units``, the reference first
     - 2 to 8 branches, each ratio 1 to 32
   * - ``units``
     - Units for each step of ratio
     - At least 1
   * - ``rows``, ``columns``
     - The grid of the pattern
     - At least as many places as units, at most one odd unit count and then on a grid with a
       centre place

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - G
     - Metal3 gate spine, top edge, and the reference's drain in a diode-connected mirror
   * - REF, OUT1 to OUTn
     - Metal3 drain spines, top edge, REF only where the reference is not diode-connected
   * - VSS (nMOS)
     - Metal1, the p+ ring
   * - VDD, VSS (pMOS)
     - VDD on the Metal2 rail bar at the top edge, VSS on the p+ ring's Metal1

The schematic holds one device for each branch, with all its fingers, and one device for all
the dummies. The SPICE view keeps the dummies. The CDL for the kit's KLayout LVS leaves out a
dummy whose four terminals share one net, since that LVS drops such a device from the layout.

Matched pairs
-------------

A ``MatchedPair`` is two devices A and B with a common source S, each of ``units`` two-finger
units around a shared drain. The units lie on one diffusion in the pattern's order, A B B A for
two units each, neighbours sharing a source column, with a dummy finger at each end whose gate
and outer column sit on S. A's gates are contacted above the diffusion and B's below, each on a
Metal1 line that spans the row. Every drain column lands on a Metal2 stub to a Metal3 strap, A's
above the row and B's below it. The two straps have the same length and mirror each other about
the row's centre line, and a source strap runs beyond each. A unit test holds the two straps to
one length and one distance from the centre line. The extracted drains are not quite alike,
because both gate lines leave over A's first unit. DA couples 0.499 fF to GA where DB couples
0.463 fF to GB, and both couple 2.77 fF to S. Taking GB's via over B's first unit instead gave
0.587 fF against 0.499 fF, and coupled each drain to the other device's gate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``flavour``, ``finger_width``, ``length``
     - As for the mirror
     - As for the mirror
   * - ``units``
     - Two-finger units of each device
     - An even number from 2 to 16

The ports are DA, DB and S on Metal3 at the right edge, GA and GB on Metal4 at the left edge,
and the ring's net on Metal1.

The cells
---------

``library::matched_cells`` builds one cell of each primitive at the signal-path study's sizes,
and at the plan's size for the pair, which the study has not sized. Each sits inside its guard
rings and is listed in ``signoff/rmsdc.toml``, which runs the kit's DRC, LVS, extraction and the
LEF check on it, and ``rules/rings.toml`` names its rings.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Grid
   * - reset_mirror
     - hv nMOS reference of the reset current, diode-connected, and its six copies,
       1:1:1:1:1:1:1, each 10 units of 2 x 5/10 um, 1000 um2 a branch
     - 12 x 6 with two spares, dummy rows and end fingers
   * - output_mirror
     - hv pMOS diode of the output filter, 10 units, and the IOUT copy of twice its size, 1:2
     - 10 x 3
   * - input_pair
     - hv nMOS input pair of a switch-well buffer, 2 units of 2 x 2/1 um each, 8 um2 a device
     - A B B A
   * - cap_array
     - cap_cmim of 2 x 2 um, the loop's unit, in ratios 1:2:4 on IN1, IN2 and IN3, inside a p+
       ring on VSS
     - 1 x 7

The benches
-----------

``benches/mirror.sp`` runs on the extracted netlists of reset_mirror, output_mirror, input_pair and
cap_array under ``signoff run signoff/rmsdc.toml``, at tt, ss_cold and ff_hot and at the
converter's currents 1 nA, I_R = 2 nA and 20 nA. ``benches/release.sp`` releases six extracted
fgmos2 cells with their drains on the six reset copies.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Ratio error of a copy
     - The reference diode takes iref and each output is held at half the supply. The error is
       the output's current against its ratio times iref
   * - Match of a copy
     - The same on a second instance whose outputs sit on their diode's voltage, so that the
       drain voltage's effect drops out. The simulator has no gradients and the kit's mismatch
       does not depend on a unit's place, so this row shows only that the extracted branches
       are alike as netlists, not that the placement is common-centroid. The layout test of the
       pattern above covers the placement
   * - Copy against the mean
     - Each reset copy's current against the mean of the six, without the reference's spread,
       which moves all six alike and drops out of the loop's reset
   * - Capacitor ratios
     - The common node is held at half the supply while each input in turn ramps by 0.5 V in
       1 us. The current into the common node over the ramp gives that input's capacitance, the
       extracted wiring included, and the ratios follow
   * - Input pair offset
     - Both gates on one bias, the tail on a 2 nA sink, the drains at half the supply. GB then
       steps by 1 mV, the change of ln(I_B / I_A) over the step gives n U_T, and the offset is
       -n U_T ln(I_B / I_A)
   * - Sigma of a ratio or offset
     - The signed figure over 40 fixed-seed Monte Carlo samples at tt and 1 nA, with the kit's
       mismatch models
   * - Release spread
     - Six fgmos2, each reset with R on D and D on one reset copy with a 100 fF drive node,
       released from 0 V over 100 us after 2 ms. The figure is the greatest minus the least
       gate step

``tests/matching.py`` in ``make test`` compares each of the sixteen Monte Carlo sigmas with an
estimate from the kit's mismatch parameters and the unit area, and fails when the two differ by
more than a factor of 1.5 either way. For a mirror output in weak inversion the estimate is
sigma^2 = (A_VT^2 / (n U_T)^2 + A_F^2) x (1 / A_ref + 1 / A_out), with A_VT and A_F the kit's
per-device spreads of threshold and mobility times the square root of the gate area, A_ref and
A_out the branches' gate areas, and n U_T from a DC run of the reference device at 1 nA. The
script's docstring gives the forms for a copy against the mean, for the pair's offset and for a
capacitor ratio, 1 % um x sqrt(1 / A_1 + 1 / A_k) with the inputs' MIM areas. It also compares
each extracted capacitance with k x 6.32 fF within 10 % and the ratios with 2 and 4 within 1 %.
A sigma that is wrong by a factor of the square root of 2 passes this comparison.

Figures
-------

.. include:: primitives_figures.rst

.. include:: release_figures.rst

The tables above are the sign-off run's. The rows that miss are in ``signoff/pending`` with their
reasons. The ratio errors at half the supply come from the drain voltage, since the same copies
with their outputs on the diode's voltage match within 0.0001 %. The Monte Carlo sigmas miss the
plan's budget by the areas that the study chose, as the estimates say. The output mirror's sigma
of 0.348 % meets its 0.35 % row in these 40 samples, where the estimate is 0.435 %, so a change
that draws the samples anew can take it past the row.

The comparison of ``tests/matching.py`` in the ``make test`` run on the tree of 052827d gave
these figures. n U_T was 35.77 mV for the reset copies' device, 40.07 mV for the output mirror's
and 34.66 mV for the pair's.

.. list-table::
   :header-rows: 1

   * - Rows
     - Monte Carlo
     - Estimate
     - Ratio
   * - reset_out1_sigma to reset_out6_sigma
     - 0.701 to 0.826 %
     - 0.875 %
     - 0.800 to 0.943
   * - reset_dev1_sigma to reset_dev6_sigma
     - 0.530 to 0.598 %
     - 0.565 %
     - 0.938 to 1.058
   * - output_mirror_sigma
     - 0.348 %
     - 0.435 %
     - 0.799
   * - cap_ratio2_sigma, cap_ratio4_sigma
     - 0.614 %, 0.543 %
     - 0.612 %, 0.559 %
     - 1.002, 0.971
   * - input_pair_sigma
     - 3.288 mV
     - 3.501 mV
     - 0.939

The extracted capacitances of cap_array at tt were 6.797, 13.566 and 27.082 fF against 6.32,
12.64 and 25.28 fF from the model's area and edge terms, 7.1 to 7.6 % above them from the
extracted wiring, and the ratios 1.9958 and 3.9841 against 2 and 4.

The release bench gave a spread of 0.0051 mV at tt, 0.0008 mV at ss_cold and 0.016 mV at ff_hot
on gate steps of 2.2, 0.76 and 2.7 mV. The copies' wiring loads each drain with about 490 fF,
which makes the steps larger than the fg bench's 0.25 mV with the drain on its reset current
alone. Before the reference was diode-connected inside the cell, its track was a still neighbour
to two of the outputs, and the spread was 0.125, 0.022 and 0.525 mV.
