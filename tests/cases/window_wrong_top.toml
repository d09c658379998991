# pixel checked under a top cell it does not hold
expect = { result = "fail", says = "no cell pixel_absent", light_area = 20.0, top = "pixel_absent" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
