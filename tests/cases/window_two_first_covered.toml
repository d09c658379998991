# column of two pixels, the first well under metal 3 and the second clear
expect = { result = "fail", says = "below the light area", light_area = 20.0, wells = 2, least = 0.0, covered = "first", edit = "cover 70/20 first" }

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
