# 5 V nfet inside a closed p+ substrate ring
expect = { result = "pass", says = "1 nMOS gate" }

[ring_case]
name = "ring_complete"
device = "nfet"
ring = "p"
gap = false
outside = false
