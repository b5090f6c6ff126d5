Own layout rules
================

The three scripts in ``rules/`` check layouts where the kit's KLayout deck checks in a weaker
form or not at all. ``rules/lu_b.py`` measures rule LU.b as a distance, ``rules/wide_metal.py``
measures the wide-metal spacing rules without the blind spot of the deck's shielded check, and
``rules/rings.py`` checks that each cell has the guard rings that ``rules/rings.toml`` asks for.
Each script reads one GDS file, flattens its top cell through every instance and orientation,
prints its cases with their coordinates in um, and ends with one verdict line.

``make rules`` runs all three on every layout under ``build/gds``, and ``make test`` runs it.

The scripts take layer numbers from the kit's layer table
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`` and rule values from
``drc/rule_decks/sg13g2_tech_default.json`` beside it, at run time. The values below are the
kit's present ones.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Requirement
   * - LU.b
     - N+ Activ in the p-well
     - Every point lies within 20 um of a p+ substrate tie
   * - M1.e
     - Metal1
     - 0.22 um beside a line wider than 0.3 um, where the parallel run is more than 1 um
   * - M1.f
     - Metal1
     - 0.6 um beside a line wider than 10 um, where the parallel run is more than 10 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24 um beside a line wider than 0.39 um, where the parallel run is more than 1 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 0.6 um beside a line wider than 10 um, where the parallel run is more than 10 um
   * - TM2.bR
     - TopMetal2
     - 5 um beside a line wider than 5 um, where the parallel run is more than 50 um

LU.b
----

The script derives its layers as the kit's ``ihp-sg13g2.drc`` does. N+ Activ is Activ outside
pSD and nSD.block. The p-well is everything outside NWell, within the layout's extent grown by
LU_b on each side. The N+ area to measure is N+ Activ in the p-well, and the ties are Activ under
pSD in the p-well that a contact (Cont.drawing) overlaps. PWell.block and DigiSub, which the kit also takes out of the p-well, are
ignored, so an N+ area over either of them is still measured.

The script finds the largest distance from any point of the N+ area to the nearest tie, in the
Euclidean metric. It grows the ties by a polygon inscribed in a circle of radius d (a Minkowski
sum) and asks whether any N+ area is left outside them. A bisection on d finds the smallest radius
at which nothing is left. The work is done on a grid of 0.1 nm, and the polygon has enough
vertices that its sides sag by at most 0.5 nm. The distance found therefore errs on the large side,
by less than 1 nm. The N+ area left over just below the worst distance gives the worst
point, and the script prints it with the nearest point of a tie.

The check fails when the worst distance is above LU_b. A distance of exactly 20 um passes.

Wide-metal spacing
------------------

The wide part of a layer is the kit's, the metal shrunk by half the width threshold and grown back
again. A line exactly as wide as the threshold vanishes in the shrink, so it is not wide, and a
line 5 nm wider is. On TopMetal2 the script takes inductor areas (IND.drawing) out of the wide
part, as the kit's deck does.

The script pairs each metal edge with each edge of the wide part that faces it within the
required space plus a search margin of 1 um (5 um on TopMetal2), with a projected run of more
than the run threshold. It asks KLayout for these pairs with shielding off, so a pair is found
even when other metal lies between its edges. It then looks at the gap between the two edges of
each pair and drops the stretches of the run where metal lies in that gap. A stretch that is left
free and still runs more than the threshold is a case. Because the metal and its own wide part
are compared, a notch between two arms of one polygon is found like a gap between two lines.

For each rule the script prints the case with the smallest gap, with its gap, its run and the
coordinates of the gap's centre, and lists up to ten violations. A gap below the required space
fails. A gap equal to it passes.

How the scripts differ from the kit's deck
------------------------------------------

The kit's deck flags an N+ polygon for LU.b only when no part of it comes within reach of a tie
(``nact_fet.not_interacting`` with the ties grown by 20 um). A long N+ strip that starts next to a
tie and ends 30 um away passes the deck. The script fails it, since the far end lies 30 um from
the tie. The deck also grows the ties in steps of 0.5 um with cut corners, where the script uses
the Euclidean distance.

The kit's deck counts any p+ Activ in the p-well as a tie, even one without a contact. The script
counts a tie only where a contact overlaps it, because the project relies on LU.b to catch a
guard ring that was removed or lost its contacts. N+ Activ 6 um from an uncontacted tie passes
the deck, and the script fails it with an infinite distance when no contacted tie is in the
layout.

The kit's deck checks the wide-metal rules with ``metal.sep(wide, space,
projection_limits(run + 0.001))`` in KLayout's default shielded form. The edges of a wide line are
also edges of the metal, and they shield the gap between two wide lines from the check. The deck
therefore misses a gap between two wide lines, and a notch between two wide arms of one polygon,
while it still flags the same gap beside one narrow line. On the test case wide_kit_two_wide_m1,
two wide Metal1 lines 0.20 um apart over 2 um, the deck gave no M1.e marker. Run on the
cases wide_m1e_gap_past, wide_m3f_gap_past, wide_tm2br_gap_past and wide_notch, outside the
test, it gave no marker either, and on wide_m1e_width_past, where only one line is wide, it gave one. The script finds
these gaps and keeps the shielding that other metal gives in the gap.

Guard rings
-----------

``rules/rings.toml`` lists, for each cell, the rings it needs. Each entry names the cell, the
kind of ring and what the ring must hold. The file belongs to the check, not to the generator,
so a layout that loses a ring cannot also lose the requirement.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
   * - cell
     - The top cell's name
   * - kind
     - ``ntap``, N+ Activ without pSD inside NWell, or ``ptap``, Activ with pSD outside NWell,
       each without the Activ under GatPoly
   * - around
     - ``pmos`` (GatPoly over Activ with pSD in NWell), ``nmos`` (GatPoly over Activ without pSD
       outside NWell), ``nwell`` (each merged n-well) or ``mim`` (each merged MIM plate, from
       MIM.drawing)

A ring is a merged tap polygon with a hole. It holds a target that lies inside its outer edge
without touching it. The ring must have a contact wholly on it along each of its four sides,
each contact counting for the side of the ring's bounding box nearest to it. One Metal1 polygon
must cover all its contacts and have a hole that encloses every target the ring holds. A hole
elsewhere in the metal does not count, so a strap cut open beside a slotted stretch still fails.
An ntap ring must lie in the same merged n-well as every target it holds, since a ring in a well
of its own ties nothing. The check fails when a target lies in no ring, when a ring that holds a
target is open, lacks a side's contact or its strap, or does not share the target's n-well, or
when the cell has no target of the kind that an entry names. A top cell that the file does not name, or an
entry with an unknown key, kind or target, stops the check with exit 2.

The file asks for these rings. The cap_array cell holds cap_cmim capacitors and no transistor,
so its entry names the MIM plates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rings
   * - fgmos2, fgmos3, output_mirror
     - ntap around the pMOS, ptap around the n-well
   * - hvdevices
     - ptap around the nMOS, ntap around the pMOS, ptap around the n-well
   * - reset_mirror, input_pair
     - ptap around the nMOS
   * - cap_array
     - ptap around the MIM plates

The mirrors carry a tap rail under every row of units. Their rails join on Metal2 and reach the
ring through a via, not on Metal1, because the check wants every target inside one hole of the
ring's Metal1 strap.

The planted fault guard_ring_deleted (``tests/faults/guard_ring_deleted.patch``) builds the
FG-MOS core without its n+ ring. LU.b cannot catch it, since the FG cells have no N+ Activ in the
p-well, so the ring check does: ``make rules`` prints ``rings: FAIL`` for fgmos2 and fgmos3, and
``signoff run`` counts the fault as caught.

Running the scripts
-------------------

Set ``PDK_ROOT`` and run each script on a GDS file::

    python3 rules/lu_b.py build/gds/hvdevices.gds
    python3 rules/wide_metal.py build/gds/fgmos2.gds --top fgmos2
    python3 rules/rings.py build/gds/fgmos2.gds --rules rules/rings.toml

You need ``--top`` only when the file has more than one top cell. The scripts print their
progress, the worst case, a summary that names the file and the top cell and gives each rule's
worst figure with PASS or FAIL, and a last line such as::

    lu_b: PASS worst 19.416 um at (17.000, 12.000)
    wide_metal: FAIL worst M1.e gap 0.200 um (space 0.220 um, run 2.000 um) at (1.000, 0.500)

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - Every case is within its limit
   * - 1
     - A case is past its limit
   * - 2
     - The script cannot run. The GDS file is missing or unreadable, it has no top cell or several
       and no ``--top``, its top cell holds no shapes, the layer or rule table is missing or
       garbled, a rule value is missing, ``PDK_ROOT`` is not set, an option is unknown, or the
       script stopped on an error.

A layout with no N+ Activ in the p-well has nothing to measure for LU.b, and the script passes it
with a line that says so. N+ Activ with no tie anywhere fails with an infinite distance. Where a
layer has no wide line, the wide-metal summary says "no wide line" for its rules, and where no
metal lies within the search margin of a wide line, it says "no pair closer than" the margin.

Tests
-----

Run the tests with::

    python3 tests/rules_test.py
    python3 tests/rings_test.py

``make test`` runs both.

The test writes the cases of ``tests/cases/rules/make_cases.py`` into a scratch folder under
``/tmp``, runs both scripts on each and checks the exit code and the printed figures. It runs the
kit's DRC five times, with only the latchup or the metal1 table. The five runs took 16.2 s
together, and the whole test took 46 s on 122 cases. Add ``--keep`` to keep the scratch folder.

The wide-metal cases draw two lines side by side on the rule's layer. The line width w, the run cr
and the space s are the rule's, and a wide line is 2w wide.

.. list-table::
   :header-rows: 1

   * - Case
     - Layout
     - Expected
   * - lu_axis_inside, lu_axis_past
     - A 5 nm N+ sliver whose far side lies 19.99 or 20.01 um from a tie, along the x axis
     - Pass at 19.990 um, fail at 20.010 um. The kit's deck gives the same verdicts.
   * - lu_diagonal
     - Tie (0, 0) to (1, 1), N+ (15, 10) to (17, 12)
     - Pass at sqrt(16² + 11²) = 19.416 um from (17, 12) to (1, 1)
   * - lu_strip
     - N+ strip from 1 um to 30 um beside a tie
     - Fail at 30.000 um. The kit's deck passes it.
   * - lu_nwell_only, lu_no_tie
     - N+ in an n-well only, and N+ with no tie
     - Pass with nothing to measure, and fail with an infinite distance
   * - lu_rotated, lu_mirrored
     - The diagonal case in a subcell turned by 90 degrees, and two levels down, mirrored and
       turned by 180 degrees
     - 19.416 um at the transformed corner
   * - lu_order_first, lu_order_last
     - Violations of 30 and 25 um, the worse one written first and then last
     - Fail at 30.000 um at the worse one's corner in both
   * - lu_two_tops_named
     - Two top cells, with ``--top``
     - 19.416 um
   * - lu_tie_without_contact, lu_tie_with_contact
     - N+ (5, 0) to (6, 1) beside a tie (-1, 0) to (0, 1) with no contact, and with a contact at
       its centre
     - Fail with an infinite distance, since no contacted tie is in reach. The kit's deck passes
       the first. Pass at 6.000 um with the contact.
   * - lu_contact_beside_tie, lu_contact_5nm_on_tie
     - The same tie with a contact that abuts its right edge from outside, or overlaps it by 5 nm
     - Fail with an infinite distance, and pass at 6.000 um
   * - lu_nearer_tie_uncontacted
     - The same N+ 6 um from the uncontacted tie and 25 um from a contacted tie at (30, 0)
     - Fail at 25.000 um from (5, 0) to (30, 0)
   * - wide_RULE_gap_inside, wide_RULE_gap_past
     - Two wide lines at s + 5 nm and s - 5 nm over 2cr, for each of the 11 rules
     - Pass and fail, with the gap and the run
   * - wide_RULE_width_at, wide_RULE_width_past
     - Lines w and w wide, then w + 5 nm and w, at s - 20 nm
     - No wide line and pass, then fail
   * - wide_RULE_run_at, wide_RULE_run_past
     - Two wide lines at s - 20 nm over a run of cr and cr + 5 nm
     - No pair and pass, then fail with the run
   * - wide_kit_two_wide_m1
     - Two wide Metal1 lines 0.20 um apart over 2 um
     - M1.e fails at 0.200 um. The kit's M1.e markers are printed.
   * - wide_between
     - A 0.08 um Metal1 line between two 12 um plates, 0.25 um from each, over 15 um
     - M1.f fails at 0.25 um on each side, and the 0.58 um gap across the line is not reported
   * - wide_partly_kept, wide_partly_dropped
     - Plates over 25 um, the middle line 12 or 16 um long
     - The free 13 um across the line is an M1.f violation at 0.58 um, and the free 9 um is not
   * - wide_notch
     - A U-shaped Metal1 polygon with two wide arms 0.20 um apart over 2.6 um
     - M1.e fails at 0.200 um
   * - wide_order_first, wide_order_last
     - M1.e gaps of 0.19 and 0.21 um, the worse one written first and then last
     - Fail at 0.190 um at the worse gap in both
   * - wide_rotated
     - Two wide Metal1 lines 0.20 um apart in a subcell turned by 90 degrees
     - M1.e fails at the transformed centre
   * - wide_inductor
     - Two wide TopMetal2 lines 4 um apart inside an IND area
     - No wide line and pass
   * - Faults, for each script
     - A missing GDS path, a top cell without shapes, bytes of no stream format, a GDS cut in
       half, two top cells without ``--top``, an unknown top cell, an unknown option,
       ``PDK_ROOT`` unset, and a kit copy with the layer table missing, cut in half or with an
       unreadable source, or the rule table missing, cut in half or without LU_b and M1_e
     - Exit 2 with a message

The ring cases of ``tests/cases/rings/make_cases.py`` come with a rules file of their own, so
that they do not follow the real entries. ``tests/rings_test.py`` runs 59 cases in about 11 s.

.. list-table::
   :header-rows: 1

   * - Cases
     - Expected
   * - A pMOS in a closed, contacted n+ ring in its well, the well in a p+ ring; an nMOS in a p+
       ring; three requirements in one cell; nested n+ rings; the same cells inside rotated or
       mirrored subcell instances
     - Pass
   * - The n+ ring or the p+ ring left out; a p+ ring drawn over an n-well, so that it is no
       ptap; a rule that names a pMOS the cell lacks
     - Fail
   * - A ring cut open by 500 nm or by 1 nm, or by pSD or GatPoly across it
     - Fail, and pass where 1 nm of the ring is left
   * - No contact on one side, a side's contact 1 nm off the ring, a faulty inner ring inside a
       sound one
     - Fail, and pass with the contact flush with the ring's edge
   * - The Metal1 strap cut open, or cut by 1 nm
     - Fail, and pass where 1 nm of the strap is left
   * - A widened bottom strap with a 200 nm slot away from the contacts, the strap closed, and
       the same strap cut open at a corner
     - Pass when closed, and fail when cut, as the slot encloses no target
   * - The n+ ring in an annular n-well of its own and the pMOS in a separate well in its hole;
       the two wells joined by an n-well bridge, or by a bridge that stops 1 nm short
     - Fail, pass when the bridge joins the wells, and fail when it stops 1 nm short
   * - Two pMOS, one outside the ring, written in both orders
     - Fail, naming the outside one in both
   * - A 2 um square of MIM in a p+ ring, flush with the ring's inner edge, beside the ring, or
       1 nm over its diffusion; a rule that names MIM in an nMOS cell without any
     - Pass inside and flush, and fail beside, over the ring and without MIM
   * - Two top cells with and without ``--top``, a top cell not in the GDS or not in the rules,
       a missing, empty, cut or garbled GDS, a garbled or empty rules file, an unknown key, kind
       or target, and a missing or garbled layer table
     - Exit 2, or pass for the named top cell
