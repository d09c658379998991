Light window of the photoreceptor
=================================

The photoreceptor of every pixel is a vertical pnp whose base is the nwell.
Light absorbed in and under the base well produces the base current that the
testbench stands in for at PH, and the pnp multiplies it into the tail current
of the follower. Every row of the specification is held at a stand-in of 2 nA a
pixel, so the light level at which the column meets its rows is the irradiance
that gives 2 nA in the exposed base well. The pnp description fixes only the
0.68 µm emitter, and a least-area layout shrinks the well to little more than
the emitter and the base tap. Nothing in the plan keeps metal or fill off the well, and no check sees
it, because the testbench injects 2 nA at PH whatever covers the well.

Pixel as drawn
--------------

The pixel drawn from designs/column.toml at commit 920695c has a base well of
1.60 by 1.04 µm, of which 1.00 µm² is free of li1 and metal. The rest lies
under the emitter and base straps and under OUT on metal 2. The pnp
description has a light_window margin (extra nwell on every side of the least
well), which that description leaves at 0. With a margin of 2 µm the well
grows to 28.2 µm², of which 27.0 µm² is free of li1 and metal, and the pixel
outline grows from 508 µm² to 615 µm². These figures come from::

   cargo run -q -- build designs/column.toml --out build/light_window
   python3 studies/light_window/exposed_area.py build/light_window/gds/pixel.gds
   cargo run -q -- build build/light_window/margin2/column.toml --out build/light_window/margin2
   python3 studies/light_window/exposed_area.py build/light_window/margin2/gds/pixel.gds

where build/light_window/margin2/column.toml is designs/column.toml with
``light_window = 2.0`` added to its pixel table. DRC and LVS were not run on
the 2 µm layout.

Irradiance for 2 nA
-------------------

The photocurrent is the responsivity times the irradiance on the chip times the
exposed well area. At 0.4 A/W, a peak figure for a silicon junction (broadband
light gives less), 2 nA needs an irradiance of 5000 W/m² divided by the exposed
area in µm².

.. list-table::
   :header-rows: 1

   * - Exposed well
     - Area
     - Irradiance for 2 nA
     - Photocurrent at 1 W/m²
     - Photocurrent at 10 W/m²
   * - as drawn at 920695c
     - 1.00 µm²
     - 5000 W/m²
     - 0.40 pA
     - 4.0 pA
   * - 2 by 2 µm
     - 4 µm²
     - 1250 W/m²
     - 1.6 pA
     - 16 pA
   * - 3.5 by 3.5 µm
     - 12.25 µm²
     - 408 W/m²
     - 4.9 pA
     - 49 pA
   * - 2 µm margin
     - 27.0 µm²
     - 186 W/m²
     - 11 pA
     - 108 pA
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
10 W/m² and 5 µm² in full sun on the chip (about 1000 W/m²). The well drawn at
least area needs five times full sun for 2 nA, and even a well of 3.5 by
3.5 µm needs nearly half of it. In indoor light of 1 W/m² to 10 W/m² on the
chip, 2 nA needs 500 µm² to 5000 µm² of window, which is more than half of the 900 µm² pixel at the bright end and more than five
whole pixels at the dark end. Lateral collection of carriers generated in the
substrate around the well adds some area to the drawn well, and was not
modelled.

Slope at low light
------------------

At the photocurrents a small well gives in indoor light, the mean-mode slope
leaves its window. The shared sizing study at the chosen sizing was run at
50 pA and 5 pA a pixel::

   python3 ../shared/studies/column_sizing/sizing.py --wn 4.8 --ln 12 --wp 7.5 --lp 12 --photocurrent 5e-11 --seeds 0 --jobs 3 --work build/sizing_light_5e-11
   python3 ../shared/studies/column_sizing/sizing.py --wn 4.8 --ln 12 --wp 7.5 --lp 12 --photocurrent 5e-12 --seeds 0 --jobs 3 --work build/sizing_light_5e-12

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
to 1 nA in the architecture's Sizing section leads one to expect. At 5 pA it
falls below 0.45 at three corners, and the cause of the fall was not studied.
The median-mode slope stays above 0.7 in both runs.

Light window
------------

The pnp description names a light window of exposed base well, and the
light_window margin is where the generator takes it from. The margin is chosen
with the pixel layout for a stated irradiance, so the window is a design figure
rather than whatever area the least well leaves over. The window lies inside
the pixel outline, so it is counted in pixel_area, and no route (OUT, VDD, VSS)
may cross it. The irradiance at which the window collects 2 nA (5000 W/m²
divided by its area in µm², at 0.4 A/W) is stated with the window, and the datasheet gives it as the light
level at which the rows hold. The rows and their limits are not changed.

No li1, metal 1 to metal 5 or fill may overlap the window. The generator is to
cover the window with the kit's fill-block layers, which the Magic technology file
reads as obstructions for its fill style and which the KLayout layer table
names as waffle-drop layers.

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

Chosen window
-------------

The pixel takes ``light_area = 20`` µm² in designs/column.toml, which is 2 nA
at 250 W/m² and 0.4 A/W. The window was first drawn square (``light_window =
1.7`` µm on every side, a well of 5.00 by 4.44 µm exposing 21.09 µm², commit
129120b). The pixel assembled from the library cells flattens it so that the
pnp fits beside the ladder segment in a band no higher than the ladder cell:
``light_window = 0.3`` µm across the column axis and ``light_window_x = 5.7``
µm along it. The well is then 13.00 by 1.64 µm (21.32 µm²), and the window
check measures 20.58 µm² of it free of li and metal, so the window collects
2 nA at 243 W/m². By hand, the well less the emitter's li (0.462 µm²), the
base's li (0.116 µm²), the base's metal 1 beyond its li (0.039 µm²) and the
tail on metal 2 beyond the emitter (0.125 µm²) leaves 20.578 µm², which agrees
with the check (commit 66ef20c).

The generator covers the well with FILLOBSFOM and with FILLOBSPOLY less the
emitter and the base tap, because Magic folds the poly block into its active
obstruction and would otherwise erase both diffusions. The metal 1 to metal 5
blocks reach over the collector ring, so the ring's straps and the rails run
into them rather than stopping just short, which Magic checks as metal
spacing. The emitter strap is repeated on metal 2 so that the via to the tail
is enclosed on every side. These figures come from::

   make build
   make window-check

The check (checks/window_check.py) fails when the exposed area of any pnp well
is below light_area, when a fill-block layer does not cover the well, or when
its input cannot be read. Its tests run in ``make check``. A grating of narrow
metal slits over the well still counts as exposed, and is a listed known miss
of those tests.
