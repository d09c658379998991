# cleared well under a 1 um square of metal 3, light area 0.01 um2 past the 21.2 um2 left
expect = { result = "fail", says = "exposed 21.200 um2, below", light_area = 21.21, edit = ["clear", "patch 70/20 1.0"] }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
