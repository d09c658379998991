# well cleared of li and metal (5.00 by 4.44 um, 22.2 um2) held to exactly its area
expect = { result = "pass", says = "exposed 22.20 um2 of 22.20 um2", light_area = 22.2, least = 22.2, edit = "clear" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
