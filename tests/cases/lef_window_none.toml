# an nfet, which has no window
expect = { result = "pass", says = "nfet_g5v0d10v5_w1_l0p5_f1 2.480 x 2.675 um, 4 pins, 0 windows", cell = "nfet_g5v0d10v5_w1_l0p5_f1" }

[[nfet]]
w = 1.0
l = 0.5
