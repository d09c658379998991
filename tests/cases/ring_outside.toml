# nfet drawn beside its p+ ring
expect = { result = "fail", says = "not enclosed" }

[ring_case]
name = "ring_outside"
device = "nfet"
ring = "p"
gap = false
outside = true
