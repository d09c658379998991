Light window of the photoreceptor
=================================

The photoreceptor of every pixel is a vertical pnp whose base is the nwell.
Light absorbed in and under the base well produces the base current that the
testbench stands in for at PH, and the pnp multiplies it into the tail current
of the follower. Every row of the specification is held at a stand-in of 2 nA
a pixel, so the light level at which the column meets its rows is the
irradiance that gives 2 nA in the exposed base well. The testbench injects
2 nA at PH whatever covers the well, so the window is a drawn figure of its
own, held by the window check rather than by any simulation.

Window
------

The pnp description names a light window of exposed base well. The
light_window margin adds nwell on every side of the least well, and
light_window_x, where given, sets the margin along the column axis. The
window lies inside the pixel outline, so it is counted in pixel_area, and no
route (OUT, VDD, VSS) may cross it. light_area states the least exposed area
that the window must keep.

designs/column.toml gives the pixel ``light_area = 20`` µm², which is 2 nA at
250 W/m² and 0.4 A/W, with ``light_window = 0.3`` µm across the column axis
and ``light_window_x = 5.7`` µm along it. The flat window lets the pnp fit
beside the ladder segment in a band no higher than the ladder cell. The well
is 13.00 by 1.64 µm (21.32 µm²), and 20.58 µm² of it is free of li and metal,
so the window collects 2 nA at 243 W/m². By hand, the well less the emitter's
li (0.462 µm²), the base's li (0.116 µm²), the base's metal 1 beyond its li
(0.039 µm²) and the tail on metal 2 beyond the emitter (0.125 µm²) leaves
20.578 µm², which agrees with the check. The figures were printed on the
build of commit 03eff00 by::

   make build
   $PYTHON_EXE checks/window_check.py build/gds/pixel.gds pixel designs/column.toml
   $PYTHON_EXE studies/light_window/exposed_area.py build/gds/pixel.gds

The tile's receptors keep the same light area with a square window (see Tile),
and the least of their 1024 wells exposes 20.50 µm² in the same build.

Fill blocks
-----------

No li1, metal 1 to metal 5 or fill may overlap the window. The generator
covers the window with the kit's fill-block layers, which the Magic technology
file reads as obstructions for its fill style and which the KLayout layer
table names as waffle-drop layers.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - KLayout name
     - Blocks
   * - FILLOBSFOM
     - 22/24
     - cfom.waffleDrop
     - diffusion fill
   * - FILLOBSPOLY
     - 33/24
     - cp1m.waffleDrop
     - poly fill
   * - FILLOBSM1
     - 62/24
     - cmm1.waffleDrop
     - metal 1 fill
   * - FILLOBSM2
     - 105/52
     - cmm2.waffleDrop
     - metal 2 fill
   * - FILLOBSM3
     - 107/24
     - cmm3.waffleDrop
     - metal 3 fill
   * - FILLOBSM4
     - 112/4
     - cmm4.waffleDrop
     - metal 4 fill
   * - FILLOBSM5
     - 117/4
     - cmm5.waffleDrop
     - metal 5 fill

The technology file reads no fill-block layer for li1, so li fill (56/28) is
kept off the window only by the fill style's own clearance to diffusion and
poly, and the window check counts the li and metal fill layers as cover.

The well is covered with FILLOBSFOM, and with FILLOBSPOLY less the emitter and
the base tap, because Magic folds the poly block into its active obstruction
and would otherwise erase both diffusions. The metal 1 to metal 5 blocks reach
over the collector ring, so the ring's straps and the rails run into them
rather than stopping just short, which Magic would check as metal spacing. The
emitter strap is repeated on metal 2 so that the via to the tail is enclosed
on every side. The LEF view obstructs every window on li1 and metal 1 to
metal 5.

Window check
------------

``make window-check`` runs checks/window_check.py on the pixel, the column,
the receptor arrays and the tile. The check fails when the exposed area of any
pnp well is below light_area, when a fill-block layer does not cover the well,
or when its input cannot be read. Its tests run in ``make window-test``. A
grating of narrow metal slits over the well still counts as exposed, and is a
listed known miss of those tests.

Irradiance for 2 nA
-------------------

The photocurrent is the responsivity times the irradiance on the chip times
the exposed well area. At 0.4 A/W, a peak figure for a silicon junction
(broadband light gives less), 2 nA needs an irradiance of 5000 W/m² divided
by the exposed area in µm². The first row is the pnp cell at its least well
(pnp_05v5_w0p68_window0, measured by exposed_area.py on the same build), the
second the pixel's window, and the rest are areas for comparison.

.. list-table::
   :header-rows: 1

   * - Exposed well
     - Area
     - Irradiance for 2 nA
     - Photocurrent at 1 W/m²
     - Photocurrent at 10 W/m²
   * - least well, no window
     - 1.05 µm²
     - 4776 W/m²
     - 0.42 pA
     - 4.2 pA
   * - the pixel's window
     - 20.58 µm²
     - 243 W/m²
     - 8.2 pA
     - 82 pA
   * - 10 by 10 µm
     - 100 µm²
     - 50 W/m²
     - 40 pA
     - 0.40 nA
   * - 22.4 by 22.4 µm
     - 500 µm²
     - 10 W/m²
     - 0.20 nA
     - 2.0 nA
   * - whole pixel
     - 900 µm²
     - 5.6 W/m²
     - 0.36 nA
     - 3.6 nA

Turned around, 2 nA needs an exposed area of 5000 µm² at 1 W/m², 500 µm² at
10 W/m² and 5 µm² in full sun on the chip (about 1000 W/m²). In indoor light
of 1 W/m² to 10 W/m² on the chip, 2 nA needs 500 µm² to 5000 µm² of window,
which is more than half of a 900 µm² pixel at the bright end and more than five
whole pixels at the dark end. Lateral collection of carriers generated in the
substrate around the well adds some area to the drawn well, and is not
modelled.

Slope at low light
------------------

At the photocurrents that a small window gives in indoor light, the mean-mode
slope leaves its window. The figures below are those of the column sizing
study of the architecture's section Sizing, on the schematic column with pair
4.8/12 and mirror 7.5/12 and no mismatch samples, at 50 pA and 5 pA a pixel
(arguments ``--wn 4.8 --ln 12 --wp 7.5 --lp 12 --photocurrent 5e-11 --seeds
0`` and the same with ``--photocurrent 5e-12``). The study's script is not part
of this repository, and the runs were not repeated at the built mirror of
7.0 µm.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_slope at 50 pA
     - mean_slope at 5 pA
     - median_slope at 50 pA
     - median_slope at 5 pA
   * - tt
     - 0.556
     - 0.445
     - 0.838
     - 0.771
   * - ss_cold
     - 0.605
     - 0.509
     - 0.858
     - 0.788
   * - ss_hot
     - 0.524
     - 0.388
     - 0.822
     - 0.728
   * - ff_cold
     - 0.585
     - 0.482
     - 0.848
     - 0.767
   * - ff_hot
     - 0.508
     - 0.370
     - 0.816
     - 0.717

At 50 pA the slope rises above 0.55 at three corners, as the trend from 2 nA
to 1 nA in the architecture's section Sizing leads one to expect. At 5 pA it
falls below 0.45 at three corners, and the cause of the fall has not been
studied. The median-mode slope stays above 0.7 in both runs. The datasheet's
light band gives the extracted column from 0.5 nA to 8 nA.
