# p+ ring around an nfet, one tap space cut out of its top side
expect = { result = "fail", says = "gap" }

[ring_case]
name = "ring_gap"
device = "nfet"
ring = "p"
gap = true
outside = false
