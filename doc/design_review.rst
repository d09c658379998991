Design review findings
======================

The column is 32 abutted pixels, each a vertical pnp photoreceptor whose
emitter current is the tail of a five-transistor follower, with the plus input
of every follower at its tap on a res_high_po ladder and all outputs joined at
OUT. The findings R1 to R7 were raised against the plan in the Design review of
the column architecture and are restated here with the fix the plan took. S1
and S2 were raised later against the same plan, and both were checked with the
runs named in their rows. At commit 920695c the repository holds the pixel
and column generators, the generator tests, and the track testbench with the
tests of its line fit. Of these only the generator tests were run for this
document (``cargo test --test generators``, 6 of 6 passed). Every other test
in the last column is either not built yet, in which case the step of the
architecture's Order of work that builds it is named, or was not run here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Magic extracts no device from a pnp drawn under the thick-oxide marker
       (75/20), because its pnp rule takes thin-oxide p+ diffusion only, so
       every pixel would fail LVS. Without the marker the same shapes extract
       as sky130_fd_pr__pnp_05v5_W0p68L0p68.
     - high
     - The pnp, its nwell, base tap and collector ring are kept out of the
       marker by 0.7 µm (hvi.5). The low-voltage nwell keeps 2.0 µm from the
       mirror's nwell (hvnwell.8), 0.825 µm from 5 V diffusion and 1.27 µm
       from the pnp well of the next pixel. No tap may straddle the marker
       edge (hvdifftap.21), so the pnp has a ring of its own (the
       architecture, section Layout).
     - LVS of the pixel in ``signoff run`` showing Q1, and the generator
       test no_thick_oxide_over_the_pnp. The test exists and passed at
       920695c. The pixel is configured for signoff, but LVS was not run
       here, and both belong to step 1.
   * - R2
     - The first three corners missed the extremes of the mean-mode slope.
       At ss, 5.5 V, 85 °C it is 0.452 and at ff, 4.5 V, −40 °C it is 0.543,
       outside the 0.475 to 0.540 those corners showed. Over the operating
       range the slope spreads by 0.091 of the 0.10 window.
     - high
     - ss_hot and ff_cold were added to the corners of the specification,
       and the pair's W/L was chosen to centre the spread. The nominal run of
       the sizing study at pair 4.8/12 and mirror 7.5/12 was repeated for this
       document and gives 0.457 (ss_hot) to 0.544 (ff_cold).
     - The track testbench at all five corners in ``signoff run``, and the
       crossing runs outside CI, both in step 2. The testbench exists, the
       corner rows were not run here, and the crossing runs are not made
       yet.
   * - R3
     - At the first, smaller sizing the mismatch row had 0.14 % of margin
       (mean + 3σ of 1.86 % against 2 %). The standard error of that figure
       from 40 samples is about 0.11 %, and another seed set gives 1.73 %,
       while signoff draws seeds of its own.
     - medium
     - The pixel is sized for at most 1.6 % on the schematic over two seed
       sets. Pair 4.8/12 and mirror 7.5/12 give 1.21 % (the architecture,
       section Sizing). That figure was not rerun for this document.
     - mean_deviation_mc in ``signoff run`` on the extracted column, and the
       sizing study with two seed sets. Not built yet, with the mismatch
       samples in step 3.
   * - R4
     - The mean-mode slope follows the light level, because the inversion
       level of the pair does. At tt it is 0.547 at 0.5 nA and 0.396 at 8 nA,
       and the band from 1 nA to 4 nA leaves the window at several corners.
       The specification named no light level.
     - medium
     - Every corner sets 2 nA a pixel, the testbench takes the photocurrent
       from the corner, and the stretch row mean_slope_light reports 1 nA and
       4 nA. The datasheet states the band of light over which the slope
       holds.
     - mean_slope_light in ``signoff run`` with the corner rows (step 2), and
       the light sweep of the datasheet (step 4). The row was not run here,
       and the sweep is not built yet.
   * - R5
     - The ladder error left out the resistor heads. Each head is about
       221 Ω with 6.3 %·µm/√w mismatch, which puts the error at the middle
       tap near 0.11 % of the span (1σ) rather than 0.07 %. A ladder-only
       Monte Carlo of 48 seeds gave 0.105 %. A head is also at least 2.16 µm
       long.
     - medium
     - The error is quoted with the heads (the architecture, section Sizing),
       and RA and RB share one centre head, which halves the number of heads.
     - A ladder-only mismatch run against the hand calculation. Not built
       yet, step 2.
   * - R6
     - The plan expected LVS to see a missing guard ring as an open body or
       collector. In the column the substrate is one net tapped by every other
       pixel, so LVS sees no change when one ring is left out.
     - medium
     - The ring check is the only gate for a missing ring, and the fault
       guard_ring_removed must fail it.
     - The guard_ring_removed fault against the ring check, and the ring
       check's own tests. Neither is committed at 920695c, and both belong
       to step 1.
   * - R7
     - A tanh model of the follower with the physical κ of about 0.7 misses
       the extracted mean-mode output by 1.2 % of the span, over the 1 % row.
     - medium
     - κ and the offset of the Verilog-A model are fitted to the extracted
       column at tt and the fit is recorded. A fitted κ of 0.4 to 0.5 agrees
       within 0.7 %.
     - model_mean_error and model_median_error in ``signoff run``. Not built
       yet, with the Verilog-A model in step 3.
   * - S1
     - The plan gives the photoreceptor no light-collecting area, and metal or
       fill may cover the well. The pixel drawn at 920695c leaves 1.00 µm² of
       its 1.66 µm² well free of li1 and metal (OUT on metal 2 crosses it),
       so at 0.4 A/W it needs 5000 W/m² on the chip for 2 nA and gives 0.4 pA
       to 4 pA in indoor light of 1 W/m² to 10 W/m². Even a 3.5 by 3.5 µm
       well needs 408 W/m². The sizing study gives a mean-mode slope of 0.508
       to 0.605 at 50 pA and 0.370 to 0.509 at 5 pA, each outside the window
       at three corners. DRC, LVS, the ring check and the rows cannot see
       what covers the well, because the testbench injects the current at PH.
       The case holds, and the drawn well is smaller than the case assumed.
     - high
     - The pnp description names a light window of exposed base well (its
       light_window margin, left at 0 in the design at 920695c). The window
       lies inside the pixel outline, so it is counted in pixel_area, and no
       route may cross it. The irradiance at which it collects 2 nA is stated
       with it and in the datasheet. The generator is to cover the window
       with FILLOBSFOM, FILLOBSPOLY and FILLOBSM1 to FILLOBSM5, and a window
       check fails on any li1, metal 1 to metal 5 or fill shape over it, on
       the cell and on the filled layout (Light window of the photoreceptor,
       section Light window). No limit changes.
     - The area measurement, the calculation and the two low-light sizing
       runs in Light window of the photoreceptor, sections Pixel as drawn,
       Irradiance for 2 nA and Slope at low light. The window check and a
       generator test of the window are not built yet, and come with the
       pixel in step 1.
   * - S2
     - Random offsets of the pair and the mirror add a random term to the
       mean-mode slope that no row sees, because mean_slope runs without
       mismatch and mean_deviation_mc removes the fitted slope. With 40
       mismatch samples the slope σ is 0.0110 at ss_hot and 0.0129 at
       ff_cold, a little above the hand estimate of 0.009. The 3σ band is
       0.425 to 0.491 at ss_hot and 0.507 to 0.584 at ff_cold, and 10 and 13
       of 40 samples fall outside 0.45 to 0.55. At tt every sample is inside.
       The case holds.
     - high
     - None by sizing. Pair 8/20, mirror 12.5/20 and both together keep the
       nominal slopes within 0.456 to 0.544 over the five corners and cut σ as
       one over the square root of the gate area, to 0.0066 and 0.0077 at best,
       which still leaves 8 and 10 of 40 samples outside. A band inside the
       window needs σ of about 0.002, some 35 to 40 times the gate area. The
       pixel keeps its sizing and no limit changes. A 3σ slope row at ss_hot
       and ff_cold, if it is added, stands in signoff/pending until the column
       has a gain trim or calibration, such as the calibration maps of step 6
       (Mean-mode slope under mismatch, section What follows for the
       specification).
     - ``python3 studies/slope_mismatch/slope_mismatch.py`` for the chosen
       sizing and each attempt, with the nominal sizing study for the five
       corners (Mean-mode slope under mismatch, sections Results at the chosen
       sizing and Sizing attempts). This study runs outside CI.

Every run named in the rows used fixed seeds, one thread and one folder for
each ngspice run, and at most three runs at a time. The nominal sizing run
quoted in R2 is ``python3 /work/shared/studies/column_sizing/sizing.py --wn 4.8 --ln 12 --wp 7.5 --lp 12 --seeds 0 --jobs 3``.
