# p+ ring with 5.005 um between two cuts along its inner edge
expect = { result = "fail", says = "without a contacted cut", edit = "cut_stretch_um 5.005" }

[ring_case]
name = "ring_cut_past"
device = "nfet"
ring = "p"
gap = false
outside = false
