# well cleared of li and metal, light area 0.01 um2 under its 22.2 um2
expect = { result = "pass", says = "least exposed 22.20 um2 (at least 22.19)", light_area = 22.19, edit = "clear" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
