Pixel
=====

The pixel is the tile of the centre-of-intensity column. A vertical pnp (Q1)
converts the light on its base well into its emitter current, which is the
tail current of an nfet differential pair (M1, M2) with a pfet mirror load
(M3, M4). The pair and the mirror form a follower whose plus input is the
pixel's tap on the ladder and whose output and minus input are OUT, which
every pixel of the column shares. The tap lies between two res_high_po halves
(RA, RB) that share one centre head, so the tap of pixel n sits at
(n + 0.5)/32 of the ladder span.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - LO
     - inout
     - metal 1, left edge
     - ladder end toward V0, meets HI of the pixel to the left
   * - HI
     - inout
     - metal 1, right edge
     - ladder end toward VN, meets LO of the pixel to the right
   * - OUT
     - output
     - metal 2, full width
     - follower output and minus input
   * - PH
     - input
     - metal 1, base tap
     - pnp base, where the testbench places the photocurrent stand-in
   * - VDD
     - inout, power
     - metal 1, full width
     - 5 V, pfet sources, the mirror's nwell and its n+ ring
   * - VSS
     - inout, ground
     - metal 1, full width
     - substrate, pnp collector and both p+ rings

PH lies inside the light window, which the LEF view obstructs on li1 and
metal 1 to metal 5, so a router cannot reach it. It is left unconnected on
silicon.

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

The pair and the ladder halves take the sizes of the architecture's section
Sizing. The mirror is 7.0 µm wide where that section gives 7.5 µm, at the
same length, which keeps the pixel under 500 µm² (see Area). The mirror barely
moves the slope. The column sizing study of that section gives a mean + 3σ
mean_deviation of 1.22 % at 7.0 µm and 1.21 % at 7.5 µm, over 40 mismatch
samples at tt (seeds 1 to 40, arguments ``--wn 4.8 --ln 12 --wp 7.0 --lp 12
--seeds 40``). The study's script is not part of this repository.
designs/column.toml records the choice in the pixel's ``sizing`` key.

Layout
------

designs/column.toml gives the pixel by a ``[[pixel]]`` table named pixel,
whose keys the Library cells chapter lists under Pixel. The pixel is
assembled from four library cells and merged flat: the pair
pair_nfet_w4p8_l12_f1, the mirror mirror_pfet_w7_l12_r1, the ladder segment
ladder_w1p41_l2p25_s2 and the photoreceptor pnp_05v5_w0p68_window0p3_x5p7.
The pixel generator places them, routes between them and bridges their
implants and thick-oxide marker, so a change to a library cell reaches the
pixel.

The column axis is x. The tile is 26.35 µm wide, the width of the mirror
cell, and 18.6 µm high, stacked in y as below. The heights were read from
pixel.gds built at commit 4ae2caf.

.. list-table::
   :header-rows: 1

   * - Part
     - Height (µm)
     - Set by
   * - ladder segment, with the pnp beside it
     - 2.835
     - the ladder cell's ring and its implant at the tile's bottom edge
   * - ladder ring to pair ring
     - 0.365
     - difftap.23 (0.18 µm) from the ladder's ring, which is thin, to the
       pair's thick-oxide marker, which reaches 0.185 µm below the pair's ring
   * - pair cell's ring
     - 6.105
     - the pair cell (W 4.8 µm)
   * - pair ring to mirror ring
     - 0.76
     - difftap.20
   * - mirror cell's ring
     - 8.205
     - the mirror cell (W 7.0 µm)
   * - nwell above the mirror ring
     - 0.33
     - difftap.19

The parts are placed and joined as follows.

1. The band at the bottom holds the ladder segment on the left, flipped so
   that its body strap faces the pair, and the pnp on the right. The pnp's
   light window is flat (0.3 µm across the column axis, 5.7 µm along it), so
   the pnp is no higher than the ladder cell, and its well keeps hvi.5
   (0.7 µm) from the pair's thick-oxide marker with 0.13 µm to spare.
2. LO and HI run on metal 1 along the bottom sides of the ladder's and the
   pnp's rings, which carry no mcon, from the ladder's outer heads to the tile
   edges.
3. The pair lies above the band under the thick-oxide marker. VSS runs on
   metal 1 over the bottom side of its ring and is joined to the body straps
   of the ladder and the pnp.
4. OUT runs on metal 2 in the gap that difftap.20 leaves between the pair's
   ring and the mirror's well, and is reached from the drain of M2.
5. The mirror lies above in its nwell. VDD runs on metal 1 above the mirror's
   gate metal, inside the nwell's margin, and the mirror's source reaches it
   on metal 2, because the gate metal blocks metal 1.

The tap reaches the plus gate, and the tail reaches the emitter, on metal 2.
The drain of M1 lies directly under the mirror's IN.

The light window, its fill blocks and the irradiance it needs are described
in Light window of the photoreceptor.

Area
----

The pixel's area is the bounding box of the pixel cell (pixel.area_um2),
490.11 µm². The breakdown below assigns every point of the tile to the first
part that covers it, in the order of the table. It was printed by
``$PYTHON_EXE studies/least_area/breakdown.py build/gds/pixel.gds pixel`` on
the build of commit 4ae2caf, and the script's tests run in ``make
study-test``.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
     - Share
   * - gates
     - 283.20
     - 57.8 %
   * - sources and drains
     - 9.56
     - 2.0 %
   * - rings and taps
     - 36.26
     - 7.4 %
   * - pnp well and light window
     - 21.12
     - 4.3 %
   * - ladder
     - 20.02
     - 4.1 %
   * - routing (li, metal 1, metal 2 over nothing above)
     - 46.02
     - 9.4 %
   * - spacing and empty
     - 73.93
     - 15.1 %
   * - total
     - 490.11
     -

The pixel meets pixel_area (900 µm²) and the stretch row pixel_area_stretch
(500 µm²), and the project's row pixel_area_held holds it to 500 µm², in
``signoff run signoff/column.toml`` in CI at commit 4ae2caf. With the mirror at
7.5 µm the same assembly is 26.35 by 19.1 µm, 503.29 µm², just over the
stretch row (its LEF view built from the description of designs/column.toml
with the mirror's w set to 7.5 µm, at commit 4ae2caf).

Magic's gencells of the same sizes with their guard rings, the kit's pnp cell
with the same window and two resistors for the ladder, placed side by side
without routing, come to 619.50 µm², as printed by ``$PYTHON_EXE
studies/area_versus_magic/area_study.py`` at commit 66ef20c (the study's own
page gives the whole table). The pixel was 0.787 of that sum there, and at
490.11 µm² it is 0.791.
