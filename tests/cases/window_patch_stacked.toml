# cleared well under the same 1 um square on metal 3, metal 4 and li, counted once
expect = { result = "pass", says = "exposed 21.20 um2", light_area = 21.2, least = 21.2, edit = ["clear", "patch 70/20 1.0", "patch 71/20 1.0", "patch 67/20 1.0"] }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
