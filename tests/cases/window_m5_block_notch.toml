# FILLOBSM5 with a 0.2 um square cut out of the well's centre
expect = { result = "fail", says = "FILLOBSM5 leaves 0.040 um2", light_area = 20.0, edit = "notch 117/4" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
