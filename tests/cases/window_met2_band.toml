# metal 2 across the middle half of the well
expect = { result = "fail", says = "below the light area", light_area = 20.0, edit = "band 69/20" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
