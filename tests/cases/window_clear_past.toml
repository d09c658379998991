# well cleared of li and metal, light area 0.01 um2 past its 22.2 um2
expect = { result = "fail", says = "below the light area of 22.21 um2", light_area = 22.21, edit = "clear" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
