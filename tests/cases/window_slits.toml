# well under a metal 3 grating of 0.14 um lines and 0.14 um slits, held to 5 um2
expect = { result = "fail", says = "below the light area", light_area = 5.0, edit = "grating 70/20 0.14 0.14" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
