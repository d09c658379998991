# n+ ring around a pfet, one tap space cut out of its top side
expect = { result = "fail", says = "gap" }

[ring_case]
name = "ring_gap_pfet"
device = "pfet"
ring = "n"
gap = true
outside = false
