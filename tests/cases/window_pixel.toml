# pixel as drawn, held to 20 um2 of its 22.2 um2 well
expect = { result = "pass", says = "of 22.20 um2", light_area = 20.0, wells = 1 }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
