# complete ring case cut off after 300 bytes of its stream
expect = { result = "fail", says = "cannot read", edit = "truncate 300" }

[ring_case]
name = "ring_truncated_gds"
device = "nfet"
ring = "p"
gap = false
outside = false
