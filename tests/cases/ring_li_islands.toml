# p+ ring whose cuts sit on separate li pads, joined by nothing
expect = { result = "fail", says = "not joined by li", edit = "li_islands" }

[ring_case]
name = "ring_li_islands"
device = "nfet"
ring = "p"
gap = false
outside = false
