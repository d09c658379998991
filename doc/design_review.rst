Design review findings
======================

Each finding is given as a failing case, its severity, the fix that the design
holds and the test or run that covers it. A row that is not met stands in
signoff/pending with its reason, and every other row is met or has no limit.

Column
------

The column is 32 abutted pixels, each a vertical pnp photoreceptor whose
emitter current is the tail of a five-transistor follower, with the plus input
of every follower at its tap on a res_high_po ladder and all outputs joined at
OUT. R1 to R7 are the findings of the Design review of the column
architecture, and S1 and S2 are two further findings on the column. Figures of the column's rows are those of ``signoff
run signoff/column.toml`` in CI at commit de92aab on the extracted layout (its
values are kept as doc/data/column_values_de92aab.csv). The pixel and column
GDS of that commit are byte-identical to those of commit 03eff00, where
``signoff run signoff/column.toml --only drc,lvs`` passed both cells.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Magic extracts no device from a pnp drawn under the thick-oxide marker
       (75/20), because its pnp rule takes thin-oxide p+ diffusion only, so
       every pixel would fail LVS.
     - high
     - The pnp, its nwell, base tap and collector ring are kept out of the
       marker. The well keeps 0.7 µm from the marker (hvi.5), 0.825 µm from
       5 V diffusion and 2.0 µm from the mirror's nwell (nwell.8), and the
       pnp has a thin-oxide ring of its own (hvdifftap.21).
     - LVS of the pixel and the column in ``signoff run
       signoff/column.toml --only drc,lvs`` at 03eff00, where Magic extracts
       the pnp as sky130_fd_pr__pnp_05v5_W0p68L0p68 (7 devices and 6 ports
       match in the pixel, 224 devices and 37 ports in the column). The test
       no_thick_oxide_over_the_pnp in tests/generators.rs.
   * - R2
     - A specification of three corners missed the extremes of the
       mean-mode slope (0.452 at ss, 5.5 V, 85 °C and 0.543 at ff, 4.5 V,
       −40 °C), outside the 0.475 to 0.540 that its corners showed.
     - high
     - ss_hot and ff_cold are corners of the specification, and the pair's
       W/L centres the spread.
     - mean_slope at the five corners at de92aab: 0.4551 (ss_hot) to 0.5468
       (ff_cold). The crossing runs outside CI (Corner crossings of the track
       testbench) keep every tt, ss and ff crossing inside these ends (0.4586
       to 0.5466). fs at 85 °C gives 0.439 to 0.448 and misses the row, but
       the rated process range is tt, ss and ff (Centre-of-intensity column
       datasheet, sections Rated operating range and Rated range and the
       crossings). Met. No row of signoff/pending concerns it.
   * - R3
     - At a smaller sizing the mismatch row had 0.14 % of margin (mean + 3σ
       1.86 % against 2 %), less than two standard errors of a 40-sample
       estimate.
     - medium
     - The pixel is sized with margin to the row: pair 4.8/12, mirror 7/12
       (designs/column.toml).
     - mean_deviation_mc at de92aab, held at every corner: 1.169 % to 1.332 %
       at mean + 3σ of 40 samples, 1.251 % at tt, against 2 %. Met.
   * - R4
     - The mean-mode slope follows the light level, and the specification
       named none.
     - medium
     - Every corner sets 2 nA a pixel, the testbench takes the photocurrent
       from the corner, and the stretch row mean_slope_light reports 1 nA and
       4 nA.
     - mean_slope_light at de92aab: 0.3977 to 0.5699 over the five corners,
       outside 0.45 to 0.55 at four of the ten points. It is a stretch row
       and gates nothing. The light sweep from 0.5 nA to 8 nA is given in the
       Centre-of-intensity column datasheet, section Light band.
   * - R5
     - The ladder error left out the resistor heads, about 221 Ω each with
       6.3 %·µm/√w mismatch, which puts the middle tap's error near 0.11 % of
       the span (1σ).
     - medium
     - The error is quoted with the heads, and RA and RB share one centre
       head.
     - The ladder-only mismatch run of the drawn, extracted ladder (Ladder
       mismatch at the middle taps): 0.145 % and 0.143 % of the span at
       pixels 15 and 16 over
       seeds 1 to 40, and 0.104 % and 0.105 % over seeds 41 to 240, against
       0.106 % by hand from the kit model. The 40-seed figure is 1.37 times
       the hand figure, which the 200-seed run puts down to the spread of
       that seed set.
   * - R6
     - In the column the substrate is one net, so LVS sees no change when one
       pixel's ring is left out.
     - medium
     - The project's ring check (checks/ring_check.py) is the gate for a
       missing ring.
     - The fault guard_ring_removed of signoff/column.toml, caught by ``make
       ring-check``, and the ring check's tests (tests/ring_check_test.py on
       the cases tests/cases/ring_*.toml). ring_li_islands is a listed known
       miss, because a ring whose cuts sit on separate li pads passes.
   * - R7
     - A tanh model with the physical κ of about 0.7 misses the extracted
       mean-mode output by 1.2 % of the span.
     - medium
     - κ and the offset of the Verilog-A model are fitted to the extracted
       column at tt (Verilog-A model of the pixel, section Parameters).
     - model_mean_error and model_median_error at tt at de92aab: 0.0403 % and
       0.0405 % of the span against 1 %. Met.
   * - S1
     - The column architecture gave the photoreceptor no light-collecting
       area. The least pixel left 1.0 µm² of its well free of metal, which
       needs 5000 W/m² for 2 nA at 0.4 A/W, and nothing kept metal or fill
       off the well.
     - high
     - The pixel description names a light window (extra well around the
       emitter and base tap, 0.3 µm across and 5.7 µm along the column axis)
       and the least exposed area (light_area = 20 µm², 2 nA at 250 W/m²).
       The well is covered with the kit's fill-block layers, and the window
       check (checks/window_check.py) fails when the exposed well is smaller
       than light_area or a fill block is missing. The window is counted in
       the pixel area (487.61 µm² at 03eff00).
     - ``make window-check`` on the pixel and the column, and the window
       check's tests (``make window-test``). At 03eff00 the least of the
       column's 32 wells exposes 20.58 µm², against a hand figure of
       21.320 − 0.462 − 0.116 − 0.039 − 0.125 = 20.578 µm² (well, emitter
       li, base li, base metal 1 beyond its li, and the tail on metal 2
       beyond the emitter), see Light window of the photoreceptor.
   * - S2
     - Random offsets of the pair and mirror give the mean-mode slope a
       spread that no row saw.
     - high
     - The project's row mean_slope_mc holds the slope to 0.45 to 0.55 at 3σ
       of 40 samples at ss_hot and ff_cold. It is not met, and three sizing
       attempts (pair 8/20, mirror 12.5/20, both) do not meet it either.
       The row is declared out of reach in signoff/column.toml and stands in
       signoff/pending until the column has a gain trim or calibration.
     - mean_slope_mc at de92aab: 0.427 to 0.481 at ss_hot and 0.515 to
       0.577 at ff_cold. Open. The attempts are in Mean-mode slope under
       mismatch.

Library cells
-------------

L1 to L5 are the findings of the Design review of the library cells. The run
quoted is ``signoff run signoff/library.toml`` at commit 03eff00, which ended
SIGNOFF PASS on the 62 cells of the size grid (68 cells at commit 79067c5).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - A mismatch row for the ladder at 0.5 %, taken from the column's
       figure for 64 half segments, was out of reach. The 32-segment ladder
       varies by 0.15 % of the span at its middle tap (1σ), the greatest of
       31 taps has a mean + 3σ of 0.46 % to 0.47 %, and an estimate from 40
       samples crosses 0.5 % for 15 to 21 % of seed sets. A nominal row at 0.05 % could not fail,
       because equal segments put every tap at k/32.
     - high
     - The limit of ladder_tap_error_mc is 0.6 % at 3σ of 40 samples, and
       there is no nominal row.
     - ladder_tap_error_mc with the ladder's bench tb/ladder.sp: 0.506 % of
       the span at mean + 3σ of 40 samples on the extracted
       ladder_w1p41_l2p25_s32. Met. The comparison with the hand calculation
       is in Library cells, section Ladder tap error.
   * - L2
     - A ring cell with both the inner pair's B and the ring's tie as ports,
       and a pnp array with one collector port a copy, put two ports on the
       substrate, which Magic extracts as one net, so LVS fails. An array's
       name that left out the pnp's window let two arrays share a name.
     - medium
     - A cell has one port for the substrate however many rings and taps it
       holds, and one for each well that every copy of an array shares. A cell
       built on another carries that cell's whole name, and the build refuses
       two cells of one name.
     - LVS of the four ring and seven array cells of the grid, and one body
       port in each device cell (B of the MOS and the resistor, C of the
       pnp). The tests a_given_name_shared_by_two_blocks_is_refused and
       two_columns_of_different_pairs_do_not_share_a_name in
       tests/block_names.rs.
   * - L3
     - The fault pair_width_quarter was caught by a split OUT net, not by the
       width. Pixel 7 was drawn whole at a quarter of the pair's W, so its
       rails and OUT moved, and LVS failed on 135 nets against 133 and on OUT
       losing 25 gates.
     - medium
     - The fault's pixel 7 draws M1 and M2 at a quarter of their width
       inside the ring of the full width, so the pixel's outline, rails,
       OUT, ladder heads and ports are those of every other pixel.
     - The fault item pair_width_quarter in ``signoff run
       signoff/column.toml`` at c5edfd5, caught by lvs on the width alone:
       "x7/xm1 is nfet_g5v0d10v5 W=4.8 L=12 in the schematic and W=1.2 L=12
       in the layout; x7/xm2 is nfet_g5v0d10v5 W=4.8 L=12 in the schematic
       and W=1.2 L=12 in the layout". The patched column has 164 nets and 224 devices in the
       extracted layout, as in the schematic (``signoff run
       signoff/column.toml --only lvs`` on the patched copy).
   * - L4
     - The Makefile built only designs/column.toml, and the faults rebuilt
       with the same target, so a library configuration would have found no
       layouts and, under its pending row, passed CI. The goal cells at W 1 L
       0.5 were not in the grid, and the generators stopped at an L of 20 µm.
     - medium
     - ``make`` and so every fault's build make designs/column.toml,
       designs/library.toml and designs/tile.toml, the grid holds every cell
       that a goal names, and the generators accept W 0.42 to 100 µm and L
       0.5 to 100 µm.
     - ``signoff run signoff/library.toml`` in ``make check``, with all 10
       goals met, and the sweep test (tests/sweep.rs).
   * - L5
     - The ladder's greatest tap error and the area study's measure had no
       short tests and no hand comparison, and the ladder bench was not run
       at the crossings.
     - low
     - Each measurement has short tests and a hand comparison, and the
       ladder bench is run at the crossings outside CI.
     - tests/ladder_fit_test.py (``make ladder-test``) and
       tests/area_measure_test.py (``make study-test``). The crossing run at
       commit 5d60481 (Library cells, section Ladder tap error) meets the
       row at all 56 crossings.
   * - L6
     - The manual put L up to 100 µm within the model bins, which end at
       20.2 µm.
     - low
     - The manual gives this bound and names the eight cells beyond it.
     - An ngspice operating point at tt: L 100 stops, L 20 runs.

Tile
----

T1 to T4 are the findings of the Design review of the tile, shown by short
ngspice runs of a schematic tile built from the column's followers. The run
quoted is ``signoff run signoff/tile.toml`` in CI at commit c1787ca. The GDS
of the tile and its cells at that commit are byte-identical to those of commit
03eff00.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - At 125 pA a receptor the pnp's gain is 6.7 at ss_cold against 9.6 at
       the spot's 3.68 nA, so the spot is weighted up and even an ideal
       follower's mean slope is 0.59. The schematic tile gave x_mean_slope
       0.611 at ss_cold and 0.596 at ff_cold, and no pair W/L centres a band
       from 0.497 to 0.611 in a window of 0.10.
     - high
     - The tile runs at the column's light level, 2 nA a receptor, where the
       gain ratio between the background and the spot is 1.12 at ss_cold. The
       edge followers are sized for 16 times a pixel's current, at about 16
       times the column pair's W/L and the same gate area.
     - x_mean_slope and y_mean_slope at the five corners at c1787ca, which
       miss at ss_cold (0.5511), ff_cold (0.5510) and ss_hot (0.4492) by at
       most 0.0011. Open, in signoff/pending.
   * - T2
     - With followers at the column's pitch of 26.6 µm each edge array is
       852 µm long against a receptor array of about 200 µm, so the tile is
       about 852 µm square, 709 µm² a receptor against the goal of 150 µm².
     - high
     - The edge arrays are folded into rows of followers to the receptor
       pitch (two rows in the tile), with the ladder chained through the rows
       in tap order.
     - The goal tile_area_per_receptor at c1787ca: 87.98 µm² against 150
       µm². Met.
   * - T3
     - With no mismatch the five sweeps at integer perpendicular positions see
       the same line currents, so they differed by 0.56 µV (0.0006 %) and a
       nominal spread row could not fail. It was also to run outside CI,
       where signoff could not judge it.
     - medium
     - The nominal row was dropped. The stretch row tile_sweep_spread_mc takes
       the spread at 3σ of 40 samples at tt, with half-receptor positions
       among the five sweeps, run in CI at tt.
     - tb/track2d.sp prints sweep_spread_pct from the five sweeps, and its
       tests (tests/track2d_test.py) check the spread against a hand figure.
       tile_sweep_spread_mc at c1787ca: 0.408 % against 0.3 %. It is a
       stretch row and gates nothing.
   * - T4
     - The stand-in current was not tied to the receptor's exposed well. The
       column's 21.1 µm² gives 2 nA at 237 W/m², so at the column's light a
       receptor would carry 16 times the stand-in's 125 pA.
     - low
     - The tile's light level is the column's, 2 nA a receptor, with at least
       20 µm² exposed, held by the window check.
     - ``make window-check`` on the receptor arrays of the library grid and on
       the tile. At 03eff00 the least of the tile's 1024 wells has 20.50 µm²
       exposed.

Edge followers
--------------

E1 to E3 are the findings of the Design review of the edge followers, on a
follower with a diode-connected nfet between each pair device and the tail.
The source-degenerated follower that the tile uses was chosen against them.
The run quoted is ``signoff run signoff/tile.toml -v`` at commit 79067c5.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss_cold in median mode the diode follower pulls the spot lines'
       tails to 0.26 V, and the receptors' bases fall to −0.51 V, which
       forward-biases their collector junctions.
     - high
     - The row receptor_base_margin holds every receptor's base at 0 V or
       more over every sweep at every corner (tb/track2d.sp prints
       least_base_v). The degenerated follower's resistors drop at most 9 mV
       and its wide pair has a lower Vgs than the plain pair, so the least
       base is 0.4357 V at ss_cold, against 0.3590 V for the plain follower
       on the schematic tile. Met.
     - receptor_base_margin in the run above; tests/track2d_test.py for the
       measure.
   * - E2
     - The diode follower's samples take 2.4 times as long as the plain
       follower's, about 75 minutes of CI on 2 cores.
     - high
     - No sample or sweep is cut. On the schematic tile 18 of 40 samples of
       the degenerated follower end some points in gmin stepping (about 40
       s to 270 s of processor time a sample, against about 40 s for the
       plain follower). The spec step of the run above took 691 s on this
       machine with other runs beside it. Open until a CI run on 2 cores
       gives the time.
     - CI time, given in the closing note of the issue with its run.
   * - E3
     - The diode follower's two-row fold would make the tile about 164 µm²
       a receptor against the goal of 150.
     - high
     - The degenerated follower is 12.45 by 85.52 µm and its edge array
       200.43 by 171.345 µm. The tile is 374.435 by 360.265 µm, 131.7 µm² a
       receptor (131.6 µm² in the run above, before B11). Met.
     - tile_area_per_receptor in the run above and in CI at commit 4ae2caf.

Blocks at other sizes
---------------------

B1 to B10 concern the blocks at sizes other than the project's own, and the
use of their views by a user or a router. B1 to B8 were each shown by building
the point alone and running ``signoff run --only drc,lvs`` on it at commit
1f29c33, or by the run named in the row. Every such point is a cell of the
size grid (designs/library.toml), and ``signoff run signoff/library.toml`` at
commit 03eff00 passed each in DRC, LVS, extraction and the LEF check.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - A tile of a 2 by 2 checkerboard with an edge array of pair 18.3/3,
       mirror 28/3, ladder 1.41 by 30 µm, two followers in one row failed
       LVS with VDD and VSS shorted. The turned y edge array reached below
       the x edge array, so the corner join's VDD riser ran through the VSS
       jog. A 4 by 4 tile with edge arrays of four rows shorted VSS to the
       X lines, because the x fan runs over the corner.
     - high
     - The corner join tries three routes in order (along the straps,
       through the gap between the arrays, along the diagonal) and takes the
       first whose wires keep met2.2 from each other and from all other
       metal 2, or the tile is refused naming met2.2.
     - tests/tile.rs on the cases tile_2x2_ladder30, tile_2x2_ladder20 and
       tile_4x4_rows4, and both failing tiles as grid cells.
   * - B2
     - A follower of pair 18.3/3, mirror 28/3, ladder 1.41 by 75 µm failed
       Magic's nwell.4 at x 157 µm. A follower or pixel of pair 17.695/86.73
       and mirror 11.245/11.09 failed hvi.5 and nsd/psd.5 six times. The
       mirror's nwell spans the cell with the mirror's ring as its only tap,
       and Magic checks in squares of 157.28 µm, counting a tap of the same
       well only within about 49.4 µm of the square it checks.
     - high
     - The generator adds contacted n+ taps on VDD wherever the well lies
       more than 40 µm from the ring (NWELL_TAP_REACH), and refuses a
       drawing with a well out of reach of its taps, naming nwell.4.
     - The well-reach tests in tests/generators.rs on every follower and
       pixel of the grid, and the two followers and the wide-pair pixel as
       grid cells.
   * - B3
     - An edge array of pair 18.3/3, mirror 28/3, ladder 0.35 by 2.25 µm,
       two followers in two rows failed met1.2 in both decks at (2.18,
       0.757) and (7.315, 0.757): the via pads on the narrow ladder's heads
       reach 15 nm below the heads, 0.125 µm from the metal 1 strip.
     - medium
     - The strip keeps met1.2 from the lowest metal 1 of the heads' band,
       pads included, or the array is refused naming met1.2.
     - The strip tests in tests/edge_array.rs over every ladder width and
       eight folds, and the failing array as a grid cell.
   * - B4
     - A pixel of pair 9.23/69.33, mirror 10.675/35.785, ladder 2.85 by
       28.9 µm and light window 7.175 µm failed met1.3a at (0.095, 16.905).
       The ladder's body strap was joined to the ground rail by a plate of
       65 by 12.7 µm, large metal 1 within 0.28 µm of the rail's stub and
       the pair's body strap.
     - medium
     - Where the plate would be large metal 1 (met1.3a, 3 µm), a narrow
       column joins the strap to the rail.
     - The large-metal test in tests/generators.rs on every block of the
       grid, and the failing pixel as a grid cell.
   * - B5
     - A pixel with light window 9.035 µm and ladder l 90.425 µm was
       refused with "narrow the light window along x", which names no rule.
     - low
     - No rule is broken, so the pixel is widened to the band of the ladder
       and the pnp.
     - The widening test in tests/generators.rs, and the pixel as a grid
       cell, with a pair and mirror of 2/1 and 3/2 whose band sets the
       width.
   * - B6
     - The blocks fill every light window on metal 1 to 5 in the GDS, but
       the LEF views obstructed only li1, metal 1 and metal 2, so a router
       could run metal 3 to 5 across the receptors. A routing trial of the
       column's LEF as it was put 33 wire segments over windows.
     - high
     - Every window (the nwell under the PNP marker) is obstructed on li1
       and metal 1 to metal 5 in the LEF of every cell that holds one.
     - The LEF check (``make lef-check``) fails a window left open on any
       routing layer, with its tests in ``make lef-test``. The routing study
       (studies/lef_routing, section Results) routed 70 nets across the
       column with no wire segment over a window.
   * - B7
     - The pixel, column and tile were named pixel, column and tile
       whatever their sizes, so two columns of pair W 4.8 and 6.0 µm merged
       in KLayout into one column.
     - medium
     - Blocks are array tables named from their sizes, as the library cells
       are, and the project's own keep their names through ``name``. A
       description that would write two cells of one name is refused.
     - tests/block_names.rs.
   * - B8
     - ``make`` stopped with Error 127 without OpenVAF, ``make lef-check``
       named no PDK_ROOT when it was unset, a deck that included a pair and
       its ring got "redefinition of .subckt", and ``revealspot --help``
       exited 2.
     - low
     - The views build without OpenVAF, the LEF check says that PDK_ROOT is
       not set, every SPICE file holds one subcircuit and names the files of
       those it uses, and help exits 0. The README lists the prerequisites
       and add_global_connection.
     - tests/block_names.rs, the unit test of the SPICE writer and
       ``make lef-test``.
   * - B9
     - A tile of an 8 by 8 checkerboard with an edge array of eight
       followers in eight rows failed Magic's met2.3b between x fan wires
       near the receptor edge, in a sweep of 29 tiles on the corner join of
       B1. The fan four levels deep runs within 0.28 µm of the receptors'
       fill block, which Magic reads as wide metal.
     - medium
     - The fans keep met2.3b (metal 2) and met3.3d (metal 3) from wide metal
       beside them, the fill block included, and a fan that still comes
       closer is refused naming the rule.
     - tests/tile.rs on the case tile_8x8_rows8, and the tile as a grid
       cell.
   * - B10
     - After B6, a pin that lies inside a window (the pnp's B and E, a
       receptor's B, the pixel's PH) is obstructed with it, so OpenROAD's
       router cannot reach it (DRT-0073 on the column's PH0).
     - low
     - Not fixed. The PH pins stay unconnected on silicon, and a pnp cell
       joined by a router needs its straps drawn out of the well, which
       shades the window.
     - The routing study, which routes only pins outside the windows.
   * - B11
     - Every follower and pixel of the flat window broke difftap.23: the
       pair's thick oxide stood 0.085 µm from the ladder's thin ring, where
       the rule asks 0.18 µm. The column broke it 32 times and the tile 64
       times. signoff passed them: its KLayout run reported nothing, and
       Magic's rules space thin from thick diffusion by 0.36 µm but a tap
       not at all.
     - high
     - The pair stands its thick oxide's margin plus difftap.23 above the
       band's thin rings, the ladder's and the pnp's, which adds 0.095 µm to
       the height of each such cell.
     - tests/thick_oxide.rs measures difftap.23 on every cell of the three
       descriptions, with cases just inside and at the rule. At commit
       4ae2caf a one-off KLayout spacing check of 0.18 µm on all 71 built
       GDS views found no error.
