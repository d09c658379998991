Ladder mismatch at the middle taps
==================================

The ladder of the column is 64 res_high_po halves of 1.41 by 2.25 µm, two a
pixel (RA and RB) with the tap of the pixel between them, driven in mean mode
by V0 at 2.95 V and VN at 3.05 V. The follower gates draw no current, so in DC
the tap voltages depend only on the ratios of the halves, and resistor mismatch
moves every tap from its ideal place at (n + 0.5)/32 of the span. The
extracted column names every half sky130_fd_pr__res_high_po_1p41 with l=2.25
and its body at VSS, and the kit defines that device as
sky130_fd_pr__res_high_po with w=1.41.

Hand calculation
----------------

In the kit's res_high_po subcircuit (combined continuous models) every device
is one head resistor in series with one body resistor, each with its own
mismatch term. With sw_polycd at 0 in the tt sections, the effective width is
weff = w − 0.001 = 1.409 µm and the effective length is leff = l + 0.247 =
2.497 µm. The head is rhead_ps/(weff + 0.1558) with rhead_ps = 345.83 Ω·µm,
and its relative mismatch is sw_mm_sky130_fd_pr__res_generic_po_head = 0.063
divided by √w. The body is 325 Ω/□ times leff/weff at its tnom of 30 °C, with
tc1 = 0.514e-3 /K, and its relative mismatch is
sw_mm_sky130_fd_pr__res_high_po = 0.0206 divided by √(w·l). Widths and lengths
are in µm.

.. list-table::
   :header-rows: 1

   * - Element
     - Nominal at 27 °C
     - Relative σ
     - σ
   * - head
     - 221.0 Ω
     - 5.31 %
     - 11.73 Ω
   * - body
     - 575.1 Ω
     - 1.157 %
     - 6.65 Ω
   * - half
     - 796.1 Ω
     - 1.694 %
     - 13.48 Ω

The head carries 76 % of the variance of a half, because its mismatch scales
with the width alone and does not shrink with the body's length. This is the
head of about 221 Ω with 6.3 % over √w that the design review of the column
architecture (finding R5) names.

For N = 64 halves with independent relative errors of σ each, the tap after m
halves has, to first order, an error of σ·√(p(1 − p)/N) of the span, with
p = m/N. The tap of pixel n lies after 2n + 1 halves, so pixels 15 and 16
(m = 31 and 33) both have p(1 − p) = 0.2498 and a factor of 0.0625. With
σ = 1.694 % the middle taps have a 1σ error of 0.106 % of the span, which
agrees with the 0.11 % of finding R5. Without the heads the same calculation
gives 0.072 %, close to the 0.07 % that R5 replaced.

Note that the drawing shares one centre head between RA and RB, but each
extracted half is still one kit device with its own head resistor. The model,
the simulation below and this hand figure therefore all count 64 heads.

Bench
-----

studies/ladder_mismatch/ladder_mismatch.py reads the extracted column, keeps
its 64 res_high_po_1p41 lines as they are (device names, nodes, body at VSS
and l) and refuses a netlist in which they do not form one chain from V0 to VN
with the tap of pixel n (x{n}_tap) after 2n + 1 halves. It writes a deck with
ideal sources of 2.95 V on V0 and 3.05 V on VN, VSS at ground and the taps
unloaded, solves the operating point at 27 °C and prints the error of every
tap in percent of the span (tap15_error_pct, tap16_error_pct and the rest),
against the ideal tap voltage. Seed 0 uses the tt section of the kit library
and is the nominal check. Seeds 1 and up use tt_mm with ``.option seed`` set
to the seed. Each seed is one ngspice run in its own folder
(build/ladder_mismatch/seed_N) with one thread, and four runs go at once. With
``--devices`` the same script instead feeds each of the 64 halves alone from
1 µA and prints its resistance, which checks the per-half σ directly.

The runs below were made in a clean export of commit 8789638 with the script
added, from its root, and repeated with identical output at commit fc9ed4f,
whose extracted ladder is the same::

   make build
   signoff extract signoff/column.toml column
   python3 studies/ladder_mismatch/ladder_mismatch.py
   python3 studies/ladder_mismatch/ladder_mismatch.py --first-seed 41 --seeds 200 --work build/ladder_mismatch_41_240
   python3 studies/ladder_mismatch/ladder_mismatch.py --devices --work build/ladder_mismatch_devices

Results
-------

The nominal seed puts every tap within 1e-9 % of the span of its ideal place,
and the nominal seed of the per-half run gives 796.08 Ω for every half, as the
hand calculation does. Under mismatch the per-half run (seeds 1 to 40, 2560
halves) gives a mean of 796.31 Ω and a σ of 13.73 Ω, or 1.725 %, which is
1.8 % above the hand figure of 1.694 %.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Halves below the tap
     - Hand, 1σ
     - Seeds 1 to 40, 1σ
     - Seeds 41 to 240, 1σ
   * - 0
     - 1
     - 0.026 %
     - 0.029 %
     - 0.026 %
   * - 7
     - 15
     - 0.090 %
     - 0.088 %
     - 0.090 %
   * - 15
     - 31
     - 0.106 %
     - 0.145 %
     - 0.104 %
   * - 16
     - 33
     - 0.106 %
     - 0.143 %
     - 0.105 %
   * - 24
     - 49
     - 0.090 %
     - 0.107 %
     - 0.093 %
   * - 31
     - 63
     - 0.026 %
     - 0.027 %
     - 0.026 %

All figures are in percent of the span. The largest tap error of seeds 1 to 40
is 0.351 % at pixel 15 and 0.337 % at pixel 16.

Comparison
----------

The 40 seeds of the ladder run give 0.145 % and 0.143 % at the middle taps,
1.37 times the hand figure of 0.106 %. That is well short of a factor of 2,
but it is also outside the usual spread of a σ estimated from 40 samples,
which lies between 0.78 and 1.22 times the true σ in 95 % of cases (chi-square
with 39 degrees of freedom). The 200 further seeds (41 to 240) of the same
deck give 0.104 % and 0.105 %, within 2 % of the hand figure. Taken in five
consecutive blocks of 40 seeds, the per-seed lines of that run give 0.083 % to
0.117 % at pixel 15. At pixels 0, 7 and 31, seeds 1 to 40 agree with the hand
figure as well. The per-half σ of the model and the tap errors over 200 seeds
both bear out the hand calculation, so the high middle figure of seeds 1 to 40
is taken as the spread of that seed set. No other cause was found. The design
review's own ladder run of 48 seeds gave 0.105 %.

The 1σ error of the ladder at the middle taps is 0.106 % of the span by hand,
0.104 % over seeds 41 to 240 and 0.145 % over seeds 1 to 40.

Not run
-------

Only the tt_mm section at 27 °C was run. The mismatch sections of other
processes, other temperatures and process variation (MC_PR_SWITCH) were not,
and a global shift of the sheet resistance scales every half alike and does
not move the taps. The followers' input offsets are not part of this bench.
