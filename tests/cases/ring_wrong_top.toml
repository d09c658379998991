# complete ring case checked under a top cell it does not hold
expect = { result = "fail", says = "no cell ring_absent", top = "ring_absent" }

[ring_case]
name = "ring_wrong_top"
device = "nfet"
ring = "p"
gap = false
outside = false
