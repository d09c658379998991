Library cells
=============

Every device of the kit that the project uses has a generator that draws it as
a library cell of its own, from one table of a description. A cell is
complete: its body is tapped, its well is drawn, the thick-oxide marker hvi
(75/20) covers every 5 V device and never the pnp, and every port is labelled
on metal in the top cell, so the cell passes DRC and LVS as a top cell. Each
cell is written as a SPICE subcircuit, a GDS layout and a LEF abstract. A point
outside the rules is refused before anything is written, and the message names
the rule it breaks (for example poly.13, rpm.1a or difftap.2). The kit's
combined models, with which sign-off simulates, bin the 5 V MOS devices in L
only up to 20.2 µm, so a cell with a longer gate is drawn but cannot be
simulated with them. All lengths are in µm and lie on the 5 nm grid.

The primitives are library cells of the same kind, drawn from the same parts.
The differential pair and the current mirror are rows of gates in one
diffusion, enclosed as the MOS cells are. The ladder is the resistor cell's
strip with its heads named as taps. The guard ring and the tiled array are
built on another cell of the same description, which their GDS holds as a
child cell and their SPICE subcircuit instances.

The blocks are built from library cells in turn. The follower and the pixel
merge a pair, a mirror, a ladder and, in the pixel, a pnp flat into one cell
and route between them. The edge array, the column and the tile place other
blocks and arrays as child cells, and their subcircuits instance those cells'
subcircuits.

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

The nfet of W 4.8 µm and L 12 µm with one finger (above), the device of the
pixel's pair, and the pfet of W 7.5 µm and L 12 µm (below), a goal point of the
size grid.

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
     - poly.13; models to 20.2 µm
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
as extra well on each side. Where window_x is given, the extra well on the left
and right sides is window_x instead, which makes a flat window such as the
pixel's. The p and n implants meet halfway between emitter and base.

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

The pnp with a light window of 1.7 µm.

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
   * - window_x
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0
     - window
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

window is the extra well on every side and window_x that on the left and right
sides. The SPICE subcircuit holds one instance xq1 of the model, with no
parameters.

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
for the decimal point, followed by ``_xN`` with N the window_x where that
differs from the window. A window of 1.7 µm makes pnp_05v5_w0p68_window1p7, and
the pixel's window of 0.3 µm with a window_x of 5.7 µm makes
pnp_05v5_w0p68_window0p3_x5p7.

Receptor
--------

The receptor cell draws the tile's photoreceptor, the pnp cell with its own
collector ring, crossed by two lines from one edge of the cell to the other.
The vertical line X runs on metal 2 over the ring's left side and the
horizontal line Y on metal 3 over its bottom side, both clear of the well. The
emitter drops to the height of Y on a metal 2 strip, which runs on to X in an x
receptor and lands on Y through a via 2 in a y receptor. The strip is the same
in both, so both expose the same area of well. The cell's outline is the well
grown by half of nwell.2a (0.635 µm) on every side, so that abutted copies keep
nwell.2a between base wells of different nets, and the metal fill blocks cover
the whole outline so that they meet across abutted copies. The tile places the
two kinds in a checkerboard (see Tiled array). Its receptors, of window 1.675
µm and window_x 1.635 µm, are 6.14 by 5.66 µm.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - axis
     -
     - x or y
     -
     - required
   * - window
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0
     - 0
   * - window_x
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0
     - window
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

axis names the line that the emitter joins. window and window_x are the pnp's.
The SPICE subcircuit holds one instance xq1 of the pnp model on C, B and X for
an x receptor or C, B and Y for a y receptor.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - X
     - inout
     - signal
     - the vertical line, metal 2 over the ring's left side, the emitter in
       an x receptor
   * - Y
     - inout
     - signal
     - the horizontal line, metal 3 over the ring's bottom side, the emitter
       in a y receptor
   * - B
     - input
     - signal
     - base, metal 1 over the base tap, named PH in an array
   * - C
     - inout
     - ground
     - collector, metal 1 along the ring's top side

The subcircuit's ports are in the order X Y B C.

Cell name
~~~~~~~~~

The name is ``receptor_AXIS_windowM`` with AXIS x or y and M the window as in
the pnp's name, followed by ``_xN`` where window_x differs. The tile's x
receptor, of window 1.675 µm and window_x 1.635 µm, is
receptor_x_window1p675_x1p635.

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

Differential pair
-----------------

The pair cell draws two matched transistors of one polarity with their sources
joined and their gates and drains apart, in one diffusion inside one ring. The
middle column of the row is the shared source, and sources and drains
alternate from it. Device 1's fingers lie left of the middle column and device
2's right of it, each the mirror image of the other, so the columns run D1 S D2
for one finger, S D1 S D2 S for two and D1 S D1 S D2 S D2 for three.

Every gate contact lies on top, at the same distance above the diffusion as in
the MOS cells. Each device's gates are joined by a poly bar of its own, which
carries that device's gate contact strip (G1 on the left, G2 on the right).
With one finger the bar is the gate's own head. A device with more than one
drain column has its drains joined on a metal 2 strap through a via on each
column, which happens from three fingers on. With two or more fingers the
source columns are joined on a metal 1 bus below the diffusion and below the
drains' metal.

The end columns, the body ring, the well of a pfet and hvi are drawn as for the
nfet and pfet cells, with B along the ring's left side, and so are the two
small cases (a head contact centred on a short gate, metal 1 lengthened to
met1.6).

.. image:: pictures/pair_nfet_w4p8_l12_f1.png
   :alt: pair_nfet_w4p8_l12_f1

The column's pair, two nfets of W 4.8 µm and L 12 µm with one finger each, is
26.26 by 6.475 µm (170.03 µm²) against the 211.20 µm² of two gencells.

A split pair (``split = true``) keeps each device's sources apart, as the
degenerated follower needs. Each device is drawn in a diffusion of its own,
with its gates under one poly bar as above, and the two diffusions stand
difftap.15a (0.3 µm) apart inside the one ring. The source columns lie at the
outer ends, so the columns run S1 D1 | D2 S2 for one finger and S1 D1 S1 | S2
D2 S2 for two. Drains and sources of each device are joined as in the plain
pair, on a metal 2 strap and a metal 1 bus of its own. The split pair of the
tile's edge follower, two nfets of W 48.8 µm and L 1 µm, is 4.81 by 50.475 µm
(242.78 µm²), and the least split pair is 3.81 by 2.095 µm (7.98 µm²) against
3.26 by 2.095 µm for the joined one.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - device
     -
     - nfet or pfet
     -
     - required
   * - w
     - µm
     - 0.42 to 100
     - difftap.2, model bins
     - required
   * - l
     - µm
     - 0.5 to 100
     - poly.13; models to 20.2 µm
     - required
   * - fingers
     -
     - 1 or more
     - LU.2 (nfet), LU.3 (pfet)
     - 1
   * - split
     -
     - true or false
     -
     - false
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

w is the width of each finger and fingers the number of fingers of each
device. The latch-up bound of the MOS cells applies to the whole row of 2F
gates. Because the pair always has a middle column, W is bound to about 28.9
µm once the gates are long enough to hold that column more than 14.915 µm from
the ring's left and right sides. For an nfet pair of L 20 µm and one finger,
W 28.85 µm is drawn and W 30 µm is refused.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - D1
     - inout
     - signal
     - device 1's drain, metal 1 over its drain column, or its metal 2 strap
       with three or more fingers
   * - D2
     - inout
     - signal
     - device 2's drain, as D1
   * - G1
     - input
     - signal
     - device 1's gate, metal 1 over its gate contact strip
   * - G2
     - input
     - signal
     - device 2's gate, metal 1 over its gate contact strip
   * - S
     - inout
     - signal
     - shared source, metal 1 over the middle column, or the metal 1 bus with
       two or more fingers (joined pair only)
   * - S1
     - inout
     - signal
     - device 1's source, metal 1 over its source column, or its metal 1 bus
       with two or more source columns (split pair only)
   * - S2
     - inout
     - signal
     - device 2's source, as S1 (split pair only)
   * - B
     - inout
     - ground (nfet), power (pfet)
     - body, metal 1 along the ring's left side

The SPICE subcircuit holds xm1 to xmF for device 1 (D1 G1 S B) and xmF+1 to
xm2F for device 2 (D2 G2 S B), each with the cell's w and l, where F is the
number of fingers. The subcircuit's ports are in the order D1 D2 G1 G2 S B. A
split pair puts device 1 on S1 and device 2 on S2, and its ports are in the
order D1 D2 G1 G2 S1 S2 B.

Cell name
~~~~~~~~~

The name is ``pair_DEVICE_wW_lL_fF`` with DEVICE nfet or pfet, W and L in µm
written with p for the decimal point and F the fingers of each device. Two
nfets of W 4.8 µm and L 12 µm with one finger make pair_nfet_w4p8_l12_f1. A
split pair adds ``_split``, as in pair_nfet_w48p8_l1_f1_split.

Current mirror
--------------

The mirror cell draws one diode-connected input device and ratio equal output
devices of one polarity, with every gate on one net, in one diffusion inside
one ring. The input device is the row's first gate, with its drain in the left
end column, and sources and output drains alternate after it: IN S OUT for a
ratio of one, IN S OUT S for two and IN S OUT S OUT for three. An output
drain column that lies between two output gates serves both.

Every gate is joined by one poly bar on top, which carries one gate contact
strip. The diode connection is drawn in metal 1, by running IN's column up into
the bar's metal and along it. Output drain columns are joined on a metal 2
strap where there are two or more (a ratio of three or more), and source
columns on a metal 1 bus below the diffusion where there are two or more (a
ratio of two or more). The end columns, ring, well, hvi and small cases are
those of the nfet and pfet cells, with B along the ring's left side.

.. image:: pictures/mirror_pfet_w7p5_l12_r1.png
   :alt: mirror_pfet_w7p5_l12_r1

The mirror of two pfets of W 7.5 µm and L 12 µm, a goal point of the size
grid, is 26.35 by 9.365 µm (246.77 µm²) against the 305.30 µm² of two
gencells.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - device
     -
     - nfet or pfet
     -
     - required
   * - w
     - µm
     - 0.42 to 100
     - difftap.2, model bins
     - required
   * - l
     - µm
     - 0.5 to 100
     - poly.13; models to 20.2 µm
     - required
   * - ratio
     -
     - 1 or more
     - LU.2 (nfet), LU.3 (pfet)
     - 1
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

ratio is the number of output devices for the one input device. The latch-up
bound applies as in the pair. For a pfet mirror of L 20 µm and a ratio of one,
W 28.85 µm is drawn and W 30 µm is refused.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - IN
     - inout
     - signal
     - input drain and every gate, metal 1 over the left end column, which
       joins the gate contact strip
   * - OUT
     - inout
     - signal
     - output drains, metal 1 over the output column, or the metal 2 strap
       with a ratio of three or more
   * - S
     - inout
     - signal
     - sources, metal 1 over the source column, or the metal 1 bus with a
       ratio of two or more
   * - B
     - inout
     - ground (nfet), power (pfet)
     - body, metal 1 along the ring's left side

The SPICE subcircuit holds the input device xm1 (IN IN S B) and the output
devices xm2 to xmR+1 (OUT IN S B), each with the cell's w and l, where R is the
ratio. The subcircuit's ports are in the order IN OUT S B.

Cell name
~~~~~~~~~

The name is ``mirror_DEVICE_wW_lL_rR`` with DEVICE nfet or pfet, W and L in µm
written with p for the decimal point and R the ratio. Two pfets of W 7.5 µm and
L 12 µm make mirror_pfet_w7p5_l12_r1.

Ladder
------

The ladder cell draws a res_high_po ladder of equal segments in series. Its
layout is that of the res_high_po cell of the same w, l and segments: one
straight strip with a contact head at each end and between each pair of
segments, the rpm marker, psdm and npc over the strip and the closed p+ body
ring with B along its bottom side. The heads are the taps T0 to TN, from left
to right, each labelled on the metal 1 over it. A ladder and a resistor cell of
the same size therefore have the same area.

.. image:: pictures/ladder_w1p41_l2p25_s8.png
   :alt: left end of ladder_w1p41_l2p25_s8

The left end of ladder_w1p41_l2p25_s8, 11.8 µm of its 37.7 µm, with the
heads of T0, T1 and T2. The segments are the column's, 1.41 by 2.25 µm.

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
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

l is the length of each segment. Unlike the resistor cell, the ladder has no
default number of segments.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - T0 to TN
     - inout
     - signal
     - taps from left to right, metal 1 over each head (N is the number of
       segments)
   * - B
     - inout
     - ground
     - body, metal 1 along the ring's bottom side

The SPICE subcircuit holds xr1 to xrN, where xrk runs from Tk−1 to Tk with its
body on B, each with the cell's w and l. The subcircuit's ports are in the
order T0 to TN, then B.

Cell name
~~~~~~~~~

The name is ``ladder_wW_lL_sS`` with W and L in µm written with p for the
decimal point and S the number of segments. w 1.41 µm, l 2.25 µm and eight
segments make ladder_w1p41_l2p25_s8.

Guard ring
----------

The ring cell draws a closed, contacted tap ring around another library cell of
the description, which it places once as a child cell. A p ring is p+ tap in
the substrate and an n ring is n+ tap in an nwell. The tap is one contact wide
(0.17 µm, licon.1), carries contacts and local interconnect along every side
and is strapped in metal 1 all round, enclosing the mcons by met1.4 (0.03 µm).
The runs of mcons stop mcon.2 (0.19 µm) short of the corners, so that copies of
the cell that share a side keep that spacing. The ring's implant meets the
inner cell's where the inner cell's outermost implant is of the ring's type. An
n ring's well joins the inner cell's well where that is the well of a power
port, and is otherwise a frame of its own at least nwell.1 (0.84 µm) wide.
Where the inner cell carries hvi, hvi is extended over the ring and its well,
and metal fill blocks of the inner cell are extended over the ring's metal.

Every layer of the ring keeps its distance from every shape of the inner cell,
which the ring table gives by the kind of shape. The hole of the ring is every
inner shape grown by the largest distance it needs, counted from the tap's
inner edge, and snapped out to the 5 nm grid. Each ring layer reaches in past
that edge by a fixed amount, which the distance includes: nothing for tap,
contacts, li and mcon, nsd.5a (0.125 µm) for the implant, difftap.19 (0.33 µm)
under hvi or difftap.10 (0.18 µm) without for the nwell, and met1.4 for
metal 1. "Under hvi" means that hvi covers every diffusion and tap of the inner
cell. A diffusion or tap with neither implant counts as both kinds.

.. list-table::
   :header-rows: 1

   * - Inner shape
     - p ring keeps
     - n ring keeps
   * - n diffusion
     - tap at difftap.15b (0.37 µm) under hvi, difftap.3 (0.27 µm) without
     - tap at difftap.3, nwell at difftap.9 (0.34 µm)
   * - p diffusion, n tap
     - tap at difftap.20 (0.76 µm) under hvi, difftap.3 without
     - tap at difftap.3
   * - p tap
     - tap at difftap.3
     - tap at difftap.20 under hvi, difftap.3 without, nwell at difftap.11
       (0.13 µm)
   * - poly
     - tap at poly.5 (0.055 µm)
     - tap at poly.5
   * - resistor poly, heads included
     - tap at poly.9 (0.48 µm)
     - tap at poly.9
   * - rpm
     - nothing
     - tap at rpm.6+nsd.5a (0.325 µm)
   * - nwell, pnp marker
     - tap at difftap.11
     - joined where it is a power well, else nwell at nwell.8 (2.0 µm) under
       hvi, nwell.2a (1.27 µm) without
   * - contact on diffusion or tap
     - contacts at licon.2 (0.17 µm)
     - contacts at licon.2
   * - contact on poly
     - tap at licon.9+psdm.5a (0.235 µm)
     - tap at licon.14 (0.19 µm)
   * - npc
     - contacts at licon.4 (0.09 µm)
     - contacts at licon.4
   * - li
     - li at li.3 (0.17 µm)
     - li at li.3
   * - mcon
     - mcon at mcon.2 (0.19 µm)
     - mcon at mcon.2
   * - metal 1
     - metal 1 at met1.2 (0.14 µm)
     - metal 1 at met1.2
   * - psdm
     - joined where it is the outermost implant, else implant at nsd.2
       (0.38 µm)
     - tap at nsd.5a
   * - nsdm
     - tap at nsd.5a
     - joined where it is the outermost implant, else implant at nsd.2
   * - hvi, metal fill blocks
     - joined
     - joined
   * - FILLOBSFOM, FILLOBSPOLY
     - tap outside the block
     - tap outside the block

An n ring's nwell distances are dropped where the inner cell's well is a power
well, because the two wells are then one. Around the column's pair, the p ring
stands difftap.3 off the pair's own tap ring and adds 0.44 µm to each side of
the cell (199.61 µm² against 170.03 µm²).

The ring is tied by the rule that a library cell's ground port is the
substrate. A p ring is joined to the inner cell where that has a ground port,
and an n ring where the inner cell's outermost nwell holds every diffusion and
tap and is the net of a power port. Otherwise the ring gets a port of its own,
TIE (or TIE1, TIE2 and so on where the inner cell has a port of that name),
of use ground for a p ring and power for an n ring. A p ring around a pair or a
resistor therefore adds no port, and an n ring around either adds TIE.

.. image:: pictures/ring_p_pair_nfet_w4p8_l12_f1.png
   :alt: ring_p_pair_nfet_w4p8_l12_f1

The p ring around the column's pair, 27.14 by 7.355 µm.

A ring is refused where the kind is neither p nor n, where the named cell is
not a library cell of the description, and where hvi covers only part of the
inner cell, because the ring's tap would then cross the hvi edge (hvi.4).

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - kind
     -
     - p or n
     -
     - required
   * - cell
     -
     - the name of a library cell of the description
     - hvi.4
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - the inner cell's ports
     - as in the inner cell
     - as in the inner cell
     - the inner cell's labels, repeated in the top cell
   * - TIE
     - inout
     - ground (p ring), power (n ring)
     - the ring's own net, metal 1 along the ring's bottom side, only where no
       inner port is on it

The SPICE subcircuit holds one instance x1 of the inner cell's subcircuit on
the inner cell's ports, and the file names the inner cell's file on a uses
line (see Description file). The subcircuit's ports are the inner cell's in
its order, then TIE if there is one.

Cell name
~~~~~~~~~

The name is ``ring_KIND_CELL`` with KIND p or n and CELL the inner cell's
name. A p ring around pair_nfet_w4p8_l12_f1 makes
ring_p_pair_nfet_w4p8_l12_f1.

Tiled array
-----------

The array cell places copies of another library cell of the description in
columns and rows, at the least pitch that the rules allow along each axis, and
joins the layers that merge across the gaps between the copies. Neighbouring
copies meet in one of three ways.

Shared
   The copies overlap by one side of their outer tap ring, which they share.
   This is taken where the two facing sides hold the same taps, li and
   contacts, every other layer keeps its spacing, neither copy adds a shape
   inside the other's ring, and the mcons and strap metal of the two copies
   keep their spacing or are joined by metal 1.

Merged
   The outer rings stand side by side at a pitch of at least the ring's width,
   and the gap between them is filled with tap under the bridged implant. The
   tap spacing is dropped, and every other layer keeps its spacing.

Apart
   Every layer that keeps a spacing keeps it between the copies, and MV n
   diffusions keep 1.07 µm (hvntm.2+hvntm.3, because Magic grows hvntm 0.185
   µm round each and holds 0.7 µm between the grown shapes). The pitch is the
   largest of each layer's extent in the cell plus its spacing.

Shared and merged are tried only where the outer ring is one net across the
copies, which is the substrate under a p+ ring or the cell's power well, and
where one implant holds the other and every diffusion and tap. Shared is tried
first, with two or more copies along the axis and outer ring sides of equal
width, and merged is the fallback. Copies that share both ways must also meet
cleanly at the corners, or they are merged from row to row instead. The array
table gives what neighbouring copies keep between their shapes of each layer.

.. list-table::
   :header-rows: 1

   * - Layer
     - Between copies
   * - diffusion and tap
     - difftap.3 (0.27 µm)
   * - poly
     - poly.2 (0.21 µm)
   * - licon
     - licon.2 (0.17 µm)
   * - npc
     - npc.2 (0.27 µm)
   * - li
     - li.3 (0.17 µm)
   * - mcon
     - mcon.2 (0.19 µm)
   * - metal 1, metal 2
     - met1.2, met2.2 (0.14 µm)
   * - via
     - via.2 (0.17 µm)
   * - rpm
     - rpm.2 (0.84 µm)
   * - nsdm, psdm
     - nsd.2 (0.38 µm), and the outermost implant is bridged across a gap
       below that
   * - hvi
     - hvi.2a (0.7 µm), and hvi that covers every diffusion and tap is
       bridged across a gap below that
   * - nwell
     - nwell.8 (2.0 µm) under hvi, nwell.2a (1.27 µm) without, and a power
       well is bridged across a gap below that
   * - pnp marker
     - nwell.8 under hvi, nwell.2a without
   * - metal fill blocks
     - bridged across any gap where they cover all li and metal, else free
   * - poly resistor marker, FILLOBSFOM, FILLOBSPOLY
     - free

The grid's pnp arrays are merged both ways. The pnp wells are the bases, one
net a copy, so the pitch is the well plus nwell.2a (6.27 by 5.71 µm), and the
collector rings are joined by tap under bridged psdm and metal fill blocks. The
pfet array shares its rings both ways, at a pitch of 1.74 by 2.035 µm for a
cell of 2.57 by 2.865 µm.

.. image:: pictures/array_4x4_pnp_05v5_w0p68_window1p7.png
   :alt: array_4x4_pnp_05v5_w0p68_window1p7

Four by four of the pnp of window 1.7 µm, 24.9 by 22.66 µm.

A checkerboard places two cells, given by ``cells`` with ``pattern =
"checkerboard"``: the first where i + j is even and the second elsewhere. The
two must have the same outline, ports, lines and outer ring, and they are
placed at one pitch taken over the shapes of both, never sharing their rings.
The tile's receptor arrays are checkerboards of the x and y receptors (see
Tile).

An array is refused with no column or no row, where the named cell is not a
library cell of the description, where it would reach past what a GDS cell can
hold, and where merged rings stand closer than difftap.3 and cannot be joined.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - cell
     -
     - the name of a library cell of the description
     -
     - required, unless cells is given
   * - cells
     -
     - the names of two library cells of the description
     -
     - none, and needs pattern
   * - pattern
     -
     - checkerboard
     -
     - none
   * - columns
     -
     - 1 or more
     - GDS coordinate range
     - required
   * - rows
     -
     - 1 or more
     - GDS coordinate range
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

Ports
~~~~~

Each port of the inner cell becomes one port where every copy shares its net,
and one port for each copy otherwise, named ``NAME_COLUMN_ROW`` from copy 0_0
at the lower left. A ground port is always shared, because it is the
substrate, and a power port is shared where its well is merged across the
whole array. A port whose labelled metal runs from one edge of the cell to the
other is a line, which the copies of a column (a vertical line) or of a row
join by abutment, so it becomes one port for each column or row, ``NAMEi``.
An inner port may carry an array name of its own, as the receptor's base B
does with PH. In the top cell a shared port is labelled once, on copy 0_0, a
line once over its whole run, and every other port on each copy under the
copy's port name.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - NAME
     - as in the inner cell
     - ground, or power on a merged well
     - a net that every copy shares
   * - NAMEi
     - as in the inner cell
     - as in the inner cell
     - a line, along column i where it runs vertically and row i where it
       runs horizontally
   * - NAME_COLUMN_ROW
     - as in the inner cell
     - as in the inner cell
     - the inner port NAME of the copy in that column and row

The SPICE subcircuit holds one instance of the inner cell's subcircuit for
each copy, x0_0, x1_0 and so on, row by row from the bottom with the column
counting fastest, and the file names the inner cell's file on a uses line. The
subcircuit's ports follow the inner cell's order, each shared port once and
each other port for every copy in the order of the instances. The pnp array of
four by four has the ports C, B_0_0 to B_3_3 and E_0_0 to E_3_3, and the pfet
array of two by two the ports D_0_0 to D_1_1, G_0_0 to G_1_1, S_0_0 to S_1_1
and B.

Cell name
~~~~~~~~~

The name is ``array_CxR_CELL`` with C the columns, R the rows and CELL the
inner cell's name, or ``array_CxR_checker_FIRST_SECOND`` for a checkerboard.
Four columns and four rows of pnp_05v5_w0p68_window1p7 make
array_4x4_pnp_05v5_w0p68_window1p7, and one column of four rows makes
array_1x4_pnp_05v5_w0p68_window1p7.

Follower
--------

The follower cell is the pixel's amplifier and ladder segment without the pnp,
as the edge arrays of the tile use it. It merges an nfet pair of one finger, a
pfet mirror of ratio one and a ladder of two segments, each the library cell of
its sizes, flat into one cell on the pixel's floor plan. The ladder lies alone
in the band along the bottom edge, flipped so that its body strap faces the
pair, with the pair above it under hvi and the mirror above the pair in its
nwell, D1 under IN. The pair and the mirror are moved along x until the pair's
source column lies right of the ladder tap's via, so that the tail drops
straight down on metal 2 to a pin at the bottom edge. VSS runs on metal 1 over
the bottom side of the pair's ring and VDD above the mirror's gate metal, both
across the cell, as in the pixel. OUT runs on metal 1 across the cell between
the pair's and the mirror's rings and hops the mirror node on metal 2. The
ladder's ends stop at its outer heads, the right one drawn out to lie as far
from the right edge as the left one lies from the left edge, so that an array
chains the copies. The rest of metal 2 is left free for wires that run through
the cell.

The cell is as wide as the longer of the pair and mirror, moved as above, and
the ladder's band (its ring and difftap.3, its rpm and rpm.2, or its box). With
the column's ladder segment the band sets 12.19 µm, both at the least pair and
mirror and at the tile's sizes.

.. image:: pictures/follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25.png
   :alt: follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25

The tile's edge follower, a pair of W 18.3 µm and L 3 µm and a mirror of W 28
µm and L 3 µm, is 12.19 by 53.1 µm.

Source degeneration
~~~~~~~~~~~~~~~~~~~

With a degeneration table each pair device's source reaches the tail through
a res_high_po resistor of its own. The pair is then the split pair, and the
two resistors are a ladder of two segments whose middle head is the tail. The resistors' ladder lies in the band above the signal
ladder, both flipped, their rings difftap.3 and their markers rpm.2 apart. One
p implant covers both, and the facing sides of the two rings are joined on li,
so the signal ladder's body reaches VSS through the resistors' ring and its
strap. S1 drops on metal 2 from the foot of its column across the ground rail
and runs left to a via on R0's inner end, and S2 likewise runs right to R2.
The tail leaves a via on R1 and runs straight down on metal 2 to the pin at the
bottom edge, right of the tap's wire and left of S2's drop. The pair and the
mirror are moved along x, and the cell is widened where S2's drop would come
within met2.2 of the right link, until every one of these wires keeps met2.2
from the others and from the links. The interface that an edge array uses
(the tail, the heads and links, the lanes and the rails) is the plain
follower's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width by height (µm)
   * - follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25
     - 12.45 by 85.52
   * - follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 12.19 by 53.1

The degenerated follower of the tile (pair 48.8/1, mirror 28/3, resistors 0.35
by 2.25 µm) is 12.45 µm wide and 85.52 µm high, of which the pair takes
50.475 µm. Resistors as long as the ladder's halves keep the band no wider than
the plain follower's, while resistors of 0.35 by 3 µm widen the follower to
13.69 µm.

Parameters
~~~~~~~~~~

pair, mirror and ladder are inline tables of w and l, for example
``pair = { w = 18.3, l = 3.0 }``.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - pair.w
     - µm
     - 0.42 to 100
     - difftap.2, model bins, LU.2
     - required
   * - pair.l
     - µm
     - 0.5 to 100
     - poly.13; models to 20.2 µm
     - required
   * - mirror.w
     - µm
     - 0.42 to 100
     - difftap.2, model bins, LU.3
     - required
   * - mirror.l
     - µm
     - 0.5 to 100
     - poly.13; models to 20.2 µm
     - required
   * - ladder.w
     - µm
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - the model's widths
     - required
   * - ladder.l
     - µm
     - 0.51 or more
     - rpm.1b+licon.8a
     - required
   * - degeneration.w
     - µm
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - the model's widths
     - none
   * - degeneration.l
     - µm
     - 0.51 or more
     - rpm.1b+licon.8a, met2.2
     - none
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

ladder.l is the length of each of the two segments. The pair, the mirror and
the ladder are bound as their own cells, so the latch-up bound of the pair
(one finger) and of the mirror (ratio one) limits W to about 28.9 µm once L is
long enough. For L 20 µm, a pair of W 28.85 µm is drawn and one of W 30 µm is
refused by LU.2.

The follower's own wiring is refused where it would break a rule: no room for
the output's hop left of the mirror node (met1.2), outer ladder heads too short
to hold a via (via.5a), a ladder link on metal 2 that runs into the follower's
own metal 2 (met2.2), a VSS rail within met1.2 of the pair's columns, a VDD
rail too low to hold a via (via.4a), a plus gate head too short to hold a via
(via.5a), a tap wire that crosses the tail (met2.2) and a run from D1 up to
the mirror within met1.2 of the plus gate's head (which a pair of L 0.5 µm and
W 0.42 µm meets). A degenerated follower is also refused where the sources'
wires, the tail and the tap find no places on metal 2 that clear each other
(met2.2). This happens where R1 lies left of the tap's wire, as it does for
resistors of l 0.51 µm beside the tile's pair. These depend on the sizes
together. None of them is met at the following points, built with
``target/release/revealspot build`` at commit 03eff00: the least pair and
mirror (W 0.42 µm, L 0.5 µm) with the least ladder segment (w 0.35 µm, l 0.51
µm), with the column's segment and with a segment of w 5.73 µm and l 20 µm, the
tile's sizes, and a pair and a mirror of W 28.85 µm and L 20 µm with a segment
of w 5.73 µm and l 20 µm.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - LO
     - inout
     - signal
     - ladder end, metal 1 over the left outer head
   * - HI
     - inout
     - signal
     - ladder end, metal 1 over the right outer head
   * - OUT
     - output
     - signal
     - output and minus input, metal 1 across the cell between the pair's
       and the mirror's rings
   * - TAIL
     - inout
     - signal
     - the pair's sources, or the resistors' middle head with degeneration,
       metal 2 pin at the bottom edge
   * - VDD
     - inout
     - power
     - metal 1 rail across the cell above the mirror
   * - VSS
     - inout
     - ground
     - metal 1 rail across the cell over the pair ring's bottom side

The SPICE subcircuit holds xm1 (mirror tap TAIL VSS) and xm2 (OUT OUT TAIL VSS)
of the nfet model at the pair's w and l, xm3 (mirror mirror VDD VDD) and xm4
(OUT mirror VDD VDD) of the pfet model at the mirror's, and xra (LO tap VSS)
and xrb (tap HI VSS) of the res_high_po model at the ladder's. The
subcircuit's ports are in the order LO HI OUT TAIL VDD VSS. With degeneration
xm1 and xm2 have their sources on s1 and s2, and xr1 (s1 TAIL VSS) and xr2 (s2
TAIL VSS) of the res_high_po model at the degeneration's w and l follow them.

Cell name
~~~~~~~~~

The name is ``follower_pair_wA_lB_mirror_wC_lD_ladder_wE_lF`` with the pair's,
the mirror's and the ladder's w and l in µm, written with p for the decimal
point. The tile's follower is
follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25. Degeneration adds
``_degeneration_wG_lH`` with the resistors' w and l, as in
follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25.

Edge array
----------

The edge array places copies of one follower in columns of ``rows``
followers, follower i in column i / rows, and chains their ladders from L0 to
LN in the order of i. The ladder runs up the even columns and down the odd
ones, and each follower is entered by the head on the side where the one
before it left. Two followers of one column are linked on metal 2 beside their
heads. Between columns the heads abut, or, where the number of rows is even,
are joined on metal 1 under the bottom row. A last column with fewer
followers fills from the row where its ladder comes in. The rows are stacked at
the follower's height, or further apart where the mirror's n+ ring must keep
difftap.20 from the ladder ring of the row above.

Every tail leaves by the bottom edge, and the pins lie in the order of the
lines. A tail of the bottom row is its own pin. A tail higher up jogs below its
row's band to a lane of metal 2 that no other wire of its column takes and runs
down to the edge, right of the tails in the even columns and left of them in
the odd ones. OUT, VSS and VDD of every row are joined on three metal 2 straps
left of the first column. The follower is placed as a child cell, and its
subcircuit is written to a file of its own even where the description has no
follower table.

.. image:: pictures/edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25.png
   :alt: edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25

The tile's edge array, 32 degenerated followers (pair 48.8/1, mirror 28/3,
resistors 0.35 by 2.25 µm) in 2 rows, is 200.43 by 171.345 µm, and two of
them in two rows are 13.68 by 171.345 µm. The same array of the plain
follower (pair 18.3/3) is 196.27 by 106.505 µm.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - pair, mirror, ladder
     - µm
     - as the follower's
     - as the follower's
     - required
   * - degeneration
     - µm
     - as the follower's
     - as the follower's
     - none
   * - followers
     -
     - 2 or more
     - a ladder of two ends
     - required
   * - rows
     -
     - 1 to followers, and at most one more than the follower's free lanes on
       either side of its tail
     - met2.2
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

A follower leaves a number of metal 2 lanes free from its bottom edge to its
top on either side of its tail, and rows − 1 are needed on each side. The
tile's follower leaves 10 on its left, so 32 of them are drawn in up to 11 rows
and refused in 12. An array is also refused where its tail pins would fall out
of the lines' order along the bottom edge (met2.2).

In an array of two rows the ladder links of the bottom row pass under a metal 1
strip below the heads. The strip keeps met1.2 from the lowest metal 1 of the
heads' band, via pads included, which on the narrowest ladder (w 0.35 µm)
reach 15 nm below the heads. A follower whose metal 1 leaves no room for the
strip is refused, naming met1.2.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - L0
     - input
     - signal
     - ladder end, metal 1 at the left edge
   * - LN
     - input
     - signal
     - ladder end, metal 1 at the right edge
   * - OUT
     - output
     - signal
     - the followers' shared output, metal 2 strap at the left end
   * - TAIL0 to TAILN−1
     - inout
     - signal
     - follower i's tail, metal 2 pins along the bottom edge in order (N is
       the number of followers)
   * - VDD
     - inout
     - power
     - metal 2 strap at the left end
   * - VSS
     - inout
     - ground
     - metal 2 strap at the left end

The SPICE subcircuit holds x0 to xN−1 of the follower's subcircuit, where xi
lies on ladderi and ladderi+1 (L0 for the first and LN for the last), OUT,
TAILi, VDD and VSS. The subcircuit's ports are in the order L0 LN OUT, TAIL0 to
TAILN−1, VDD VSS.

Cell name
~~~~~~~~~

The name is ``edge_array_N_rR_FOLLOWER`` with N the followers, R the rows and
FOLLOWER the follower's name. The tile's edge array is
edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25, and
that of the degenerated follower is
edge_array_32_r2_follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25.

Pixel
-----

The pixel cell is the column's tile (see the Pixel chapter). It merges an nfet
pair of one finger, a pfet mirror of ratio one, a ladder of two segments and a
pnp, each the library cell of its sizes, flat into one cell. The ladder and the
pnp lie side by side in a band along the bottom edge, the pair above them under
hvi and the mirror above the pair in its nwell. VSS, VDD, the drains and the
tap's wire are drawn as in the follower. OUT runs on metal 2 across the cell,
the emitter joins the pair's sources on metal 2, and LO and HI run on metal 1
along the bottom sides of the ladder's and the pnp's rings to the cell's
edges, so that copies abutted along x join their ladders and outputs.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - sizing
     -
     - text
     -
     - required
   * - pair, mirror, ladder
     - µm
     - as the follower's
     - as the follower's, and the band below
     - required
   * - light_window
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0, and the band below
     - 0
   * - light_window_x
     - µm
     - 0 or more
     - difftap.8, difftap.10 at 0, and the band below
     - light_window
   * - light_area
     - µm²
     - more than 0
     -
     - none
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

sizing records where the sizes come from and is not read by the generator.
light_window and light_window_x are the pnp's window and window_x. light_area
is the least well area that no metal may cover, which the window check (``make
window-check``) reads from the description and the generator does not.

The pixel is as wide as the wider of the pair and the mirror (with D1 under
IN) and the band of the ladder and the pnp, with difftap.3 to the next pixel's
ladder ring. The band grows with the ladder's w and l and the light_window_x.
The column's pixel is 26.35 µm wide, set by its pair and mirror. The grid's
pixel of pair 2/1 and mirror 3/2 with the column's ladder and a light window of
1.7 µm is widened to its band, 18.3 µm. At the least pair and mirror (W 0.42
µm, L 0.5 µm) a pixel is refused by met2.2, with or without a window, because
the tap's wire to the plus gate crosses the tail's. These are builds at commit
03eff00.

The mirror's nwell spans the whole pixel. Magic checks the layout in squares
and counts a tap of the same well only within about 49.4 µm of the square it
checks, so a well that runs far past the mirror's ring (a pair wider than the
mirror, or a long ladder) needs taps of its own. The generator adds contacted
n+ taps on VDD in the well wherever the ring is more than 40 µm away
(NWELL_TAP_REACH) and refuses a drawing with a well out of reach of its taps,
naming nwell.4. The follower does the same. Where the ladder's body strap lies far below the ground rail (a
light window taller than the ladder), it is joined to the rail by a narrow
column rather than a plate, so that no large metal 1 (met1.3a) is drawn. The pixel is also refused where the pnp
would reach below the cell and by the follower's wiring rules (VSS rail met1.2,
VDD rail via.4a, plus gate via.5a, and the tap wire crossing the tail's
met2.2).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - LO
     - inout
     - signal
     - ladder end, metal 1 at the left edge
   * - HI
     - inout
     - signal
     - ladder end, metal 1 at the right edge
   * - OUT
     - output
     - signal
     - output and minus input, metal 2 across the cell
   * - PH
     - input
     - signal
     - the pnp's base, metal 1 over the base tap
   * - VDD
     - inout
     - power
     - metal 1 rail across the cell above the mirror
   * - VSS
     - inout
     - ground
     - metal 1 rail across the cell over the pair ring's bottom side

The SPICE subcircuit holds the follower's devices on the net tail in place of
TAIL, and xq1 (VSS PH tail) of the pnp model. The subcircuit's ports are in the
order LO HI OUT PH VDD VSS.

Cell name
~~~~~~~~~

The name is ``pixel_pair_wA_lB_mirror_wC_lD_ladder_wE_lF_windowG`` with the
sizes as in the follower's name and G the light window, followed by ``_xH``
with H the light_window_x where that differs, as in the pnp's name. The
column's pixel would be
pixel_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7, and
designs/column.toml names it pixel.

Column
------

The column cell places ``pixels`` copies of a pixel cell of the description
along x at the pixel's width, as one child cell, so that the copies' ladder
ends, OUT and supplies join by abutment. V0 is labelled on the first pixel's LO
and VN on the last pixel's HI, OUT, VDD and VSS once on the first pixel, and
PHi on the base metal of pixel i. The netlist chains the pixels from the
description alone, so LVS holds the drawn abutment to it.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - pixel
     -
     - the name of a pixel of the description
     -
     - required
   * - pixels
     -
     - 2 or more
     - a ladder of two ends
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - V0
     - input
     - signal
     - ladder end, metal 1 at the left edge
   * - VN
     - input
     - signal
     - ladder end, metal 1 at the right edge
   * - OUT
     - output
     - signal
     - centre of intensity, metal 2 along the column
   * - PH0 to PHN−1
     - input
     - signal
     - pixel i's pnp base, metal 1 (N is the number of pixels)
   * - VDD
     - inout
     - power
     - metal 1 along the column
   * - VSS
     - inout
     - ground
     - metal 1 along the column

The SPICE subcircuit holds x0 to xN−1 of the pixel's subcircuit, where xi lies
on ladderi and ladderi+1 (V0 for the first and VN for the last), OUT, PHi, VDD
and VSS. The subcircuit's ports are in the order V0 VN OUT, PH0 to PHN−1, VDD
VSS.

Cell name
~~~~~~~~~

The name is ``column_N_PIXEL`` with N the pixels and PIXEL the pixel's name.
designs/column.toml gives its column the name column, on the pixel named
pixel.

Tile
----

The tile cell joins a square receptor array to two copies of an edge array
(see the Tile chapter). The receptor array's vertical lines X0 to XN−1 are the
tails of the x edge array, which lies below the receptors, mirrored so that its
tail pins face up. The horizontal lines Y0 to YN−1 are the tails of the y edge
array, which lies to their left, turned a quarter counter-clockwise so that its
tail pins face right. Each edge array is centred on the lines it serves, and a
fan of metal 2 wires joins each tail pin to its line, the y fan stepping up to
metal 3 through a via 2 just short of the receptors. Every pair of fan wires is
checked for met2.2 before the drawing is written. nwell.2a (1.27 µm) is kept
between the blocks, and the two edge arrays' VDD and VSS straps are joined on
metal 2 at the corner where they meet. Both arrays are placed as child cells.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Range
     - Bound by
     - Default
   * - receptors
     -
     - the name of a receptor array of the description, as many X lines as Y
       lines, 2 or more
     -
     - required
   * - edge
     -
     - the name of an edge array of the description, one tail for each line
     -
     - required
   * - name
     -
     - a letter, then letters, digits and underscores
     -
     - the cell name below

The tile is refused where the receptor array is not square or has fewer than
two lines of each axis, where the edge array's tails are not as many as the
lines, where the edge array lacks L0, LN, OUT, VDD or VSS, where the receptor
array lacks a port PH_i_j or a ground port, where a line does not reach the
array's edge, where two wires of a fan would come closer than met2.2, where a
fan wire would come closer to wide metal beside it (the receptors' fill block
included) than met2.3b on metal 2 or met3.3d on metal 3 allows, and where
no route joins the supply straps of the two edge arrays at the corner with
met2.2 kept to each other and to every other metal 2 (the message names each
route's clash). The corner join tries three routes in order: along the x edge
array's straps, through the gap between the arrays where the y edge array
reaches below the x edge array, and along the diagonal where the x fan runs
over the corner.

Tiles of 2 by 2 receptors with 2 followers in one row, and of 8 by 8 receptors
with 8 followers in 1, 2 and 4 rows, are drawn at the tile's follower sizes
(``target/release/revealspot build`` at commit 03eff00).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
     - Description
   * - X0, XN
     - input
     - signal
     - the x edge array's ladder ends, metal 1 at its left and right edges
   * - Y0, YN
     - input
     - signal
     - the y edge array's ladder ends, metal 1 at its bottom and top
   * - OUTX, OUTY
     - output
     - signal
     - the output of each edge array, metal 2 on its strap
   * - PH_i_j
     - input
     - signal
     - the base of receptor i, j, metal 1 over its base contact
   * - VDD
     - inout
     - power
     - metal 2, the x edge array's supply strap
   * - VSS
     - inout
     - ground
     - metal 2, the x edge array's ground strap

The SPICE subcircuit holds xreceptors of the receptor array's subcircuit, with
line Xi on the net line_xi, line Yj on line_yj and the collector on VSS, and
xedge_x and xedge_y of the edge array's subcircuit, whose TAILi lie on line_xi
and line_yi. The subcircuit's ports are in the order X0 XN Y0 YN OUTX OUTY, the
PH_i_j by column and within a column by row, then VDD VSS.

Cell name
~~~~~~~~~

The name is ``tile_RECEPTORS_EDGE`` with RECEPTORS and EDGE the names of the
receptor array and the edge array. designs/tile.toml gives its tile the name
tile.

Description file
----------------

A description is a TOML file. Cells are given by the array tables
``[[nfet]]``, ``[[pfet]]``, ``[[pnp]]``, ``[[receptor]]``, ``[[resistor]]``,
``[[pair]]``, ``[[mirror]]``, ``[[ladder]]``, ``[[ring]]``, ``[[array]]``,
``[[follower]]``, ``[[edge_array]]``, ``[[pixel]]``, ``[[column]]`` and
``[[tile]]``, any number of each, one cell a table, with the keys of the
parameter tables above. Every cell, block or not, is named from its sizes as
its Cell name section gives, unless its table gives ``name``, so two cells of
different sizes never share a made name. The project's own pixel, column and
tile keep the names pixel, column and tile through ``name``
(designs/column.toml, designs/tile.toml).

Some tables name other cells of the same description, by their made names or
their given ones. A ring or an array names the cell it is built on by ``cell``
(or ``cells``), which may be given anywhere in the file and may itself be a
ring or an array. A column names a pixel table's cell by ``pixel``, and a tile
names a receptor array and an edge array by ``receptors`` and ``edge``. A key
that is not listed, a length off the 5 nm grid, a name that does not begin
with a letter or holds other than letters, digits and underscores, two cells
of one name, a ``cell`` or ``receptors`` or ``edge`` that names no cell of the
description, a ``pixel`` that names no cell of it or a cell that is not a
pixel, and tables that name each other in a loop are refused.

.. code-block:: toml

   [[nfet]]
   w = 4.8
   l = 12.0

   [[resistor]]
   w = 1.41
   l = 2.25
   segments = 2
   name = "ladder_half_pair"

   [[pair]]
   device = "nfet"
   w = 4.8
   l = 12.0

   [[ring]]
   kind = "n"
   cell = "pair_nfet_w4p8_l12_f1"

   [[pixel]]
   name = "pixel"
   sizing = "architecture, mirror narrowed to 7.0 um"
   pair = { w = 4.8, l = 12.0 }
   mirror = { w = 7.0, l = 12.0 }
   ladder = { w = 1.41, l = 2.25 }
   light_window = 0.3
   light_window_x = 5.7

   [[column]]
   pixel = "pixel"
   pixels = 32

The column of this example is named column_32_pixel.

The build draws every cell of the file and refuses the whole description on
the first point that breaks a bin or a rule, before anything is written.
Otherwise it writes gds/CELL.gds, spice/CELL.spice and lef/CELL.lef in the
output folder and prints ``wrote CELL`` for each cell::

   target/release/revealspot build designs/library.toml --out build

A GDS file holds its cell's child cells. A SPICE file holds exactly one
subcircuit, its cell's. Its first lines name every subcircuit of the project
that it instances, directly or through another, and the file that holds each
(``* uses pixel from pixel.spice``), and a deck includes those files beside
it, so that no deck defines a subcircuit twice. A subcircuit that the
description has no table for, such as the follower inside an edge array, is
written to a file of its own as well.

Generators
----------

The crate is built in layers, and a module imports only from its own layer or
those below it:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Layer
     - Contents
   * - tech
     - layers, their GDS numbers and LEF names, every design rule (name and
       value), the model names and bins
   * - geometry, drawing
     - rectangles on the 5 nm grid, the drawing of a cell with its labels and
       placed child cells, and its GDS
   * - contacts, ring
     - contact and via stacks, and the tap ring's geometry
   * - spacing
     - what a ring or a neighbouring copy keeps from a cell's layers
   * - abstract, netlist
     - ports and the LEF abstract, and the SPICE subcircuit
   * - cell
     - the generator trait and the checks of every built cell
   * - devices
     - nfet and pfet, pnp, receptor, res_high_po
   * - primitives
     - pair, mirror, ladder, guard ring, tiled array
   * - blocks
     - the floor plan that the follower and the pixel share, the follower,
       the edge array, the pixel, the column, the tile and the ring test
       structure

A generator is a description table (a struct read by serde, which refuses an
unknown key) and a type that implements ``Generator``. Its
``from_description`` reads and checks the table and draws nothing. Its
``name``, ``ports`` and ``netlist`` are made from the table alone, and
``drawing`` draws the cell. Each port declares its direction and use, and
where it applies the line it forms (the way its metal runs from edge to edge),
the copy of an array it belongs to, and whether it is the net of the cell's
outermost well. A ring decides its tie port, an array its lines and shared
nets, and a tile its lines, receptors and tails from these declarations, and
the drawing is checked against them.

The build reads every table of a description into one list and builds each
table once the cells it names are built, so a table that names another cell
may stand anywhere in the file. Each cell is drawn once. Its name, the grid of
every shape, pin shape and placement, and the match of its labels with its
ports are checked, and its LEF abstract is made, before the next table is
taken. Files are written only after every cell of the description has passed.
A new generator therefore needs its table struct, its ``Generator``
implementation, a field of ``Description`` and an entry of the build's table
list (src/lib.rs).

Pictures
--------

The pictures in this chapter are rendered from the GDS files of a build with
the kit's KLayout layer properties, one PNG a cell and 480 pixels on the long
side. A cell longer than six times its height is shown by its left end. Every
picture was drawn at commit 03eff00, from the project's root with PDK_ROOT
set, by these commands::

   target/release/revealspot build designs/library.toml --out build
   target/release/revealspot build designs/tile.toml --out build/tile
   $PYTHON_EXE doc/render.py build/gds doc/pictures \
       nfet_g5v0d10v5_w4p8_l12_f1 pfet_g5v0d10v5_w7p5_l12_f1 \
       nfet_g5v0d10v5_w5_l20_f4 pnp_05v5_w0p68_window1p7 \
       res_high_po_w1p41_l2p25_s2 pair_nfet_w4p8_l12_f1 \
       mirror_pfet_w7p5_l12_r1 ladder_w1p41_l2p25_s8 \
       ring_p_pair_nfet_w4p8_l12_f1 array_4x4_pnp_05v5_w0p68_window1p7 \
       follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
   $PYTHON_EXE doc/render.py build/tile/gds doc/pictures \
       edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25

Every size and area given in this chapter is taken from the LEF views of these
builds at the same commit.

Size grid
---------

designs/library.toml holds the size grid of the library, 67 cells. The device
tables are given at their least legal point, at every point that an area goal
names (the nfet among them at the size of the column's pair) and at one large
point. The pnp is given with no window, with a window of 1.7 µm and with the
column's flat window, and the receptor as the tile's x and y receptors. The
ladder is given at the column's segment with 2, 8 and 32 segments. The pairs
and mirrors are given at their least point, at the sizes of the goals (the
column's pair and a mirror of W 7.5 µm) and at one large point, with a mirror
of ratio three and the column's mirror of W 7 µm besides, and the split pair at
its least point and at the degenerated edge follower's size. The rings are p and n
rings around the column's pair and around a resistor. The arrays are one by
four and four by four of the pnp of window 1.7 µm, two by two of a pfet whose
rings are shared, and checkerboards of the tile's receptors of two by two, four
by four, eight by eight and 32 by 32. The blocks are given at the points of the
findings B1 to B5 and B9 of the design review (Design review findings, section
Blocks at other sizes): five followers, four pixels, four edge arrays and three
tiles. The degenerated edge follower of issue 19 (pair 48.8/1, mirror 28/3,
ladder 1.41/2.25, resistors 0.35 by 3 µm) is given alone and in edge arrays of
2 followers in 2 rows and 32 followers in 2 rows. Eight cells of the grid
are drawn with gates beyond the model bins, longer than 20.2 µm:
nfet_g5v0d10v5_w25_l100_f4, pfet_g5v0d10v5_w25_l100_f4, pair_nfet_w25_l100_f2,
mirror_pfet_w25_l100_r2,
follower_pair_w17p695_l86p73_mirror_w11p245_l11p09_ladder_w1p41_l2p25,
pixel_pair_w17p695_l86p73_mirror_w11p245_l11p09_ladder_w1p41_l2p25_window0p3_x5p7,
pixel_pair_w9p23_l69p33_mirror_w10p675_l35p785_ladder_w2p85_l28p9_window7p175
and pixel_pair_w9p23_l69p33_mirror_w10p675_l35p785_ladder_w1p41_l90p425_window9p035.
The project's own pixel, column and tile are given in designs/column.toml and
designs/tile.toml.

The table lists every cell in the order in which ``target/release/revealspot
build designs/library.toml`` writes them at commit 03eff00. A cell's width and
height are the SIZE of its LEF view. At that build the SIZE of every cell is
the bounding box of its GDS over all layers, so the area is the figure that
signoff reports as CELL.area_um2. The Magic gencell column is the output of the
area study at the same commit (see Area against Magic's generator), with the
ratio of our area to Magic's, and a goal is a row of
signoff/library.limits.toml. Each goal is the GDS bounding box of Magic's
gencell for the same device and size with its guard ring, and that of a pair
or a mirror of ratio one is twice the gencell's.

``signoff run signoff/library.toml`` at commit 03eff00, after the three
descriptions were built into build as ``make build`` does, ended SIGNOFF PASS.
Every one of the 62 cells passed DRC in Magic and KLayout, LVS, extraction and
the LEF check, and each of the 10 goals was met.

The five cells of source degeneration (the two split pairs, the degenerated
follower and its two edge arrays) and the plain follower's edge array of 32
lines in two rows were added later. Their rows come from the build at commit
79067c5, where ``signoff run signoff/library.toml`` ended SIGNOFF PASS on all
68 cells. The area study was not run at that commit, so the
split pairs have no gencell figure.

The rows of 17 cells (the six followers, the seven edge arrays, the three
tiles and the pixel of the flat window) come from the LEF views of commit
4ae2caf, where the pair stands 0.095 µm higher above the ladder's ring so that
its thick oxide keeps difftap.23 (0.18 µm) from the ring. In the other three
pixels of the grid the pnp's well already holds the pair higher.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width by height (µm)
     - Area (µm²)
     - Magic gencell (µm²)
     - Ratio
     - Goal (µm²)
   * - nfet_g5v0d10v5_w0p42_l0p5_f1
     - 2.48 by 2.095
     - 5.20
     - 8.40
     - 0.619
     -
   * - nfet_g5v0d10v5_w1_l0p5_f1
     - 2.48 by 2.675
     - 6.63
     - 10.02
     - 0.662
     - 10.02
   * - nfet_g5v0d10v5_w4p8_l12_f1
     - 13.98 by 6.475
     - 90.52
     - 105.60
     - 0.857
     - 105.60
   * - nfet_g5v0d10v5_w5_l20_f4
     - 82.82 by 6.675
     - 552.82
     - 631.18
     - 0.876
     - 631.18
   * - nfet_g5v0d10v5_w25_l100_f4
     - 402.82 by 26.675
     - 10745.22
     - 11123.18
     - 0.966
     -
   * - pfet_g5v0d10v5_w0p42_l0p5_f1
     - 2.57 by 2.285
     - 5.87
     - 10.44
     - 0.562
     -
   * - pfet_g5v0d10v5_w1_l0p5_f1
     - 2.57 by 2.865
     - 7.36
     - 12.23
     - 0.602
     - 12.23
   * - pfet_g5v0d10v5_w7p5_l12_f1
     - 14.07 by 9.365
     - 131.77
     - 152.65
     - 0.863
     - 152.65
   * - pfet_g5v0d10v5_w5_l20_f4
     - 82.91 by 6.865
     - 569.18
     - 665.10
     - 0.856
     - 665.10
   * - pfet_g5v0d10v5_w25_l100_f4
     - 402.91 by 26.865
     - 10824.18
     - 11284.50
     - 0.959
     -
   * - pnp_05v5_w0p68_window0
     - 2.69 by 2.13
     - 5.73
     - none
     -
     -
   * - pnp_05v5_w0p68_window1p7
     - 6.09 by 5.53
     - 33.68
     - none
     -
     -
   * - pnp_05v5_w0p68_window0p3_x5p7
     - 14.09 by 2.73
     - 38.47
     - none
     -
     -
   * - receptor_x_window1p675_x1p635
     - 6.14 by 5.66
     - 34.75
     - none
     -
     -
   * - receptor_y_window1p675_x1p635
     - 6.14 by 5.66
     - 34.75
     - none
     -
     -
   * - res_high_po_w0p35_l2_s1
     - 7.67 by 1.9
     - 14.57
     - 14.65
     - 0.995
     -
   * - res_high_po_w0p69_l10_s1
     - 15.67 by 2.24
     - 35.10
     - 35.19
     - 0.997
     - 35.19
   * - res_high_po_w1p41_l2p25_s1
     - 7.92 by 2.96
     - 23.44
     - 23.56
     - 0.995
     - 23.56
   * - res_high_po_w1p41_l2p25_s2
     - 12.17 by 2.96
     - 36.02
     - none
     -
     -
   * - res_high_po_w2p85_l5_s1
     - 10.67 by 4.4
     - 46.95
     - 47.12
     - 0.996
     -
   * - res_high_po_w5p73_l5_s1
     - 10.67 by 7.28
     - 77.68
     - 77.97
     - 0.996
     -
   * - pair_nfet_w0p42_l0p5_f1
     - 3.26 by 2.095
     - 6.83
     - 16.80
     - 0.407
     -
   * - pair_nfet_w4p8_l12_f1
     - 26.26 by 6.475
     - 170.03
     - 211.21
     - 0.805
     - 211.20
   * - pair_pfet_w0p42_l0p5_f1
     - 3.35 by 2.285
     - 7.65
     - 20.88
     - 0.367
     -
   * - pair_pfet_w7p5_l12_f1
     - 26.35 by 9.365
     - 246.77
     - 305.31
     - 0.808
     -
   * - pair_nfet_w25_l100_f2
     - 402.82 by 26.675
     - 10745.22
     - 11178.36
     - 0.961
     -
   * - pair_nfet_w0p42_l0p5_f1_split
     - 3.81 by 2.095
     - 7.98
     - not run
     -
     -
   * - pair_nfet_w48p8_l1_f1_split
     - 4.81 by 50.475
     - 242.78
     - not run
     -
     -
   * - mirror_pfet_w0p42_l0p5_r1
     - 3.35 by 2.285
     - 7.65
     - 20.88
     - 0.367
     -
   * - mirror_nfet_w0p42_l0p5_r1
     - 3.26 by 2.095
     - 6.83
     - 16.80
     - 0.407
     -
   * - mirror_pfet_w7p5_l12_r1
     - 26.35 by 9.365
     - 246.77
     - 305.31
     - 0.808
     - 305.30
   * - mirror_pfet_w7_l12_r1
     - 26.35 by 8.865
     - 233.59
     - 290.73
     - 0.803
     -
   * - mirror_pfet_w5_l20_r3
     - 82.91 by 6.865
     - 569.18
     - 719.85
     - 0.791
     -
   * - mirror_pfet_w25_l100_r2
     - 302.63 by 26.865
     - 8130.15
     - 8607.49
     - 0.945
     -
   * - ladder_w1p41_l2p25_s2
     - 12.17 by 2.96
     - 36.02
     - none
     -
     -
   * - ladder_w1p41_l2p25_s8
     - 37.67 by 2.96
     - 111.50
     - none
     -
     -
   * - ladder_w1p41_l2p25_s32
     - 139.67 by 2.96
     - 413.42
     - none
     -
     -
   * - follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l75
     - 157.69 by 53.1
     - 8373.34
     - none
     -
     -
   * - follower_pair_w17p695_l86p73_mirror_w11p245_l11p09_ladder_w1p41_l2p25
     - 176.635 by 35.74
     - 6312.93
     - none
     -
     -
   * - follower_pair_w18p3_l3_mirror_w28_l3_ladder_w0p35_l2p25
     - 12.19 by 52.04
     - 634.37
     - none
     -
     -
   * - follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l30
     - 67.69 by 53.1
     - 3594.34
     - none
     -
     -
   * - follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 12.19 by 53.1
     - 647.29
     - none
     -
     -
   * - follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25
     - 12.45 by 85.52
     - 1064.72
     - none
     -
     -
   * - edge_array_2_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w0p35_l2p25
     - 13.42 by 104.385
     - 1400.85
     - none
     -
     -
   * - edge_array_2_r1_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l30
     - 136.61 by 53.1
     - 7253.99
     - none
     -
     -
   * - edge_array_4_r4_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 13.42 by 213.315
     - 2862.69
     - none
     -
     -
   * - edge_array_8_r8_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 13.42 by 426.935
     - 5729.47
     - none
     -
     -
   * - edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 196.27 by 106.505
     - 20903.74
     - none
     -
     -
   * - edge_array_2_r2_follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25
     - 13.68 by 171.345
     - 2344.00
     - none
     -
     -
   * - edge_array_32_r2_follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25
     - 200.43 by 171.345
     - 34342.68
     - none
     -
     -
   * - pixel_pair_w17p695_l86p73_mirror_w11p245_l11p09_ladder_w1p41_l2p25_window0p3_x5p7
     - 175.765 by 35.74
     - 6281.84
     - none
     -
     -
   * - pixel_pair_w9p23_l69p33_mirror_w10p675_l35p785_ladder_w2p85_l28p9_window7p175
     - 140.965 by 40.325
     - 5684.41
     - none
     -
     -
   * - pixel_pair_w9p23_l69p33_mirror_w10p675_l35p785_ladder_w1p41_l90p425_window9p035
     - 209.32 by 44.045
     - 9219.50
     - none
     -
     -
   * - pixel_pair_w2_l1_mirror_w3_l2_ladder_w1p41_l2p25_window1p7
     - 18.3 by 14.47
     - 264.80
     - none
     -
     -
   * - ring_p_pair_nfet_w4p8_l12_f1
     - 27.14 by 7.355
     - 199.61
     - none
     -
     -
   * - ring_n_pair_nfet_w4p8_l12_f1
     - 28.43 by 8.645
     - 245.78
     - none
     -
     -
   * - ring_p_res_high_po_w1p41_l2p25_s1
     - 8.8 by 3.84
     - 33.79
     - none
     -
     -
   * - ring_n_res_high_po_w1p41_l2p25_s1
     - 9.61 by 4.65
     - 44.69
     - none
     -
     -
   * - array_1x4_pnp_05v5_w0p68_window1p7
     - 6.09 by 22.66
     - 138.00
     - none
     -
     -
   * - array_4x4_pnp_05v5_w0p68_window1p7
     - 24.9 by 22.66
     - 564.23
     - none
     -
     -
   * - array_2x2_pfet_g5v0d10v5_w1_l0p5_f1
     - 4.31 by 4.9
     - 21.12
     - none
     -
     -
   * - array_4x4_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635
     - 24.56 by 22.64
     - 556.04
     - none
     -
     -
   * - array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635
     - 196.48 by 181.12
     - 35586.46
     - none
     -
     -
   * - array_2x2_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635
     - 12.28 by 11.32
     - 139.01
     - none
     -
     -
   * - array_8x8_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635
     - 49.12 by 45.28
     - 2224.15
     - none
     -
     -
   * - tile_array_2x2_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635_edge_array_2_r1_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l30
     - 190.98 by 136.61
     - 26089.78
     - none
     -
     -
   * - tile_array_4x4_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635_edge_array_4_r4_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 239.375 by 237.225
     - 56785.73
     - none
     -
     -
   * - tile_array_8x8_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635_edge_array_8_r8_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
     - 477.825 by 473.615
     - 226305.09
     - none
     -
     -

Ladder tap error
----------------

The ladder of the column is signed off by one row of
signoff/library.limits.toml, on the extracted ladder_w1p41_l2p25_s32 with its
ends at 2.2 V and 3.8 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Limit
     - Statistic
     - Corner
   * - ladder_tap_error_mc
     - ladder_w1p41_l2p25_s32
     - at most 0.6 % of the span
     - mean + 3σ of 40 mismatch samples
     - tt

The testbench tb/ladder.sp holds T0 at 2.2 V and T32 at 3.8 V with ideal
sources and B at ground, solves the operating point and prints tap_error_pct,
the greatest difference of taps T1 to T31 from k/32 of the span, in percent of
the span. It holds no models and no cell, which signoff supplies, and it stops
with an error when the operating point lacks either end or any tap. The taps
carry no load, so only the ratios of the segments move them. A shift of sheet
resistance or temperature that every segment shares does not.

tests/ladder_fit_test.py (``make ladder-test``) runs the testbench with ngspice
on stand-in ladders of 32 ideal resistors. Equal segments give 0. With segment
12 made 1 % long, tap k lies at (k + 0.01)/32.01 of the span from tap 12 on, so
tap 12 is the furthest off, by 20 × 0.01/(32 × 32.01), which is 0.01952515 %
of the span, and the testbench must print that figure. Further cases move the
first or the last tap alone by 0.25 %, set the figure just over and just under
the row's 0.6 % and check that the row is judged each way, and leave a tap
open, short the ends or omit the cell, each of which must stop the testbench
with its message.

The hand calculation of the study *Ladder tap error under mismatch* gives each
segment a relative σ of 1.693 % (a head of 221.0 Ω at 5.31 % in series with a
body of 575.1 Ω at 1.157 %) and takes the greatest of the 31 taps over 200 000
ladders of independent segments. The same testbench on a schematic ladder of
32 kit devices gives the figures of seeds 1 to 40, the samples that signoff
draws for the row, and of seeds 41 to 240. signoff prints two values for the
row, mean − 3σ (−0.027 %) and mean + 3σ, and judges the second.

.. list-table::
   :header-rows: 1

   * - Ladder
     - Samples
     - Mean + 3σ (% of the span)
   * - hand, independent segments
     - 200 000 ladders
     - 0.4628
   * - schematic
     - seeds 1 to 40
     - 0.3996
   * - schematic
     - seeds 41 to 240
     - 0.4478
   * - extracted, ``signoff run signoff/library.toml`` at commit 03eff00
     - seeds 1 to 40
     - 0.506

The row holds with a margin of 0.094 % of the span.

The study *Corner crossings of the ladder testbench* runs the row away from tt,
on the extracted ladder with seeds 1 to 40. It takes every combination of
process (tt, ss, ff, sf and fs), supply (4.5 and 5.5 V), temperature (−40, 27
and 85 °C) and passives (res and cap both low or both high) that the five
corners of signoff/library.limits.toml leave out, which is 56 crossings. Every
one of them meets the row, with mean + 3σ from 0.498 % (85 °C, high passives)
to 0.518 % (−40 °C, low passives), so the least margin is 0.082 %. The run was
made in a clean export of commit 5d60481, from its root::

   make build
   python3 studies/ladder_crossings/ladder_crossings.py --write-config
   python3 studies/ladder_crossings/ladder_crossings.py

Area against Magic's generator
------------------------------

The area study compares every cell of the grid with the device generator that
the PDK ships with Magic. Both areas are the GDS bounding box over all layers
of the top cell, through its instances, as signoff reports it. Magic's figure
is that of ``magic::gencell`` for the same device and size with its guard ring
(``guard 1``). A pair is compared with two MOS gencells and a mirror of ratio
r with 1 + r of them, summed, because a layout drawn with the gencell alone
would place that many. The study runs outside CI, with ``PDK_ROOT`` set and
Magic on the path::

   $PYTHON_EXE studies/area_versus_magic/area_study.py

Its output at commit 03eff00, with Magic 8.3.629, gives the Magic gencell and
ratio columns of the size grid table. Every one of the 26 cells with a
counterpart is smaller than Magic's, at 0.367 to 0.997 of its area. The pairs
and mirrors of the least size save most, and the resistors save under 1 %. The
other 36 cells of the grid have no Magic counterpart: the three pnp cells, the
two receptors, the resistor of two segments, the three ladders, the four
rings, the seven arrays and the 16 blocks. The study prints them with their
own area and leaves them out of the count. It has not been run on the five
cells of source degeneration.
