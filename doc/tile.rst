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
