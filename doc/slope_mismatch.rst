Mean-mode slope under mismatch
==============================

The mean-mode slope of the column is set by the inversion level of the pixel
pairs and by the tanh compression of the far pixels, and at the architecture's
sizing it runs from 0.457 at ss_hot to 0.544 at ff_cold on the nominal deck,
inside the mean_slope window of 0.45 to 0.55. Random offsets of the pair and
the mirror shift the effective tap of every pixel, and because the offsets of
the pixels under the stimulus are averaged into OUT, they add a random term to
the fitted slope. The locked row mean_slope is run without mismatch, and
mean_deviation_mc removes the fitted slope before it takes residuals, so
neither sees this term. This study gives its size at the two corners nearest
the window's edges, and whether the pixel's sizing can bring the 3σ band
inside the window. The project's row mean_slope_mc holds the extracted column
to the window at 3σ, and stands in signoff/pending as out of reach.

Method
------

The study ``studies/slope_mismatch/slope_mismatch.py`` runs the schematic
column in mean mode only, with a 100 mV span, 2 nA a pixel and ladder halves
of 1.41 by 2.25 µm. Its deck and line fit follow the column sizing study of
the architecture's section Sizing. Every corner runs sample 0 on the nominal
section of the combined library and samples 1 to 40 on its mismatch
section. Each run has its own folder under ``build/slope_mismatch/`` with a
``.spiceinit`` that sets one thread, and at most three runs go at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Library section (nominal, mismatch)
   * - tt
     - tt
     - 5.0 V
     - 27 °C
     - ``tt``, ``tt_mm``
   * - ss_hot
     - ss
     - 5.5 V
     - 85 °C
     - ``ss``, ``ss_mm``
   * - ff_cold
     - ff
     - 4.5 V
     - −40 °C
     - ``ff``, ``ff_mm``

The combined library offers ``ss_mm`` and ``ff_mm``, so every corner has a
mismatch section of its own process. These sections carry nominal passives,
whereas the specification sets low passives at ss_hot and high passives at
ff_cold. The ladder is driven by ideal sources and its taps carry no load, so
the resistor corner scales every segment alike and does not move the taps. The
study therefore uses the kit sections as they are. The same seeds are used at
every corner, so a seed draws the same mismatch pattern at each of them.

Results at the architecture's sizing
------------------------------------

The study was run at pair 4.8/12 and mirror 7.5/12, seeds 1 to 40, from the
repository root::

   python3 studies/slope_mismatch/slope_mismatch.py --work build/slope_mismatch/baseline

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Mean
     - σ
     - Mean − 3σ
     - Mean + 3σ
     - Samples outside 0.45 to 0.55
   * - tt
     - 0.5025
     - 0.5035
     - 0.0119
     - 0.4677
     - 0.5392
     - 0 of 40
   * - ss_hot
     - 0.4573
     - 0.4582
     - 0.0110
     - 0.4252
     - 0.4912
     - 10 of 40
   * - ff_cold
     - 0.5444
     - 0.5454
     - 0.0129
     - 0.5068
     - 0.5840
     - 13 of 40

The slope σ is 0.011 to 0.013, somewhat above a hand estimate of 0.009. The
3σ band runs from 0.425 to 0.584 over the two corners, 0.16 wide against a
window of 0.10, and a quarter to a third of the samples at ss_hot and ff_cold
fall outside the window. The built pixel has a mirror of 7.0/12, and on its
extracted column mean_slope_mc spreads to 0.427 to 0.481 at ss_hot and 0.515
to 0.577 at ff_cold (see Column, section Mismatch).

Sizing attempts
---------------

Three sizings were run with the same study and seeds. Each keeps the W/L of
the pair and the mirror, so the nominal slopes stay where the pair's W/L puts
them, and takes the length of one or both devices to 20 µm, the end of the
model bins used. The mismatch figures come from ``python3
studies/slope_mismatch/slope_mismatch.py --wn W --ln L --wp W --lp L --work
build/slope_mismatch/NAME``, and studies/slope_mismatch/attempts holds each
attempt's command and figures. The nominal five-corner slopes come from the
column sizing study of the architecture's section Sizing with the same sizes
and ``--seeds 0``, whose script is not part of this repository. Gate area is
the total of M1 to M4.

.. list-table::
   :header-rows: 1

   * - Name
     - Pair
     - Mirror
     - Gate area
     - Nominal slope, five corners
     - σ at tt, ss_hot, ff_cold
     - 3σ band at ss_hot
     - 3σ band at ff_cold
   * - baseline
     - 4.8/12
     - 7.5/12
     - 295 µm²
     - 0.457 to 0.544
     - 0.0119, 0.0110, 0.0129
     - 0.4252 to 0.4912
     - 0.5068 to 0.5840
   * - pair
     - 8/20
     - 7.5/12
     - 500 µm²
     - 0.456 to 0.544
     - 0.0093, 0.0087, 0.0100
     - 0.4308 to 0.4828
     - 0.5153 to 0.5752
   * - mirror
     - 4.8/12
     - 12.5/20
     - 615 µm²
     - 0.457 to 0.544
     - 0.0101, 0.0093, 0.0110
     - 0.4300 to 0.4856
     - 0.5120 to 0.5778
   * - both
     - 8/20
     - 12.5/20
     - 820 µm²
     - 0.456 to 0.544
     - 0.0071, 0.0066, 0.0077
     - 0.4366 to 0.4762
     - 0.5217 to 0.5679

Note that studies/slope_mismatch/attempts/pair_8_20.txt gives the pair
attempt's mirror and command as 4.8/12 (``--wp 4.8``), while its gate area of
500 µm² is that of a 7.5/12 mirror. The study run at tt with ``--wn 8 --ln 20
--wp 7.5 --lp 12`` at commit 03eff00 gives σ 0.0093, as in the table above, so
the table's mirror of 7.5/12 is the one that was run.

In every attempt the nominal slopes stay inside the window at all five corners
(ss_hot is the lowest and ff_cold the highest), and the 3σ band leaves it at
both ss_hot and ff_cold. With both devices at 20 µm, 8 of 40 samples at ss_hot
and 10 of 40 at ff_cold are still outside.

The σ follows one over the square root of the gate area. Scaling both devices
by 2.78 in area scales σ by 0.60, and the two single-device attempts put about
60 % of the variance in the pair and 40 % in the mirror. The nominal corner
spread of 0.089 leaves about 0.006 between each end and the window edge, so 3σ
inside the window needs σ of at most about 0.002. Extrapolated from these runs
(not simulated), that is 35 to 40 times the gate area of the baseline, over
10,000 µm², against a pixel of at most 900 µm².

Consequence for the specification
---------------------------------

The slope window does not hold under mismatch. The window of 0.45 to 0.55 is
met by the nominal slope at every corner and by the mismatch samples at tt,
but not at 3σ at ss_hot or ff_cold, and no pixel sizing within the model bins
and the pixel area brings it there. The nominal corner spread alone takes
0.089 of the 0.10 window, so the mismatch term cannot be bought back with gate
area. The slope error from mismatch is a fixed gain error of each die, so
mean_slope_mc stands in signoff/pending until the column gains a trim or a
calibration of its gain, such as the calibration curve of the architecture's
section Calibration. The limits are those of the locked specification, and the
pixel keeps the pair 4.8/12, because the larger attempts cost up to 525 µm² of
extra gate without meeting the band.
