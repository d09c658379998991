# pnp drawn beside its p+ ring
expect = { result = "fail", says = "not enclosed" }

[ring_case]
name = "ring_outside_pnp"
device = "pnp"
ring = "p"
gap = false
outside = true
