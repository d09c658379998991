# column of two pixels as drawn, both wells held to 20 um2
expect = { result = "pass", says = "2 wells", light_area = 20.0, wells = 2 }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7

[[column]]
name = "column"
pixel = "pixel"
pixels = 2
