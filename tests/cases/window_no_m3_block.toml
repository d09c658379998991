# FILLOBSM3 left out of the pixel
expect = { result = "fail", says = "FILLOBSM3 leaves 22.200 um2", light_area = 20.0, edit = "drop_layer 107/24" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
