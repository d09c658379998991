# light area of zero, which would hold the well to nothing
expect = { result = "fail", says = "not a positive area", light_area = 0.0 }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
