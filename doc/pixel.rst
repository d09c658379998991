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
     - W 7.5 µm, L 12 µm
     - mirror, mirror, VDD, VDD
   * - M4
     - sky130_fd_pr__pfet_g5v0d10v5
     - W 7.5 µm, L 12 µm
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

The sizes are those of the architecture's Sizing section, recorded in
designs/column.toml as ``sizing = "architecture"``.

Layout
------

The column axis is x. The tile is 26.63 µm wide, set by the mirror's nwell,
and is stacked in y as follows.

1. The ladder-end line on metal 1 along the bottom edge, which carries LO from
   the left edge and HI to the right edge.
2. The ladder strip and the pnp, both thin oxide. The strip runs from the left
   edge as outer head, body RA, centre head (the tap), body RB and outer head.
   Each outer head is 2.08 µm of poly beyond the resistor marker and the centre
   head is 2.0 µm, so each head's contact region is 2.16 µm long as Magic reads
   it (licon.1c and li.5). The model's l is the length of the resistor marker
   (66/13), which Magic reports as the body plus 0.16 µm.
3. The pnp lies to the right of the strip, in its own thin-oxide p+ collector
   ring, with the light window around its emitter and base tap (see Light
   window of the photoreceptor).
4. The ground rail on metal 1 over the bottom side of the pair's ring, and a
   strap from it down over the top side of the pnp's ring.
5. The pair under the thick-oxide marker, with M1 and M2 sharing the tail
   diffusion in the middle, the plus gate contacted below and the minus gate
   above, inside a p+ substrate ring.
6. OUT on metal 2 between the pair and the mirror.
7. The mirror in its nwell, with M3 and M4 sharing the VDD source, both gates
   joined by one poly bar below, inside an n+ ring, and the VDD rail on metal 1
   over the top side of the ring.

The tap reaches the plus gate, and the tail reaches the emitter, on metal 2
across the ground rail. The drains of M1 and M3 and the drains of M2 and M4
are joined by metal 1 columns that cross both rings' inner sides, which are
contacted in local interconnect only.

The pnp is thin oxide, so its nwell keeps 0.7 µm from the thick-oxide marker
(hvi.5) and 0.825 µm from 5 V diffusion, and its ring is its own (hvdifftap.21).
Between the band and the pair's ring, one p implant fills the gap, because a
gap narrower than 0.38 µm between the ladder's or the pnp ring's implant and the
pair ring's would break psdm.1. The pair ring's implant runs to both tile
edges for the same reason between neighbouring pixels.
