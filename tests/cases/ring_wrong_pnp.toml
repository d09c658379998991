# n+ ring around a pnp
expect = { result = "fail", says = "wrong ring type, found n+" }

[ring_case]
name = "ring_wrong_pnp"
device = "pnp"
ring = "n"
gap = false
outside = false
