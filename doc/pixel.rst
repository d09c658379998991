Pixel
=====

The pixel is the tile of the centre-of-intensity column. A vertical pnp (Q1)
converts light on its base well into its emitter current, which is the tail
current of an nfet differential pair (M1, M2) with a pfet mirror load (M3,
M4). The pair and the mirror form a follower whose plus input is the pixel's
tap on the ladder and whose output and minus input are OUT, which is shared
by every pixel of the column. The tap lies between two res_high_po halves (RA,
RB) that share one centre head, so the tap of pixel n sits at (n + 0.5)/32 of
the ladder span.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - LO
     - metal 1, left edge
     - ladder end toward V0, meets HI of the pixel to the left
   * - HI
     - metal 1, right edge
     - ladder end toward VN, meets LO of the pixel to the right
   * - OUT
     - metal 2, full width
     - follower output and minus input
   * - PH
     - metal 1, base tap
     - pnp base, the photocurrent stand-in in simulation
   * - VDD
     - metal 1, full width
     - 5 V, pfet sources, mirror nwell and its n+ ring
   * - VSS
     - metal 1, full width
     - substrate, pnp collector, both p+ rings

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Size
     - Connections (d g s b, or c b e, or r0 r1 b)
   * - M1
     - sky130_fd_pr__nfet_g5v0d10v5
     - W 4.8 µm, L 12 µm
     - mirror, tap, tail, VSS
   * - M2
     - sky130_fd_pr__nfet_g5v0d10v5
     - W 4.8 µm, L 12 µm
     - OUT, OUT, tail, VSS
   * - M3
     - sky130_fd_pr__pfet_g5v0d10v5
     - W 7.0 µm, L 12 µm
     - mirror, mirror, VDD, VDD
   * - M4
     - sky130_fd_pr__pfet_g5v0d10v5
     - W 7.0 µm, L 12 µm
     - OUT, mirror, VDD, VDD
   * - Q1
     - sky130_fd_pr__pnp_05v5_W0p68L0p68
     - emitter 0.68 by 0.68 µm
     - VSS, PH, tail
   * - RA
     - sky130_fd_pr__res_high_po
     - w 1.41 µm, l 2.25 µm
     - LO, tap, VSS
   * - RB
     - sky130_fd_pr__res_high_po
     - w 1.41 µm, l 2.25 µm
     - tap, HI, VSS

The pair and the ladder are sized as in the architecture's Sizing section.
The mirror is narrowed from the architecture's 7.5 µm to 7.0 µm at the same
length, which takes the pixel below 500 µm² (see Area). The mirror barely
moves the slope, and the shared sizing study gives the same figures at 7.0 µm
as at 7.5 µm: mean_deviation at mean + 3σ of 40 samples at tt is 1.22 % for
seeds 1 to 40, against 1.21 % at 7.5 µm (``sizing.py --wn 4.8 --ln 12 --wp
7.0 --lp 12 --seeds 40``). designs/column.toml records this in its sizing
key.

Layout
------

designs/column.toml gives the pixel by a ``[[pixel]]`` table named pixel,
whose keys the Library cells chapter lists under Pixel. The pixel is assembled
from four library cells (see Library cells), merged flat into the tile: the pair pair_nfet_w4p8_l12_f1, the mirror
mirror_pfet_w7_l12_r1, the ladder segment ladder_w1p41_l2p25_s2 and the
photoreceptor pnp_05v5_w0p68_window0p3_x5p7. The pixel generator only places
them, routes between them and bridges their implants and thick-oxide marker,
so a change to a library cell reaches the pixel. The column axis is x. The tile
is 26.35 µm wide, the width of the mirror cell, and 18.505 µm high, stacked in
y as follows (commit 66ef20c).

.. list-table::
   :header-rows: 1

   * - Part
     - Height (µm)
     - Set by
   * - ladder segment, with the pnp beside it
     - 2.835
     - the ladder cell's ring and its implant at the tile's bottom edge
   * - ladder ring to pair ring
     - 0.27
     - difftap.3
   * - pair cell's ring
     - 6.105
     - the pair cell (W 4.8 µm)
   * - pair ring to mirror well
     - 0.76
     - difftap.20
   * - mirror cell's ring
     - 8.205
     - the mirror cell (W 7.0 µm)
   * - nwell above the mirror ring
     - 0.33
     - difftap.19

1. The band at the bottom holds the ladder segment on the left, flipped so that
   its body strap faces the pair, and the pnp on the right. The pnp's light
   window is flat (0.3 µm across the column axis, 5.7 µm along it), so the pnp
   is no higher than the ladder cell, and its well keeps hvi.5 (0.7 µm) from
   the pair's thick-oxide marker with 0.035 µm to spare.
2. LO and HI run on metal 1 along the bottom sides of the ladder's and the
   pnp's rings, which carry no mcon, from the ladder's outer heads to the tile
   edges.
3. The pair lies above the band under the thick-oxide marker, and VSS runs on
   metal 1 over the bottom side of its ring, joined to the body straps of the
   ladder and the pnp.
4. OUT runs on metal 2 in the gap between the pair's ring and the mirror's
   well, which difftap.20 demands anyway, and is reached from the drain of M2.
5. The mirror lies above in its nwell, and VDD runs on metal 1 above the
   mirror's gate metal, inside the nwell's margin. The mirror's source reaches
   it on metal 2, because the gate metal blocks metal 1.

The tap reaches the plus gate, and the tail reaches the emitter, on metal 2.
The drain of M1 lies directly under the mirror's IN.

Area
----

The area is the bounding box of the pixel cell (pixel.area_um2). The
breakdown below assigns every point of the tile to the first part that covers
it, in the order of the table (studies/least_area/breakdown.py, whose tests
run in ``make check``). Before is the pixel drawn before the library cells
(commit 129120b, figures from c5edfd5), after is the assembled pixel at
commit 66ef20c.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (µm²)
     - After (µm²)
   * - gates
     - 295.20
     - 283.20
   * - sources and drains
     - 10.46
     - 9.56
   * - rings and taps
     - 44.88
     - 36.26
   * - pnp well and light window
     - 22.00
     - 21.12
   * - ladder
     - 20.02
     - 20.02
   * - routing (li, metal 1, metal 2 over nothing above)
     - 28.02
     - 43.64
   * - spacing and empty
     - 177.94
     - 73.81
   * - total
     - 598.51
     - 487.61

The gain comes from three places. The library cells' rings are 0.17 µm wide
where the old pixel's were 0.29 µm. The flat window puts the pnp beside the
ladder, so the band shrinks from 5.28 µm to 2.835 µm and the empty strip beside
the old square pnp is gone. The narrower mirror takes 0.5 µm of height.
``signoff run signoff/column.toml`` at commit 66ef20c gives pixel.area_um2 and
column_area_per_pixel of 487.61 µm², which meets pixel_area (900 µm²) and the
stretch row pixel_area_stretch (500 µm²). The column configuration holds the
pixel to 500 µm² from now on in the row pixel_area_held.

Other points were weighed with their figures.

.. list-table::
   :header-rows: 1

   * - Point
     - Area (µm²)
     - Outcome
   * - assembled pixel, mirror at 7.5 µm
     - 500.78
     - every binding row met, 0.78 µm² over the stretch row (commit 66e1fdf)
   * - assembled pixel, pair 4.4/11 and mirror 6.875/11
     - 444.02
     - every binding row met, mean_deviation_mc up to 1.35 % and the
       slope under mismatch wider (0.422 to 0.488 at ss_hot); not taken
   * - ladder under the OUT and supply tracks
     - no gain
     - none of the tracks costs height
   * - pnp ring shared with the ladder's ring
     - no gain
     - the band's height is set by the ladder cell, not its width
   * - rings shared across the tile edge
     - not drawn
     - the shared side would lie outside the pixel's bounding box only if
       the pixel left its own side open, and a pixel alone must pass the ring
       check

Magic's gencells of the same sizes, with their guard rings, the kit's pnp cell
with the same window and two resistors for the ladder, placed side by side
without routing, come to 619.50 µm². The pixel is 0.787 of that sum
(studies/area_versus_magic at commit 66ef20c).
