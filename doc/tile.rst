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
with Y0, YN and OUTY. Every corner of the tile's specification sets the
stand-in current at 2 nA a receptor, the column's light level (Design review
of the tile, T1 and T4). The tile is written from designs/tile.toml and signed
off whole by ``signoff run signoff/tile.toml``.

Receptors
---------

The two receptor cells are drawn by the receptor generator (Library cells) as
the column's pnp with its own collector ring, cut to an outline that reaches
half of nwell.2a (0.635 µm) beyond the well, so that abutted copies keep the
1.27 µm between base wells of different nets. Both lines cross every receptor
over its ring and clear of the well: X on metal 2 over the ring's left side and
Y on metal 3 over its bottom side, from one edge of the outline to the other.
The emitter drops to the Y line's height on a metal 2 strip, which in the x
receptor runs on to X and in the y receptor lands on Y through a via 2. The
strip is the same in both cells, so both expose the same area.

The well was chosen for the least area per receptor with at least 20.5 µm²
exposed, which is light_area (20 µm²) with a margin of 0.5 µm²: window 1.675 µm
and window_x 1.635 µm, a well of 4.87 by 4.39 µm.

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
   * - 4 by 4 checkerboard
     - 24.56 by 22.64
     - 556.0
   * - 32 by 32 checkerboard
     - 196.48 by 181.12
     - 35586

The checkerboard is drawn by the array generator with a pattern: the first cell
where i + j is even and the second elsewhere, at the pitch of the outline
(6.14 by 5.66 µm). A port whose metal runs from edge to edge of the cell is a
line, so the array names it once for each column (X0 to X31) or row (Y0 to
Y31). The bases become PH_i_j and the collector rings one substrate port C.
The cells and both arrays are signed off in ``signoff run
signoff/library.toml``, where the 32 by 32 array passes DRC, LVS (1024 devices
and 1089 ports), extraction and the LEF check. A line is labelled once over its
whole run and the collector ring once, so the array's LEF holds one pin shape
for each line and one for C rather than one for each receptor. ``make
window-check`` holds every well of the 32 by 32 array to 20 µm² exposed; the
least is 20.50 µm².

Floor plan
----------

The edge arrays are folded to the receptor pitch (Design review of the tile,
T2). An edge follower is the pixel's assembly without the pnp (the follower
generator shares the pixel's placement and routing), with its tail brought
down on metal 2 to a pin at its bottom edge. At pair W 19.2 L 3.0 µm and
mirror W 28 L 3.0 µm, the start of the edge followers' sizing, it is 12.19 by
53.905 µm, its width set by the ladder cell and its ring. The edge-array
generator places the 32 followers in rows, follower i in column i / rows, and
chains the ladder up the even columns and down the odd ones so that the taps
stay in order and the tail pins come out in line order along the bottom edge.
All three folds below passed DRC, LVS, extraction and the LEF check in a
scratch run of ``signoff run --only drc,lvs,lef,pex``, and the ring check.

.. list-table::
   :header-rows: 1

   * - Fold
     - Size (µm)
     - Area (µm²)
   * - 2 rows
     - 196.27 by 108.115
     - 21220
   * - 3 rows
     - 135.32 by 162.325
     - 21966
   * - 4 rows
     - 98.75 by 216.535
     - 21383

The 2-row fold is as long as the receptor array is wide (196.48 µm), and each
column of two followers serves two lines, 12.19 µm against two receptor
pitches of 6.14 µm. The tile places the x edge array below the receptor array
and the y edge array, turned by a quarter, to its left, each with a fan of
about 10 µm from the lines to the tail pins.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Parts
     - µm
   * - width
     - y edge array 108.115, fan 10, receptors 196.48
     - 314.6
   * - height
     - x edge array 108.115, fan 10, receptors 181.12
     - 299.2

The tile is then about 314.6 by 299.2 µm, 94130 µm² or 91.9 µm² a receptor,
inside the goal tile_area_per_receptor of 150 µm². The y edge array (196.27 µm)
is 15 µm longer than the receptor array is high and reaches into the free
corner below it, which the x edge array leaves empty. The followers' final
sizes change the edge arrays' height with the pair's and mirror's widths. The
laid-out tile (Layout below) came out smaller than this plan, because the
fans need far less than 10 µm.

Edge followers
--------------

The edge followers were sized on a schematic tile (kit devices only, written
by studies/tile_sizing/tile_netlist.py) with tb/track2d.sp at the five corners
and under 40 mismatch samples, in the Sizing of the tile's edge followers
study, which holds every run and its command. Each line sums 16 receptors at
2 nA, so a follower's tail is about 16 times a pixel's. The pair's W/L moves
the whole spread of the mean-mode slope over the corners, and its length and
the mirror move it little. The chosen point centres the spread.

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

At tt with the spot centred, the background lines carry 455 nA and the spot's
lines 3014 nA, 6.6 times as much, against 6.33 with an even pnp gain (7.1 at
ss_cold, 6.3 at ss_hot). At ss_hot the spot's lines reach 5.3 µA.

Schematic figures
-----------------

From ``signoff sim signoff/tile_schematic.toml track2d --schematic --samples 40
-j 2`` on the schematic tile at the chosen sizes (commit 30f5266 of the study),
which judged the rows of the tile's specification. The y figures equal the x
figures within 1e-6 at every corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_slope
     - mean_offset_px
     - mean_deviation_pct
     - median_slope
     - median_deviation_pct
   * - tt
     - 0.5023
     - 1.082
     - 0.098
     - 0.8200
     - 0.270
   * - ss_cold
     - 0.5511
     - 0.372
     - 0.053
     - 0.8426
     - 0.159
   * - ss_hot
     - 0.4492
     - 1.614
     - 0.156
     - 0.7920
     - 0.372
   * - ff_cold
     - 0.5510
     - 0.510
     - 0.052
     - 0.8378
     - 0.171
   * - ff_hot
     - 0.4718
     - 0.741
     - 0.107
     - 0.7985
     - 0.299

Under 40 mismatch samples at tt, x_mean_deviation_pct is 1.245 % and
y_mean_deviation_pct 1.442 % at mean + 3σ (1.194 % and 1.234 % for seeds 41
to 80), which meet x_mean_deviation_mc and y_mean_deviation_mc (2 %).
sweep_spread_pct is 0.434 % at mean + 3σ, which misses the stretch row
tile_sweep_spread_mc (0.3 %); the spread comes from the receptors under the
spot, which differ between the five sweeps, so the followers' sizing does not
move it.

The schematic tile misses x_mean_slope and y_mean_slope (0.45 to 0.55) at three
corners: 0.5511 at ss_cold, 0.5510 at ff_cold and 0.4492 at ss_hot. With the
spread centred it is 0.102 wide against a window of 0.10, because the spot's
receptors carry 29 times the background current and the pnp's gain, which
rises with current, weighs the spot up most at cold. No pair sizing of the
study puts every corner inside the window (the widths it found run from 0.093
to 0.108). These rows stand open under tile:* in signoff/pending until the
tile is laid out and signed off.

Layout
------

designs/tile.toml describes the two receptor cells, their 32 by 32
checkerboard, the edge array at the chosen sizes (2 rows of 16 followers) and
the tile, whose table names the receptor array and the edge array by their
cell names. The tile generator places one copy of the edge array for each axis
and writes tile.gds, tile.spice and tile.lef. tile.spice holds the tile's
subcircuit alone and names the files of the receptor cells, the receptor
array, the follower and the edge array on its first lines, which a deck
includes beside it. The netlist is built from the description: the receptor array's lines X(i) and Y(j) become the nets line_xi
and line_yj, which are TAILi of the x and y edge array's instances, and the
collector ring is VSS.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - X0, XN
     - metal 1, the x edge array's ladder ends at its left and right edges
   * - Y0, YN
     - metal 1, the y edge array's ladder ends at its bottom and top
   * - OUTX, OUTY
     - metal 2, the output strap of each edge array
   * - PH_i_j
     - metal 1, the base contact of receptor i, j
   * - VDD, VSS
     - metal 2, the supply straps of the x edge array

The x edge array lies below the receptor array, mirrored about the x axis so
that its tail pins face up, and the y edge array lies to the left of it,
turned a quarter counter-clockwise so that its tail pins face right. Each edge
array is centred on the lines it serves. A fan on metal 2 joins each tail pin
to its line: the wire runs up from the pin, across at a level of its own and up
to the line. Wires that head the same way and overlap take levels in order, so
none cross, and the generator checks the spacing of every pair of wires before
the drawing is written. The y fan steps up to metal 3 through a via 2 just
short of the receptors, where the Y lines run. The x fan takes one level and
the y fan three, whose tails lie up to 8.7 µm from their lines, so the x fan's
height is the n well spacing (nwell.2a, 1.27 µm) that the generator keeps
between blocks. The y edge array reaches 10.8 µm below the receptor array,
beside the x edge array's left end, so the y fan is widened to 4.605 µm to keep
that spacing between the two edge arrays. Their VDD and
VSS straps meet in that corner and are joined on metal 2.

.. image:: pictures/tile.png

.. image:: pictures/tile_corner.png

The second picture is the corner from (96, 90) to (126, 120) µm: the right
edge of the y edge array with its fan to Y0 to Y2, the top of the x edge array
with its fan to X0 to X2, and the receptors at the top right.
Both were drawn by ``$PYTHON_EXE doc/render.py build/gds doc/pictures tile
tile:96,90,126,120:tile_corner``.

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
tile_area_per_receptor of 150 µm², and 18 % of the column's pixel (487.61 µm²).
The receptors fill 39.5 % of it and the edge arrays 46.3 %. Most of the rest
is the free corner below the y edge array, 106.3 by 96.8 µm (10292 µm²).

The fault receptor_axis_swapped draws receptor 5, 9, an x receptor, as a y
receptor in the drawing half alone, so its emitter joins Y9 in place of X5.
LVS refuses it on two nets, one with 17 emitters and one with 15.

Description tables
------------------

designs/tile.toml gives the tile by the tables below, each of which the
Library cells chapter describes with its parameters, ports, refusals and cell
name.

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
follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25.spice. Without its
``name`` the tile would be named ``tile_RECEPTORS_EDGE`` from the receptor
array's and the edge array's names.

Figures
-------

From ``signoff run signoff/tile.toml`` on the extracted tile in the CI run at
commit c1787ca, which passed drc, lvs, pex and lef and caught
receptor_axis_swapped. The y figures equal the x figures to 1e-6 or better at
every corner. Without mismatch the extracted tile gives the schematic tile's
figures to the fourth digit, because the bench is DC and the extraction adds
capacitance alone.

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

The line current runs from a background line to one of the spot's lines at the
centred spot. Under 40 mismatch samples at tt (seeds 1 to 40),
x_mean_deviation_pct is 1.188 % and y_mean_deviation_pct 1.159 % at mean + 3σ,
which meet x_mean_deviation_mc and y_mean_deviation_mc (2 %), and
sweep_spread_pct is 0.408 %, which misses the stretch row tile_sweep_spread_mc
(0.3 %). The same seeds gave 1.245 %, 1.442 % and 0.434 % on the schematic
tile.

x_mean_slope and y_mean_slope miss their window (0.45 to 0.55) at ss_cold
(0.5511), ff_cold (0.5510) and ss_hot (0.4492), as on the schematic tile. Over
the corners the slope spreads 0.102, against a window 0.10 wide. The Sizing of
the tile's edge followers study ran eight pair sizings, and the three whose
spread is narrower than 0.10 (19.8/3, 24/3 and 9.6/1.5) all sit above 0.55 at
ss_cold. Both rows stand in signoff/pending with these figures. The spread is
read as coming from the pnp's gain, which weighs the spot's receptors up most at the cold
corners, and from the line currents, which the gain raises threefold from
ss_cold to ss_hot, so that the pairs of the spot's lines run nearer moderate
inversion at hot and are weighed down there. A wider pair narrows the spread
but raises it as a whole (24/3 gave 0.0931 wide, centred at 0.5125), so a fix
needs a second means of lowering the slope evenly at every corner, which the
followers' sizes do not give.
