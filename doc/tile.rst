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
of the tile, T1 and T4).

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
and 1089 ports), extraction and the LEF check. ``make window-check`` holds every
well of the 32 by 32 array to 20 µm² exposed; the least is 20.50 µm².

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
tile itself, with its fans, is laid out in the next step, and only then is the
goal measured by signoff.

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
