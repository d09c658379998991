# cleared well under a 1 um square of metal 3, held to exactly the 21.2 um2 left
expect = { result = "pass", says = "exposed 21.20 um2", light_area = 21.2, least = 21.2, edit = ["clear", "patch 70/20 1.0"] }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
