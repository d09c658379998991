Tile
====

The tile is the two-dimensional tracking array of the paper's section 3.4,
with receptors that alternate between the axes: 32 by 32 receptors in a
checkerboard and two edge arrays of 32 followers. A receptor is a pnp alone.
Receptor i, j (column i, row j) with i + j even is an x receptor, whose emitter
joins the vertical line X(i) on metal 2, and the others are y receptors, whose
emitters join the horizontal line Y(j) on metal 3. Each line sums the emitter
currents of 16 receptors and is the tail of one follower of its edge array.
The edge arrays are the column's followers without their pnps, so the x edge
array is a column whose follower i takes its tail current from X(i), with its
own ladder from X0 to XN and its output OUTX, and the y edge array likewise
with Y0, YN and OUTY. The tile is written from designs/tile.toml and signed
off whole by ``signoff run signoff/tile.toml``.

Pins
----

The pins below are those of the tile's LEF view (lef/tile.lef), a block of
374.435 by 360.265 µm. Every light window is obstructed on li1 and metal 1 to
metal 5.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
     - Description
   * - X0, XN
     - input
     - signal
     - metal 1
     - ends of the x ladder, at the x edge array's left and right edges
   * - Y0, YN
     - input
     - signal
     - metal 1
     - ends of the y ladder, at the y edge array's bottom and top
   * - OUTX
     - output
     - signal
     - metal 2
     - centre of intensity along x, on the x edge array's output strap
   * - OUTY
     - output
     - signal
     - metal 2
     - centre of intensity along y, on the y edge array's output strap
   * - PH_0_0 to PH_31_31
     - input
     - signal
     - metal 1
     - base of receptor i, j, the photocurrent stand-in, unconnected on
       silicon and inside its window, so a router cannot reach it
   * - VDD
     - inout
     - power
     - metal 2
     - 5 V, on the x edge array's supply strap
   * - VSS
     - inout
     - ground
     - metal 2
     - substrate and collectors, on the x edge array's ground strap

The subcircuit's ports are in the order X0 XN Y0 YN OUTX OUTY, the PH_i_j by
column and within a column by row, then VDD VSS.

Rated range
-----------

The tile's figures hold over the conditions below, which are those of the
tile's specification (the architecture's section Tile) and of its five corners
in signoff/tile.limits.toml.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - process
     - tt, ss and ff
   * - supply
     - 4.5 V to 5.5 V
   * - temperature
     - −40 °C to 85 °C
   * - light
     - a background of 2 nA a receptor at PH_i_j, which the least exposed
       well (20.50 µm²) collects at 244 W/m² and 0.4 A/W
   * - stimulus
     - a spot six receptors square whose total on each axis equals the
       background's
   * - ladder
     - 100 mV (mean mode) or 1.6 V (median mode) about 3.0 V
   * - position
     - spot centre from −11.2 to 11.2 receptors about the array's centre
       along the swept axis (the central 70 %), centred on the other axis, and
       at tt also at −10, −5.5, 5.5 and 10 receptors on the other axis

The corners are tt (5.0 V, 27 °C), ss_cold (4.5 V, −40 °C), ss_hot (5.5 V,
85 °C), ff_cold (4.5 V, −40 °C) and ff_hot (4.5 V, 85 °C), the last four with
the passives at their matching ends. A spot partly off the array folds the
output back into the range (the paper's section 4.1), so no position outside
the swept range is rated.

Receptors
---------

The two receptor cells are drawn by the receptor generator (Library cells) as
the column's pnp with its own collector ring, cut to an outline that reaches
half of nwell.2a (0.635 µm) beyond the well, so that abutted copies keep the
1.27 µm between base wells of different nets. Both lines cross every receptor
over its ring and clear of the well: X on metal 2 over the ring's left side
and Y on metal 3 over its bottom side, from one edge of the outline to the
other. The emitter drops to the Y line's height on a metal 2 strip, which in
the x receptor runs on to X and in the y receptor lands on Y through a via 2.
The strip is the same in both cells, so both expose the same area.

The well is the least area per receptor with at least 20.5 µm² exposed, which
is light_area (20 µm²) with a margin of 0.5 µm²: window 1.675 µm and window_x
1.635 µm, a well of 4.87 by 4.39 µm. The sizes below are those of the LEF
views built at commit 03eff00.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - receptor_x_window1p675_x1p635
     - 6.14 by 5.66
     - 34.75
   * - receptor_y_window1p675_x1p635
     - 6.14 by 5.66
     - 34.75
   * - 32 by 32 checkerboard
     - 196.48 by 181.12
     - 35586

The checkerboard is drawn by the array generator with a pattern: the first
cell where i + j is even and the second elsewhere, at the pitch of the outline
(6.14 by 5.66 µm). A port whose metal runs from edge to edge of the cell is a
line, so the array names it once for each column (X0 to X31) or row (Y0 to
Y31). The bases become PH_i_j and the collector rings one substrate port C. A
line is labelled once over its whole run and the collector ring once, so the
array's LEF holds one pin shape for each line and one for C. ``make
window-check`` holds every well of the 32 by 32 array and of the tile to
20 µm² exposed, and the least is 20.50 µm².

Edge followers
--------------

An edge follower is the pixel's five-transistor follower without the pnp, with
its tail brought down on metal 2 to a pin at its bottom edge, and with source
degeneration: each pair device's source reaches the tail through a res_high_po
resistor of its own (xr1 from s1, xr2 from s2). The pair is a split pair, each
device in its own diffusion with its source on a port of its own. Each line
sums 16 receptors at 2 nA, so a follower's tail is about 16 times a pixel's.
The pair's W/L (48.8) keeps the spot's lines, up to 5.3 µA at ss_hot, in weak
inversion, and the resistors weigh a line down by 1/(1 + I·R/(2n·UT)), which
lowers the slope most at the hot corners, where the spot's lines carry the
most current, and brings the band of corners inside the window. designs/tile.toml
gives the sizes below, from the Sizing of the tile's edge followers study
(studies/tile_sizing, its section Source degeneration and its attempts).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - pair (M1, M2)
     - W 48.8 µm, L 1 µm (48.8 µm² of gate)
   * - source resistors (R1, R2)
     - res_high_po, w 0.35 µm, l 2.25 µm
   * - mirror (M3, M4)
     - W 28 µm, L 3 µm (84 µm² of gate)
   * - ladder halves
     - w 1.41 µm, l 2.25 µm, as the column's

Floor plan
----------

The edge arrays are folded to the receptor pitch. The follower is 12.45 by
85.52 µm: the pair stands 50.475 µm high, and the source resistors lie in the
band above the ladder, as long as its halves, so that the band is no wider
than the plain follower's. The edge-array generator places the 32 followers in
two rows, follower i in column i / 2, and chains the ladder up the even
columns and down the odd ones, so that the taps stay in order and the tail
pins come out in line order along the bottom edge. The edge array is 200.43 by
171.345 µm, 3.95 µm wider than the receptor array (196.48 µm).

The x edge array lies below the receptor array, mirrored about the x axis so
that its tail pins face up, and the y edge array lies to its left, turned a
quarter counter-clockwise so that its tail pins face right. Each edge array
is centred on the lines it serves. A fan on metal 2 joins each tail pin to its
line: the wire runs up from the pin, across at a level of its own and up to
the line. Wires that head the same way and overlap take levels in order, so
none cross, and the generator checks the spacing of every pair of wires, and
of every wire to wide metal beside it, before the drawing is written. The y
fan steps up to metal 3 through a via 2 just short of the receptors, where the
Y lines run. The VDD and VSS straps of the two edge arrays meet in the corner
and are joined on metal 2. Library cells, section Tile, gives the corner join
and the tile's refusals.

.. image:: pictures/tile.png

.. image:: pictures/tile_corner.png

The second picture is the corner from (160, 160) to (190, 190) µm. Both were
drawn from the build of commit 79067c5 by ``$PYTHON_EXE doc/render.py
build/gds doc/pictures tile tile:160,160,190,190:tile_corner``.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (µm)
     - Area (µm²)
   * - receptor array
     - 196.48 by 181.12
     - 35586
   * - edge array, each
     - 200.43 by 171.345
     - 34343
   * - tile
     - 374.435 by 360.265
     - 134896

The tile's bounding box is 134896 µm², 131.7 µm² a receptor against the goal
tile_area_per_receptor of 150 µm². The receptors fill 26.4 % of it and the
edge arrays 50.9 %. The sizes are those of the LEF views built at commit
4ae2caf.

Netlist
-------

designs/tile.toml describes the two receptor cells, their 32 by 32
checkerboard, the edge array (2 rows of 16 followers) and the tile, whose
table names the receptor array and the edge array by their cell names.

.. list-table::
   :header-rows: 1

   * - Table
     - Cell
   * - ``[[receptor]]``, axis x
     - receptor_x_window1p675_x1p635
   * - ``[[receptor]]``, axis y
     - receptor_y_window1p675_x1p635
   * - ``[[array]]``, a checkerboard of the two
     - array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635
   * - ``[[edge_array]]``
     - edge_array_32_r2_follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25
   * - ``[[tile]]``
     - tile, by its ``name``

The follower has no table of its own. The edge array draws it as a child cell,
and the build writes its subcircuit to
follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25.spice.
The tile
generator places one copy of the edge array for each axis and writes
tile.gds, tile.spice and tile.lef. tile.spice holds the tile's subcircuit
alone and names the files of the cells it uses on its first lines, which a
deck includes beside it. The netlist is built from the description: the
receptor array's lines X(i) and Y(j) become the nets line_xi and line_yj,
which are TAILi of the x and y edge array's instances, and the collector ring
is VSS. Without its ``name`` the tile would be named ``tile_RECEPTORS_EDGE``
from the receptor array's and the edge array's names.

The fault receptor_axis_swapped draws receptor 5, 9, an x receptor, as a y
receptor in the drawing half alone, so its emitter joins Y9 in place of X5.
LVS refuses it on two nets, one with 17 emitters and one with 15.

Figures
-------

The figures below are those of ``signoff run signoff/tile.toml -v`` in CI at
commit 4ae2caf on the extracted tile. The
run passed drc, lvs, pex, lef, the committed LEF view's rebuilt check and the
fault, and every row of the specification but the three of the calibration,
which stand in signoff/pending. The y figures equal the x figures to 1e-6 or
better at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_slope
     - mean_offset_px
     - mean_deviation_pct
     - median_slope
     - median_deviation_pct
     - line current (nA)
     - least_base_v (V)
   * - tt
     - 0.5034
     - 1.763
     - 0.072
     - 0.8170
     - 0.276
     - 455 to 3016
     - 0.6457
   * - ss_cold
     - 0.5390
     - 0.590
     - 0.050
     - 0.8396
     - 0.167
     - 287 to 2048
     - 0.4357
   * - ss_hot
     - 0.4755
     - 2.527
     - 0.098
     - 0.7944
     - 0.372
     - 849 to 5331
     - 0.7547
   * - ff_cold
     - 0.5343
     - 0.834
     - 0.053
     - 0.8344
     - 0.182
     - 219 to 1514
     - 0.5118
   * - ff_hot
     - 0.4853
     - 1.223
     - 0.063
     - 0.7973
     - 0.301
     - 612 to 3851
     - 0.8318

The line current runs from a background line to one of the spot's lines at
the centred spot. least_base_v is the least base voltage of any receptor over
every sweep of the run, which the row receptor_base_margin holds at 0 V or
more. It is least at ss_cold.

Under 40 mismatch samples at tt, x_mean_deviation_pct is 1.331 % and
y_mean_deviation_pct 1.393 % at mean + 3σ, which meet x_mean_deviation_mc and
y_mean_deviation_mc (2 %). sweep_spread_pct is 0.513 % at mean + 3σ, which
misses the stretch row tile_sweep_spread_mc (0.3 %); the five sweeps share
their followers and differ only in the receptors under the spot. The spec step
of the run took 841 s on this machine with other runs beside it. The run met
tile_area_per_receptor at 131.7 µm² and caught receptor_axis_swapped in LVS.

Slope over the corners
----------------------

x_mean_slope and y_mean_slope run from 0.4755 (ss_hot) to 0.5390 (ss_cold),
inside 0.45 to 0.55 with 0.0255 and 0.0110 to spare. With the plain
five-transistor follower the slope spreads 0.102 over the corners (0.4492 to
0.5511 at pair 18.3/3), against a window 0.10 wide. A study on the schematic
tile, quoted in the architecture's section Tile, splits that spread in three
parts.

.. list-table::
   :header-rows: 1

   * - Cause
     - Share of the spread
     - Where it is worst
   * - the pnp's gain, which rises with current and weighs the spot's
       receptors up (0.4975 to 0.5348 with every follower weighing exactly
       its line current)
     - 0.037
     - the cold corners
   * - the pair near moderate inversion, which weighs the spot's lines down
     - 0.047
     - ss_hot, where the spot's lines carry 5.3 µA
   * - the tanh compression of the background followers, which weighs the
       spot up
     - 0.018
     - the cold corners

The pair of W/L 48.8 removes the second part, which leaves 0.511 to 0.566
(attempts/undegenerated_48p8_1.txt of the sizing study). The source resistors
then weigh the spot's lines down by 0.036 at ss_hot and 0.027 at ss_cold
(attempts/degenerated_48p8_1_r2p25.txt), which moves the band inside the
window.

Open rows
---------

The rows below stand in signoff/pending with their reasons, so the run ends
SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - x_curve_error_mc, x_map_error_mc, x_least_step_mc
     - not measured, because the calibration and its post script are not
       built
   * - project:tile:calibration_maps
     - the tile's calibration maps are not built

The stretch rows x_curve_error_mc_stretch and x_map_error_mc_stretch are
unmeasured for the same reason and gate nothing, and tile_sweep_spread_mc is
missed as given above.
