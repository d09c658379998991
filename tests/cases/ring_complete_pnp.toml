# pnp inside a closed thin-oxide p+ ring
expect = { result = "pass", says = "1 pnp emitter" }

[ring_case]
name = "ring_complete_pnp"
device = "pnp"
ring = "p"
gap = false
outside = false
