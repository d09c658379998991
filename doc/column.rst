Column
======

The column is 32 pixels abutted along x by the tiled-array generator, with V0
at the LO end of pixel 0 and VN at the HI end of pixel 31. OUT, VDD and VSS
run the whole length, and PH0 to PH31 are labelled on each pixel's base metal
in the top cell. The netlist half chains the pixels from the description
alone, so LVS holds the drawn abutment to it. designs/column.toml gives the
column by a ``[[column]]`` table named column, which names its pixel by
``pixel = "pixel"``. column.spice holds the column's subcircuit alone, and its
first lines name pixel.spice, which a deck includes beside it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - V0, VN
     - input
     - metal 1
     - ladder ends
   * - OUT
     - output
     - metal 2
     - centre of intensity, as a voltage between V0 and VN, at high impedance:
       it must drive an input that draws no DC current, such as a MOS gate
   * - PH0 to PH31
     - input
     - metal 1
     - photocurrent stand-ins, unconnected on silicon
   * - VDD
     - inout, power
     - metal 1
     - 5 V supply
   * - VSS
     - inout, ground
     - metal 1
     - substrate and ground

Track figures
-------------

The track testbench (tb/track.sp) sweeps a stimulus six pixels wide over the
central 70 % of the column at a 100 mV and a 1.6 V ladder span, fits a line to
OUT in pixels against the stimulus centre and reports its slope, its intercept
(mean_offset_px, in pixels) and its greatest residual. A mismatch sample, where
the kit's MC_MM_SWITCH is 1, runs the 100 mV sweep alone, because no mismatch
row reads the median mode and the 1.6 V sweep is the slowest part of a run at
the cold corners. The deck of mismatch sample 38 at ss_cold, taken from a
signoff run before the sample left the 1.6 V sweep out (commit 374db93) and
run by hand in ngspice on one core with signoff's .spiceinit, took 11.7 s
whole and 4.9 s with the 100 mV sweep alone.

The figures below are those of ``signoff run signoff/column.toml`` in CI at
commit 337403e on a clean clone, on the extracted column of the layout of
commit 4ae2caf, with a background of 2 nA a pixel. Its spec/values.csv is kept
as doc/data/column_values_337403e.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_slope
     - median_slope
     - mean_deviation_pct
     - mean_offset_px
     - mean_slope at 1 nA
     - mean_slope at 4 nA
   * - tt
     - 0.5026
     - 0.8194
     - 0.083
     - 1.061
     - 0.5316
     - 0.4565
   * - ss_cold
     - 0.5459
     - 0.8389
     - 0.050
     - 0.378
     - 0.5699
     - 0.5054
   * - ss_hot
     - 0.4551
     - 0.7965
     - 0.127
     - 1.503
     - 0.4972
     - 0.3977
   * - ff_cold
     - 0.5468
     - 0.8344
     - 0.050
     - 0.519
     - 0.5627
     - 0.5167
   * - ff_hot
     - 0.4772
     - 0.8024
     - 0.087
     - 0.650
     - 0.5092
     - 0.4279

Every corner meets mean_slope (0.45 to 0.55), median_slope (at least 0.7) and
mean_deviation (at most 2 %). The stretch row mean_slope_light is missed at
1 nA at ss_cold and ff_cold and at 4 nA at ss_hot and ff_hot, so the slope
holds its window over 1 nA to 4 nA only at tt. The datasheet gives the whole
light band.

The stretch row mean_offset (−0.5 to 0.5 pixel) is met only at ss_cold. The
intercept is 0.38 pixel at ss_cold and 0.52 and 0.65 pixel at the two ff
corners, all at 4.5 V, 1.06 pixels at tt (5.0 V) and 1.50 pixels at ss_hot
(5.5 V), so it grows with the supply. A servo that reads OUT as a position
will see this as a supply-dependent shift. The architecture's section
Specification points to the mirror, whose diode side runs at a source-drain
voltage of about 0.4 to 1.2 V while M4 runs at VDD − OUT. That cause has not
been traced in simulation.

Mismatch
--------

With 40 mismatch samples on the extracted column at every corner, the
mean-mode deviation at mean + 3σ meets mean_deviation_mc (at most 2 %), in the
same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_deviation_pct, mean + 3σ
   * - tt
     - 1.530 %
   * - ss_cold
     - 1.618 %
   * - ss_hot
     - 1.411 %
   * - ff_cold
     - 1.653 %
   * - ff_hot
     - 1.481 %

The mean-mode slope under mismatch (the project's row mean_slope_mc) spreads
to 0.432 to 0.480 at ss_hot and 0.520 to 0.576 at ff_cold at mean ∓ 3σ,
outside 0.45 to 0.55, in the same run. The row stands in signoff/pending as
out of reach by sizing, and Mean-mode slope under mismatch gives the study
behind it.

Area
----

The pixel is 26.35 by 18.6 µm, 490.11 µm² with its light window, and the
column is 843.2 by 18.6 µm, 15684 µm² or 490.11 µm² a pixel (lef/pixel.lef
and lef/column.lef of commit 4ae2caf, and pixel_area in
``signoff run signoff/column.toml`` in CI at that commit). Both meet the 900 µm²
row and goal, and the pixel meets the 500 µm² stretch row. Pixel, section
Area, gives where the area goes.
