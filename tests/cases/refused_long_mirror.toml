# refused: the pfet's gate is past its model's longest bin
expect = { result = "refused", says = "outside the sky130_fd_pr__pfet_g5v0d10v5 model bins" }

[[pixel]]
sizing = "test"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 100.5 }
ladder = { w = 1.41, l = 2.25 }
