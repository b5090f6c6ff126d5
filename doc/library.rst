The library
===========

Elemure draws every cell from typed objects of the crate ``elemure``. A cell holds shapes on the
kit's layers, schematic devices, ports with their pins, and instances of other cells. One cell
object gives all its views, so the GDS, the SPICE subcircuit and the LEF macro agree on ports,
devices and sizes.

Cells and instances
-------------------

You place a cell in another with ``Cell::place``, which takes an instance name, the child, a
``Transform`` and the parent's nets on the child's ports in port order. A wrong net count or an
instance name used twice fails with an error that names the parent. Each view treats the
hierarchy as follows.

.. list-table::
   :header-rows: 1

   * - View
     - Hierarchy
   * - GDS
     - Kept. Each cell is written once, children first, and each instance is a reference with
       its reflection and rotation. Two different cells of one name are an error.
   * - SPICE and CDL
     - Each cell with devices is written once as a subcircuit, children first, and each instance
       of such a cell is a subcircuit call. Cells without devices, such as guard rings, are left
       out with their instances, since they are wires of the nets their ports name.
   * - LEF
     - Written for the top cells only, from the flattened shapes of the whole hierarchy.

A transform is one of the eight GDS orientations about the child's origin, followed by a move.
A reflection comes before the rotation, as in a GDS reference.

.. list-table::
   :header-rows: 1

   * - Orientation
     - Point (x, y) goes to
   * - R0, R90, R180, R270
     - (x, y), (-y, x), (-x, -y), (y, -x)
   * - MX
     - (x, -y), a reflection about the x axis
   * - MXR90
     - (y, x)
   * - MY
     - (-x, y), a reflection about the y axis
   * - MYR90
     - (-y, -x)

A unit test writes a child in all eight orientations to GDS, flattens the file with KLayout and
compares every box with the library's own flattening.

Layers and rules
----------------

``Kit::load("ihp-sg13g2")`` reads the kit's layer table and rule table from ``$PDK_ROOT`` once.
Primitives draw on the fields of ``Layers`` (``activ``, ``gate_poly``, ``contact``,
``p_implant``, ``n_well``, ``thick_oxide``, ``substrate``, ``mim``, ``mim_via``) and on the
drawing, pin and text layer of each ``Metal``. A layer name that the code misspells does not
compile, and a layer that the kit's table lacks fails when the kit is loaded, with its name in
the error.

Placement
---------

``place::beside`` puts one group of shapes to the right of, to the left of, above or below
another. It takes the outline of each layer of both groups and moves the second group until
every pair of layers keeps the spacing that ``Spacing`` reads from the kit's rule table. Where no
pair of layers has a rule, the outlines abut. Since an outline stands for all the shapes of its
layer, the result errs on the far side.

.. list-table::
   :header-rows: 1

   * - Layer pair
     - Spacing
   * - Activ, GatPoly, Cont, pSD, MIM, each with itself
     - Act.b, Gat.b, Cnt.b, pSD.b, MIM.b
   * - GatPoly to Activ, pSD to Activ, ThickGateOx to Activ
     - Gat.d, pSD.d, TGO.b
   * - NWell to NWell
     - NW.b1, the spacing of wells on different nets
   * - NWell to Activ
     - The larger of NW.d1 and NW.f1
   * - ThickGateOx to ThickGateOx
     - TGO.e
   * - Metal1, Metal2 to Metal5, each with itself
     - M1.e and Mn.e, the wide-line spacings, since an outline does not tell a wide line from a
       narrow one
   * - Metal1, Metal2 to Metal5, each with itself, where either outline is wider than 10 um on
       both axes
     - M1.f and Mn.f, the spacing beside plates
   * - TopMetal1, TopMetal2, each with itself
     - TM1.b, TM2.b. TM2.bR is left to ``rules/wide_metal.py``
   * - Each via with itself
     - V1.b, Vn.b, TV1.b, TV2.b

Guard rings
-----------

``GuardRing`` draws a closed ring of tap diffusion on a named net. The ring is four straight
taps, the bottom and top ones across the corners, each contacted along its length and strapped in
Metal1. The contacts of the left and right sides keep a contact space from the corner contacts.

.. list-table::
   :header-rows: 1

   * - Kind
     - Ring
   * - ``RingKind::Substrate``
     - ptap: p+ Activ under pSD and the Substrate marker, outside every n-well
   * - ``RingKind::Well``
     - ntap: n+ Activ in an n-well that the ring draws over its whole inside, NW.e1 beyond it

``GuardRing::surround`` places a ring around everything a cell holds so far, as an instance named
after the ring. ``GuardRing::around`` returns the ring cell around given shapes, and
``GuardRing::with_opening`` one with a given inner opening. The ring keeps, from each layer of
its contents, the spacing of that layer to the ring's Activ, Metal1, Cont and, for a p+ ring,
pSD. An n+ ring ignores the contents' n-well, which it extends.

A ring that cannot close fails with an error that names the cell and the ring.

.. list-table::
   :header-rows: 1

   * - Case
     - Error
   * - Nothing inside the ring
     - ``cell C: ring R cannot close: it has nothing inside``
   * - An opening smaller than its contents need
     - ``cannot close: an inner space of W x H um is too small for contents that need ...``
   * - An opening too short for a contact on a side
     - ``cannot close: an inner space of W x H um leaves a side without a contact ...``
   * - An n+ ring around n+ diffusion outside every well
     - ``is on the wrong well: the n+ ring's well would take in the n+ diffusion at ...``
   * - A p+ ring whose opening crosses an n-well
     - ``is on the wrong well: the p+ ring crosses the n-well at ...``

The coupling report
-------------------

``elemure coupling NETLIST --net NET [--top CELL]`` finds every floating gate of a netlist as the
lint does and prints the sum of the C cards between the gate and the net, in fF. On an extracted
netlist these are the wiring and overlap capacitors. A kit capacitor between the two, a net that
the netlist lacks, a netlist without a floating gate, or a line the reader cannot parse is an
error. ``make test`` prints the coupling of each FG cell's gate to RSTB on the extracted netlists
and fails when the two cells differ by more than 2 %.

Matched primitives
------------------

``CapArray``, ``CommonCentroidMirror`` and ``MatchedPair`` place unit devices about one centroid
with ``Pattern``. "Matched primitives" describes them, their parameters and the cells that the
library builds from them.
