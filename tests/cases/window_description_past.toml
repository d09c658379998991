# light area of 22.21 um2 read from a description's [[pixel]] table, cleared well
expect = { result = "fail", says = "below the light area of 22.21 um2", light_area = 22.21, description = "written", edit = "clear" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
