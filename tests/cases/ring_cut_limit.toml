# p+ ring with 5.000 um between two cuts along its inner edge
expect = { result = "pass", says = "1 nMOS gate", edit = "cut_stretch_um 5.0" }

[ring_case]
name = "ring_cut_limit"
device = "nfet"
ring = "p"
gap = false
outside = false
