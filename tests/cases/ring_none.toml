# nfet with no ring
expect = { result = "fail", says = "not enclosed" }

[ring_case]
name = "ring_none"
device = "nfet"
ring = "none"
gap = false
outside = false
