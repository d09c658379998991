# pixel description without light_area, and no --least-um2
expect = { result = "fail", says = "gives no [[pixel]] light_area" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
