# p+ ring around a pfet
expect = { result = "fail", says = "wrong ring type, found p+" }

[ring_case]
name = "ring_wrong_pfet"
device = "pfet"
ring = "p"
gap = false
outside = false
