# 5 V pfet inside a closed n+ ring in its nwell
expect = { result = "pass", says = "1 pMOS gate" }

[ring_case]
name = "ring_complete_pfet"
device = "pfet"
ring = "n"
gap = false
outside = false
