# li fill over the whole well, which no fill block keeps off
expect = { result = "fail", says = "exposed 0.000 um2, below", light_area = 20.0, edit = "cover 56/28 every" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
