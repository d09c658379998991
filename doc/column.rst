Column
======

The column is 32 pixels abutted along x by the tiled-array generator, with V0
at the LO end of pixel 0 and VN at the HI end of pixel 31. OUT, VDD and VSS
run the whole length, and PH0 to PH31 are labelled on each pixel's base metal
in the top cell. The netlist half chains the pixels from the description
alone, so LVS holds the drawn abutment to it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - V0, VN
     - metal 1
     - ladder ends
   * - OUT
     - metal 2
     - centre of intensity
   * - PH0 to PH31
     - metal 1
     - photocurrent stand-ins, unconnected on silicon
   * - VDD, VSS
     - metal 1
     - supplies

Track figures
-------------

The track testbench (tb/track.sp) sweeps a stimulus six pixels wide over the
central 70 % of the column at a 100 mV and a 1.6 V ladder span, fits a line to
OUT in pixels against the stimulus centre and reports its slope, its intercept
(mean_offset_px, in pixels) and its greatest residual. The figures below were
printed by ``signoff run signoff/column.toml`` at commit c5edfd5 on the
extracted column, with a background of 2 nA a pixel. The layout is the one
signed off at 129120b, and the slopes and deviations are the same to every
printed digit.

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
     - 0.5025
     - 0.8192
     - 0.084
     - 1.083
     - 0.5315
     - 0.4564
   * - ss_cold
     - 0.5458
     - 0.8387
     - 0.050
     - 0.388
     - 0.5699
     - 0.5053
   * - ss_hot
     - 0.4550
     - 0.7963
     - 0.128
     - 1.536
     - 0.4971
     - 0.3975
   * - ff_cold
     - 0.5467
     - 0.8343
     - 0.051
     - 0.529
     - 0.5626
     - 0.5166
   * - ff_hot
     - 0.4771
     - 0.8023
     - 0.087
     - 0.666
     - 0.5091
     - 0.4279

Every corner meets mean_slope (0.45 to 0.55), median_slope (at least 0.7) and
mean_deviation (at most 2 %). The stretch row mean_slope_light is missed at 1
nA at ss_cold and ff_cold and at 4 nA at ss_hot and ff_hot, so the slope holds
its window over 1 nA to 4 nA only at tt.

The stretch row mean_offset (−0.5 to 0.5 pixel) is met only at ss_cold. The
intercept is 0.39 pixel at 4.5 V at ss_cold, 0.53 and 0.67 pixel at the two ff
corners (4.5 V), 1.08 pixels at tt (5.0 V) and 1.54 pixels at ss_hot (5.5 V),
so it grows with the supply. A servo that reads OUT as a position would see
this as a supply-dependent shift. The architecture points to the mirror, whose
diode side runs at a source-drain voltage of about 0.4 to 1.2 V while M4 runs
at VDD − OUT. That cause has not been traced in simulation here, and no fix has
been tried.

Mismatch
--------

With 40 mismatch samples on the extracted column at every corner, the
mean-mode deviation at mean + 3σ meets mean_deviation_mc (at most 2 %) with
the figures below (sign-off run at c5edfd5).

.. list-table::
   :header-rows: 1

   * - Corner
     - mean_deviation_pct, mean + 3σ
   * - tt
     - 1.359 %
   * - ss_cold
     - 1.448 %
   * - ss_hot
     - 1.252 %
   * - ff_cold
     - 1.467 %
   * - ff_hot
     - 1.320 %

The mean-mode slope under mismatch (the project's row mean_slope_mc) spreads to
0.425 to 0.480 at ss_hot and 0.511 to 0.576 at ff_cold at mean ∓ 3σ, outside
0.45 to 0.55, and stands in signoff/pending as out of reach by sizing (Mean-mode
slope under mismatch).

Area
----

The pixel is 26.63 by 22.475 µm, 598.5 µm² with its light window, and the
column is 852.16 by 22.475 µm, 19152 µm² or 598.5 µm² a pixel (sign-off run at
129120b). Both meet the 900 µm² row and goal. The 500 µm² stretch row is
missed, because the light window adds 90.5 µm² to the 508 µm² of the least
pixel.
