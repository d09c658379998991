Device cells
============

Every device of the kit that the project uses has a generator that draws it as
a library cell of its own, from one table of a description. A cell is
complete: its body is tapped, its well is drawn, the thick-oxide marker hvi
(75/20) covers every 5 V device and never the pnp, and every port is labelled
on metal in the top cell, so the cell passes DRC and LVS as a top cell. Each
cell is written as a SPICE subcircuit, a GDS layout and a LEF abstract. A point
outside the model bins or the rules is refused before anything is written, and
the message names the rule it breaks (for example poly.13, rpm.1a or
difftap.2). All lengths are in µm and lie on the 5 nm grid.

nfet and pfet
-------------

The MOS cells draw sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5. The fingers lie in one diffusion and run S D S D
from the left, with one source or drain column of contacts between each pair
of gates. The diffusion encloses the end columns by licon.5a (0.04 µm) along
the row, and every contact keeps licon.11 (0.055 µm) from the gate. The gates
are joined by one poly bar on top, which carries one gate contact strip
labelled G. The strip stands licon.14 (0.19 µm) above an n diffusion and
licon.9+psdm.5a (0.235 µm) above a p diffusion.

With two or more fingers the sources are joined on a metal 1 bus below the
diffusion. With three or more the drains are joined on a metal 2 strap across
the lower part of the diffusion, through a via on each drain column.

A closed tap ring 0.17 µm wide (licon.1) surrounds the device and is
contacted in local interconnect along every side. It is p+ in the substrate
for the nfet and n+ for the pfet, whose nwell reaches difftap.19 (0.33 µm)
past the ring. The ring keeps difftap.15b (0.37 µm) from the nfet's diffusion
and difftap.3 (0.27 µm) from the pfet's. It clears the poly by poly.5, the
local interconnect by li.3 and the npc by licon.4, and the gate contacts by
licon.9+psdm.5a in the nfet and licon.14 in the pfet. B is a metal 1
strap along the ring's left side, and the ring's hole is widened on the left
so that the source metal keeps met1.2 from it. hvi covers the whole cell,
ring and well included.

Two small cases are drawn differently. A gate too short to hold a contact
inside the strip's inset (licon.11 plus met1.2 from each end of the bar) gets
one head contact centred on it. A piece of metal 1 smaller than met1.6 (0.083
µm²) is lengthened until it meets that area.

.. image:: pictures/nfet_g5v0d10v5_w4p8_l12_f1.png
   :alt: nfet_g5v0d10v5_w4p8_l12_f1

The nfet of W 4.8 µm and L 12 µm with one finger (above) and the pfet of W 7.5
µm and L 12 µm (below), both the pixel's sizes.

.. image:: pictures/pfet_g5v0d10v5_w7p5_l12_f1.png
   :alt: pfet_g5v0d10v5_w7p5_l12_f1

The left end of nfet_g5v0d10v5_w5_l20_f4, 26.7 µm of its 82.8 µm, shows the
source bus below the diffusion and the first drain column with its via and the
metal 2 strap.

.. image:: pictures/nfet_g5v0d10v5_w5_l20_f4.png
   :alt: left end of nfet_g5v0d10v5_w5_l20_f4

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - w
     - µm
     - 0.42 to 100
     - difftap.2, model bins
     - required
   * - l
     - µm
     - 0.5 to 100
     - poly.13, model bins
     - required
   * - fingers
     -
     - 1 or more
     - LU.2 (nfet), LU.3 (pfet)
     - 1
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

w is the width of each finger. The SPICE subcircuit holds one instance of the
model for each finger (xm1, xm2 and so on), each with the cell's w and l.

A point is refused by latch-up (LU.2 for the nfet, LU.3 for the pfet) once a
middle source or drain lies more than 14.915 µm from the ring's contacts. That
is the distance by which Magic's latch-up check grows the tap contacts, where
the rule manual gives 15 µm. With one finger both columns lie against the
ring's sides and every W and L in the bins is drawn. With two or more fingers
this bounds W to about 28.9 µm once the fingers are long enough to hold a
middle column that far from the left and right sides. For an nfet of L 20 µm
and two fingers, W 28.85 µm is drawn and W 30 µm is refused.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - D
     - inout
     - signal
     - drain, metal 1 over the drain column, or the metal 2 strap with three
       or more fingers
   * - G
     - input
     - signal
     - gate, metal 1 over the gate contact strip
   * - S
     - inout
     - signal
     - source, metal 1 over the source column, or the metal 1 bus with two or
       more fingers
   * - B
     - inout
     - ground (nfet), power (pfet)
     - body, metal 1 along the ring's left side

The subcircuit's ports are in the order D G S B.

Cell name
~~~~~~~~~

The name is ``nfet_g5v0d10v5_wW_lL_fF`` or ``pfet_g5v0d10v5_wW_lL_fF``, with W
and L in µm written with p for the decimal point and F the number of fingers.
W 4.8 µm, L 12 µm and one finger make nfet_g5v0d10v5_w4p8_l12_f1.

pnp
---

The pnp cell draws the column's photoreceptor, the vertical
sky130_fd_pr__pnp_05v5_W0p68L0p68, whose collector is the substrate. The
emitter is p+ diffusion of 0.68 by 0.68 µm with an array of contacts, and the
base is an n+ tap 0.68 µm high to its right at difftap.3 (0.27 µm), with one
contact. Both lie in a low-voltage nwell marked as a pnp (82/44), which
encloses them by difftap.8 and difftap.10 (0.18 µm) and by the light window
as extra well on each side. The p and n implants meet halfway between emitter
and base.

The whole well is the light window and is kept free of metal. It is covered
by the fill-block layers FILLOBSFOM (22/24) and FILLOBSPOLY (33/24), and
FILLOBSM1 to FILLOBSM5 reach over the collector ring as well. The poly block
leaves the emitter and the base tap open, because Magic reads it into an
obstruction that would otherwise erase them.

The cell has its own closed p+ collector ring, 0.29 µm wide, difftap.11 (0.13
µm) from the well and contacted along every side, with C on metal 1 along its
top side. The emitter's metal 1 strap is repeated on metal 2 with a via at the
emitter's centre, so that a via landed on the emitter later is enclosed on
every side and the metal 2 does not float. Nothing in the cell is thick
oxide, so when the cell is placed beside 5 V devices its nwell must keep 0.7
µm from their hvi (hvi.5).

.. image:: pictures/pnp_05v5_w0p68_window1p7.png
   :alt: pnp_05v5_w0p68_window1p7

The pnp with the column's light window of 1.7 µm.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - window
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0
     - 0
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

The SPICE subcircuit holds one instance xq1 of the model, with no parameters.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - C
     - inout
     - ground
     - collector, metal 1 along the ring's top side
   * - B
     - input
     - signal
     - base, metal 1 over the base tap
   * - E
     - inout
     - signal
     - emitter, metal 1 over the emitter

The subcircuit's ports are in the order C B E.

Cell name
~~~~~~~~~

The name is ``pnp_05v5_w0p68_windowM`` with M the window in µm, written with p
for the decimal point. A window of 1.7 µm makes pnp_05v5_w0p68_window1p7.

res_high_po
-----------

The resistor cell draws sky130_fd_pr__res_high_po as a straight poly strip
along x of equal segments in series, with a contact head at each end and
between each pair of segments. The model's l is the length of each segment's
poly-resistor marker (66/13). An outer head is 2.08 µm of poly beyond the
body and an inner head 2.0 µm. Each head holds slots of licon 0.19 µm wide
(licon.1b) and 2.0 µm long (licon.1c), spaced by licon.2b (0.35 µm), with
local interconnect and metal 1 over them. The slots in a head are capped for
each width at the count that rpm.1g to rpm.1k allow.

.. list-table::
   :header-rows: 1

   * - w (µm)
     - 0.35
     - 0.69
     - 1.41
     - 2.85
     - 5.73
   * - Most slots in a head
     - 1
     - 1
     - 2
     - 4
     - 8

The rpm layer (86/20) encloses the poly by rpm.3 (0.2 µm) and is at least
rpm.1a (1.27 µm) across, so the two narrow widths get a wider marker. psdm
and npc cover the marked strip. The cell carries no hvi.

A closed p+ body ring stands poly.9 (0.48 µm) off the strip. Its long sides
are 0.17 µm wide (licon.1) and contacted along their length, with the contacts
licon.7 (0.12 µm) from their ends, and B is a metal 1 strap along the bottom
side. The two short end sides are 0.15 µm wide (difftap.1) and carry no
contact.

Note that the ends of the ring are joined to B through the tap diffusion
only. This is what puts the resistor cells below the area of Magic's gencell,
and it makes the ends a weaker body tie than the long sides.

.. image:: pictures/res_high_po_w1p41_l2p25_s2.png
   :alt: res_high_po_w1p41_l2p25_s2

The column's ladder segment, two segments of w 1.41 µm and l 2.25 µm.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - w
     - µm
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - the model's widths
     - required
   * - l
     - µm
     - 0.51 or more
     - rpm.1b+licon.8a
     - required
   * - segments
     -
     - 1 or more
     -
     - 1
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

l is the length of each segment. The SPICE subcircuit holds one instance of
the model for each segment (xr1, xr2 and so on), each with the cell's w and l.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - R0 to RN
     - inout
     - signal
     - heads from left to right, metal 1 over each head (N is the number of
       segments)
   * - B
     - inout
     - ground
     - body, metal 1 along the ring's bottom side

The subcircuit's ports are in the order R0 to RN, then B.

Cell name
~~~~~~~~~

The name is ``res_high_po_wW_lL_sS`` with W and L in µm written with p for the
decimal point and S the number of segments. w 1.41 µm, l 2.25 µm and two
segments make res_high_po_w1p41_l2p25_s2.

Description file
----------------

A description is a TOML file. Device cells are given by the array tables
``[[nfet]]``, ``[[pfet]]``, ``[[pnp]]`` and ``[[resistor]]``, any number of
each, one cell a table, with the keys of the parameter tables above. An
optional name replaces the made one. A key that is not listed, a length off
the 5 nm grid, a name that does not begin with a letter or holds other than
letters, digits and underscores, and two cells of one name are refused. The same file can also
hold the pixel and the column (see Pixel).

.. code-block:: toml

   [[nfet]]
   w = 4.8
   l = 12.0

   [[resistor]]
   w = 1.41
   l = 2.25
   segments = 2
   name = "ladder_half_pair"

The build draws every cell of the file and refuses the whole description on
the first point that breaks a bin or a rule, before anything is written.
Otherwise it writes gds/CELL.gds, spice/CELL.spice and lef/CELL.lef in the
output folder::

   target/release/revealspot build designs/library.toml --out build

The pictures in this chapter are rendered from those GDS files with the kit's
KLayout layer properties, one PNG a cell and 480 pixels on the long side. A
cell longer than six times its height is shown by its left end::

   $PYTHON_EXE doc/render.py build/gds doc/pictures nfet_g5v0d10v5_w4p8_l12_f1

Size grid
---------

designs/library.toml holds the size grid of the device cells: each table at
its least legal point, every point that an area goal names, the column's sizes
and one large point. ``signoff run signoff/library.toml`` signs the grid off
after ``make build`` and reports each cell's area as CELL.area_um2, the GDS
bounding box over all layers. Each goal is the GDS bounding box of Magic's
gencell for the same device and size with its guard ring. The areas and
results below are those of ``signoff run signoff/library.toml`` at commit
2426bbe, where every cell of the grid passed DRC in Magic and KLayout, LVS,
extraction and the LEF check.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Magic gencell goal (µm²)
     - Result
   * - nfet_g5v0d10v5_w0p42_l0p5_f1
     - 5.20
     - none
     - DRC and LVS clean
   * - nfet_g5v0d10v5_w1_l0p5_f1
     - 6.63
     - 10.02
     - DRC and LVS clean, goal met
   * - nfet_g5v0d10v5_w4p8_l12_f1
     - 90.52
     - 105.60
     - DRC and LVS clean, goal met
   * - nfet_g5v0d10v5_w5_l20_f4
     - 552.82
     - 631.18
     - DRC and LVS clean, goal met
   * - nfet_g5v0d10v5_w25_l100_f4
     - 10745.00
     - none
     - DRC and LVS clean
   * - pfet_g5v0d10v5_w0p42_l0p5_f1
     - 5.87
     - none
     - DRC and LVS clean
   * - pfet_g5v0d10v5_w1_l0p5_f1
     - 7.36
     - 12.23
     - DRC and LVS clean, goal met
   * - pfet_g5v0d10v5_w7p5_l12_f1
     - 131.77
     - 152.65
     - DRC and LVS clean, goal met
   * - pfet_g5v0d10v5_w5_l20_f4
     - 569.18
     - 665.10
     - DRC and LVS clean, goal met
   * - pfet_g5v0d10v5_w25_l100_f4
     - 10824.00
     - none
     - DRC and LVS clean
   * - pnp_05v5_w0p68_window0
     - 5.73
     - none
     - DRC and LVS clean
   * - pnp_05v5_w0p68_window1p7
     - 33.68
     - none
     - DRC and LVS clean
   * - res_high_po_w0p35_l2_s1
     - 14.57
     - none
     - DRC and LVS clean
   * - res_high_po_w0p69_l10_s1
     - 35.10
     - 35.19
     - DRC and LVS clean, goal met
   * - res_high_po_w1p41_l2p25_s1
     - 23.44
     - 23.56
     - DRC and LVS clean, goal met
   * - res_high_po_w1p41_l2p25_s2
     - 36.02
     - none
     - DRC and LVS clean
   * - res_high_po_w2p85_l5_s1
     - 46.95
     - none
     - DRC and LVS clean
   * - res_high_po_w5p73_l5_s1
     - 77.68
     - none
     - DRC and LVS clean
