# n+ ring in its own nwell around an nfet
expect = { result = "fail", says = "wrong ring type, found n+" }

[ring_case]
name = "ring_wrong_nfet"
device = "nfet"
ring = "n"
gap = false
outside = false
