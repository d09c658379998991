# refused: the model offers no 1 um width
expect = { result = "refused", says = "no width of the sky130_fd_pr__res_high_po model" }

[[pixel]]
sizing = "test"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.0, l = 2.25 }
