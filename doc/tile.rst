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
307.4 by 293.08 µm. Every light window is obstructed on li1 and metal 1 to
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
the swept range is rated. The mean-mode slope misses its window at three
corners inside this range (see Figures).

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

An edge follower is the pixel's assembly without the pnp (the follower
generator shares the pixel's placement and routing), with its tail brought
down on metal 2 to a pin at its bottom edge. designs/tile.toml gives the sizes
below, from the Sizing of the tile's edge followers study
(studies/tile_sizing), which ran every point on a schematic tile of kit
devices with tb/track2d.sp and holds each command. Each line sums 16
receptors at 2 nA, so a follower's tail is about 16 times a pixel's, and the
pair has about 16 times the column pair's W/L at a similar gate area. The
pair's W/L moves the whole spread of the mean-mode slope over the corners, and
its length and the mirror move it little. The chosen point centres the spread.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - pair (M1, M2)
     - W 18.3 µm, L 3 µm (W/L 6.1, 54.9 µm² of gate)
   * - mirror (M3, M4)
     - W 28 µm, L 3 µm (84 µm² of gate)
   * - ladder halves
     - w 1.41 µm, l 2.25 µm, as the column's

Floor plan
----------

The edge arrays are folded to the receptor pitch. The follower at these sizes
is 12.19 by 53.005 µm, its width set by the ladder cell and its ring. The
edge-array generator places the 32 followers in two rows, follower i in column
i / 2, and chains the ladder up the even columns and down the odd ones, so
that the taps stay in order and the tail pins come out in line order along the
bottom edge. The edge array is then 196.27 by 106.315 µm, as long as the
receptor array is wide (196.48 µm), and each column of two followers serves
two lines, 12.19 µm against two receptor pitches of 6.14 µm.

The x edge array lies below the receptor array, mirrored about the x axis so
that its tail pins face up, and the y edge array lies to its left, turned a
quarter counter-clockwise so that its tail pins face right. Each edge array
is centred on the lines it serves. A fan on metal 2 joins each tail pin to its
line: the wire runs up from the pin, across at a level of its own and up to
the line. Wires that head the same way and overlap take levels in order, so
none cross, and the generator checks the spacing of every pair of wires, and
of every wire to wide metal beside it, before the drawing is written. The y
fan steps up to metal 3 through a via 2 just short of the receptors, where the
Y lines run. The x fan takes one level and the y fan three, whose tails lie up
to 8.7 µm from their lines, so the x fan's height is the nwell spacing
(nwell.2a, 1.27 µm) that the generator keeps between blocks. The y edge array
reaches 10.8 µm below the receptor array, beside the x edge array's left end,
so the y fan is widened to 4.605 µm to keep that spacing between the two edge
arrays. Their VDD and VSS straps meet in that corner and are joined on
metal 2. Library cells, section Tile, gives the corner join and the tile's
refusals.

.. image:: pictures/tile.png

.. image:: pictures/tile_corner.png

The second picture is the corner from (96, 90) to (126, 120) µm: the right
edge of the y edge array with its fan to Y0 to Y2, the top of the x edge array
with its fan to X0 to X2, and the receptors at the top right. Both were drawn
from the build of commit 6684e66 by ``$PYTHON_EXE doc/render.py build/gds
doc/pictures tile tile:96,90,126,120:tile_corner``, and the same command on
the build of commit 03eff00 writes identical files.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (µm)
     - Area (µm²)
   * - receptor array
     - 196.48 by 181.12
     - 35586
   * - edge array, each
     - 196.27 by 106.315
     - 20866
   * - x fan, y fan
     - 1.27 high, 4.605 wide
     -
   * - tile
     - 307.4 by 293.08
     - 90093

The tile's bounding box is 90093 µm², 87.98 µm² a receptor against the goal
tile_area_per_receptor of 150 µm², and 18 % of the column's pixel
(487.61 µm²). The receptors fill 39.5 % of it and the edge arrays 46.3 %. Most
of the rest is the corner below the y edge array and left of the x edge array,
107.6 by 96.8 µm, which holds only the supply join. The sizes are those of the
LEF views and of the tile's GDS built at commit 03eff00.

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
     - edge_array_32_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25
   * - ``[[tile]]``
     - tile, by its ``name``

The follower has no table of its own. The edge array draws it as a child cell,
and the build writes its subcircuit to
follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25.spice. The tile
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

The figures below are those of ``signoff run signoff/tile.toml -j 2 -v`` at
commit 03eff00 on the extracted tile, run on two cores from a ``make build``
of that commit. The run passed drc, lvs, pex, lef and the
committed LEF view's rebuilt check. The y figures equal the
x figures to 1e-6 or better at every corner. The bench is DC and the
extraction adds capacitance alone, so the extracted tile gives the schematic
tile's figures of the Sizing of the tile's edge followers study to the fourth
digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_slope
     - mean_offset_px
     - mean_deviation_pct
     - median_slope
     - median_deviation_pct
     - line current (nA)
   * - tt
     - 0.5023
     - 1.082
     - 0.098
     - 0.8200
     - 0.270
     - 455 to 3014
   * - ss_cold
     - 0.5511
     - 0.372
     - 0.053
     - 0.8426
     - 0.159
     - 287 to 2047
   * - ss_hot
     - 0.4492
     - 1.614
     - 0.156
     - 0.7920
     - 0.372
     - 848 to 5326
   * - ff_cold
     - 0.5510
     - 0.510
     - 0.052
     - 0.8378
     - 0.171
     - 218 to 1513
   * - ff_hot
     - 0.4718
     - 0.741
     - 0.107
     - 0.7985
     - 0.299
     - 612 to 3848

The line current runs from a background line to one of the spot's lines at
the centred spot. A spot line carries 6.6 times a background line at tt
(7.1 at ss_cold, 6.3 at ss_hot), against 6.33 with an even pnp gain.

Under 40 mismatch samples at tt, x_mean_deviation_pct is 1.188 % and
y_mean_deviation_pct 1.159 % at mean + 3σ, which meet x_mean_deviation_mc and
y_mean_deviation_mc (2 %). sweep_spread_pct is 0.408 % at mean + 3σ, which
misses the stretch row tile_sweep_spread_mc (0.3 %). The five sweeps share
their followers and differ only in the receptors under the spot, so the
followers' sizing does not move the spread. The run met
tile_area_per_receptor at 87.98 µm² and caught receptor_axis_swapped in LVS,
and it ended SIGNOFF OPEN with every failing row in signoff/pending.

Slope over the corners
----------------------

x_mean_slope and y_mean_slope miss their window (0.45 to 0.55) at ss_cold
(0.5511), ff_cold (0.5510) and ss_hot (0.4492). The slope spreads 0.102 over
the corners, against a window 0.10 wide. A study on the schematic tile,
quoted in the architecture's section Tile, splits the spread in three parts.
Its runs are not part of this repository.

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

The receptors alone keep inside the window, so the spread comes mostly from
the followers. The pair's W/L moves the whole band, and a wider pair removes
the second part but leaves the first and the third. In the sizing study the
three pair sizings whose spread is narrower than 0.10 (19.8/3, 24/3 and
9.6/1.5) all sit above 0.55 at ss_cold, so the plain five-transistor follower
cannot be sized into the window, and the rows wait for a follower circuit
that keeps it.

Open rows
---------

The tile is laid out and signed off with the rows below open. Each stands in
signoff/pending with its reason, so the run ends SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - x_mean_slope, y_mean_slope
     - missed at ss_cold, ff_cold and ss_hot (Slope over the corners)
   * - x_curve_error_mc, x_map_error_mc, x_least_step_mc
     - not measured, because the calibration and its post script are not
       built
   * - receptor_base_margin
     - not measured, because the bench does not yet print least_base_v
   * - project:tile:calibration_maps
     - the tile's calibration maps are not built

The stretch rows x_curve_error_mc_stretch and x_map_error_mc_stretch are
unmeasured for the same reason and gate nothing.
