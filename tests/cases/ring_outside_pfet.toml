# pfet drawn beside its n+ ring
expect = { result = "fail", says = "not enclosed" }

[ring_case]
name = "ring_outside_pfet"
device = "pfet"
ring = "n"
gap = false
outside = true
