# p+ ring around a pnp, one tap space cut out of its top side
expect = { result = "fail", says = "gap" }

[ring_case]
name = "ring_gap_pnp"
device = "pnp"
ring = "p"
gap = true
outside = false
