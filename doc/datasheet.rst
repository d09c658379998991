Centre-of-intensity column datasheet
====================================

The column is 32 pixels that report the centre of intensity of the light along
one axis as a voltage, after DeWeerth and Mead (A Two-Dimensional Visual
Tracking Array). Each pixel holds a vertical pnp photoreceptor whose emitter
current is the tail current of a follower built from an nfet pair and a pfet
mirror. The plus input of pixel n is its tap on a res_high_po ladder from V0
to VN, at (n + 0.5)/32 of the span, and the outputs and minus inputs of all
pixels are joined at OUT. With a small ladder span every follower acts as a
conductance proportional to its photocurrent, and OUT settles at the
photocurrent-weighted mean of the tap voltages (mean mode). With a large span
the followers far from OUT saturate at their tail currents, and OUT moves
toward the weighted median (median mode).

The device models carry no light, so in simulation each pnp's base is brought
out as PH and a stand-in current source from PH to VSS sets its photocurrent.
The pnp multiplies that current by its gain. On silicon the PH pins stay
unconnected and the light does the same.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Description
   * - V0, VN
     - input
     - metal 1
     - ladder ends, about a common mode of 3.0 V
   * - OUT
     - output
     - metal 2
     - centre of intensity, as a voltage between V0 and VN, at high impedance:
       it must drive an input that draws no DC current, such as a MOS gate
   * - PH0 to PH31
     - input
     - metal 1
     - pnp bases, the photocurrent stand-ins in simulation, unconnected on
       silicon
   * - VDD
     - supply
     - metal 1
     - 4.5 V to 5.5 V
   * - VSS
     - supply
     - metal 1
     - substrate and pnp collectors

OUT in pixels is (V(OUT) − 3.0 V)·32/(V(VN) − V(V0)), with pixel 0 at −15.5
and pixel 31 at +15.5.

Rated operating range
---------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - process
     - tt, ss and ff
   * - supply VDD
     - 4.5 V to 5.5 V
   * - temperature
     - −40 °C to 85 °C
   * - background photocurrent
     - 2 nA a pixel
   * - ladder common mode
     - 3.0 V
   * - ladder span
     - 100 mV (mean mode) to 1.6 V (median mode)

Each pixel exposes 20.58 µm² of base well, so 2 nA is reached at 243 W/m² for
a responsivity of 0.4 A/W (Light window of the photoreceptor). The rows below
are specified at the five corners of the specification: tt (5.0 V, 27 °C),
ss_cold (4.5 V, −40 °C), ss_hot (5.5 V, 85 °C), ff_cold (4.5 V, −40 °C) and
ff_hot (4.5 V, 85 °C), the last four with the passives at their matching
ends.

Electrical characteristics
--------------------------

Every row of the specification, with the least, typical (tt) and greatest
value over the corners on the extracted column. For the rows taken under
mismatch the value is mean + 3σ of 40 samples at each corner. The table is
written by doc/characteristics.py from the spec/values.csv that ``signoff run
signoff/column.toml`` left in CI at commit 337403e on a clean clone, whose
layout is that of commit 4ae2caf, kept as
doc/data/column_values_337403e.csv::

   python3 doc/characteristics.py doc/data/column_values_337403e.csv \
       --run "spec/values.csv of signoff run signoff/column.toml at commit 337403e (CI on 8 cores)"

.. include:: data/characteristics.rst

The stretch rows (pixel_area_stretch, mean_slope_light and mean_offset) are
printed but gate nothing. The pixel meets pixel_area_stretch. mean_slope_light
and mean_offset are missed at some corners, as the light band and the offset
below show. In the same run the mean-mode slope under mismatch spreads to
0.432 to 0.480 at ss_hot and 0.520 to 0.576 at ff_cold at mean ∓ 3σ of 40
samples, wider than 0.45 to 0.55, and stands as the project's open row
mean_slope_mc.

Area and abstract
-----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - pixel
     - 26.35 by 18.6
     - 490.11
   * - column
     - 843.2 by 18.6
     - 15684, 490.11 a pixel

The sizes are those of the LEF views of commit 4ae2caf, and the areas those
that ``signoff run signoff/column.toml`` printed in CI at that commit. The LEF
abstract (lef/column.lef) is CLASS BLOCK, 843.200 by 18.6 µm, with
37 pins on metal 1 and metal 2 and every other metal as an obstruction. Each
pixel's light window is obstructed on li1 and metal 1 to metal 5, so a router
keeps every wire off the receptors, and the PH pins, which lie in the windows,
cannot be reached by a router. It loads into OpenROAD with the kit's
technology LEF, and every window is held to its obstructions
(``make lef-check``). The
Verilog-A model of the pixel (Verilog-A model of the pixel) agrees with the
extracted column within 0.04 % of the span at tt and 2 nA and is not to be
trusted elsewhere.

Characterisation runs
---------------------

The span family and the sections after it come from the characterisation
runs on the extracted column of commit f73edad (the layout of 66ef20c), with
signoff sim driving tb/span.sp, by::

   make build
   python3 studies/characterisation/characterisation.py --jobs 3
   python3 doc/plots.py

which write the data files of doc/data and the plots. The runs take about 6 minutes on
three cores and are not part of CI. The sweep is the track testbench's, six
pixels wide and totalling the background, over the central 70 % of the array.

Span family
-----------

The paper's Figure 10: the fitted slope of OUT against the stimulus centre at
ladder spans of 100, 200, 400, 800 and 1600 mV about 3.0 V, against the
theoretical mean-mode slope of 0.5 and median-mode slope of 32/38 = 0.842.
The left panel shows the fitted lines at tt, the right the slopes at every
corner. ss_hot bounds the slope from below at every span. ff_cold bounds it
from above at 100 mV and ss_cold from 200 mV up.

.. image:: pictures/span_family.png

.. list-table::
   :header-rows: 1

   * - Span (mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 100
     - 0.5026
     - 0.5459
     - 0.4551
     - 0.5468
     - 0.4772
   * - 200
     - 0.5516
     - 0.6115
     - 0.4933
     - 0.6111
     - 0.5156
   * - 400
     - 0.6518
     - 0.7168
     - 0.5862
     - 0.7149
     - 0.6064
   * - 800
     - 0.7591
     - 0.8029
     - 0.7097
     - 0.7995
     - 0.7237
   * - 1600
     - 0.8194
     - 0.8389
     - 0.7965
     - 0.8345
     - 0.8024

Single sweep
------------

The paper's Figure 8: OUT against the stimulus centre over the whole column and
past its ends (−20 to +20 pixels) at tt, at both spans. OUT follows the
stimulus over the central part and levels off as the stimulus leaves the
array, then returns toward the output of uniform light (1.43 pixels at 100 mV
and 0.53 pixel at 1.6 V, the systematic offset) once the stimulus is wholly
outside.

.. image:: pictures/single_sweep.png

Error curves
------------

The paper's Figure 9: the residual of OUT from its own best-fit line over the
central 70 % at the 100 mV span. At the five corners the residuals stay within
0.13 % of the span and the greatest difference between any two corner curves
is 0.089 %. Over ten mismatch samples at tt (seeds 1 to 10) the residuals reach
0.95 % and the greatest difference between two curves is 1.55 % of the span
(2.66 % on OUT itself, where the samples' offsets differ as well). The paper
reports under 0.3 % on silicon, so the mismatch of the extracted pixel, not its
nominal shape, sets the column's accuracy.

.. image:: pictures/error_curves.png

Light band
----------

The mean-mode and median-mode slopes against the background photocurrent from
0.5 nA to 8 nA at the five corners. The rows are specified at 2 nA. The
mean-mode slope falls as the pair moves toward moderate inversion, so it holds
0.45 to 0.55 at every corner only at 2 nA. At 1 nA it leaves the window at
ss_cold and ff_cold, and at 4 nA at ss_hot and ff_hot.

.. image:: pictures/light_band.png

.. list-table::
   :header-rows: 1

   * - Background (nA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5
     - 0.5467
     - 0.5832
     - 0.5219
     - 0.5708
     - 0.5245
   * - 1
     - 0.5316
     - 0.5699
     - 0.4972
     - 0.5627
     - 0.5092
   * - 2
     - 0.5026
     - 0.5459
     - 0.4551
     - 0.5468
     - 0.4772
   * - 4
     - 0.4565
     - 0.5054
     - 0.3977
     - 0.5167
     - 0.4279
   * - 8
     - 0.3958
     - 0.4472
     - 0.3331
     - 0.4690
     - 0.3665

Offset against the supply
-------------------------

The intercept of the fitted line at the 100 mV span (mean_offset_px) against
the supply at 27 °C with typical passives, at processes tt, ss and ff. It grows
by about 1.1 pixels a volt at every process: 0.52, 1.06 and 1.60 pixels at
4.5, 5.0 and 5.5 V at tt. A servo that reads OUT as a position sees this as a
supply-dependent shift, and the stretch row mean_offset (−0.5 to 0.5 pixel)
is met only at ss_cold.

.. image:: pictures/offset_supply.png

Rated range and the crossings
-----------------------------

Outside CI the track testbench was run once at every crossing of process (tt,
ss, ff, sf, fs), supply (4.5 and 5.5 V), temperature (−40, 27 and 85 °C) and
passives (low and high) that the five corners leave out, on the extracted
column of the same layout (Corner crossings of the track testbench).

.. list-table::
   :header-rows: 1

   * - Process
     - Rated
     - mean_slope over the crossings
     - Rows met
   * - tt
     - yes
     - 0.4655 to 0.5466
     - all
   * - ss
     - yes
     - 0.4586 to 0.5396
     - all
   * - ff
     - yes
     - 0.4734 to 0.5419
     - all
   * - sf
     - no
     - 0.4903 to 0.5462
     - all
   * - fs
     - no
     - 0.4392 to 0.5435
     - mean_slope missed at 85 °C

The process corners sf and fs lie outside the rated range. At fs and 85 °C the
mean-mode slope is 0.439 to 0.448 at both supplies and both passive corners,
below the 0.45 of mean_slope, so the column is not rated at fs.

Two-dimensional tile
--------------------

The tile is 32 by 32 receptors in a checkerboard of x and y receptors, with an
edge array of 32 source-degenerated followers for each axis (pair 48.8/1,
res_high_po of 0.35 by 2.25 µm from each source to the tail, mirror 28/3).
Its manual gives the pins, the rated range and the floor plan. The figures
below come from ``signoff run signoff/tile.toml -v`` in CI at commit 4ae2caf
on the extracted tile, over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and
from 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - mean-mode slope, each axis
     - 0.45 to 0.55
     - 0.4755 and 0.5390
     - ss_hot and ss_cold
   * - median-mode slope, each axis
     - at least 0.7
     - 0.7944
     - ss_hot
   * - mean-mode deviation
     - at most 2 %
     - 0.098 %
     - ss_hot
   * - mean-mode deviation at mean + 3σ
     - at most 2 %
     - 1.331 % (x), 1.393 % (y)
     - tt, 40 samples
   * - least receptor base voltage
     - at least 0 V
     - 0.4357 V
     - ss_cold
   * - area a receptor
     - at most 150 µm²
     - 131.7 µm²
     -
