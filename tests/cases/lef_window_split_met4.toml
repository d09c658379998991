# the pnp's window obstructed on met4 by two rectangles that meet
expect = { result = "pass", says = "pnp_05v5_w0p68_window1p7 6.090 x 5.530 um, 3 pins, 1 window", cell = "pnp_05v5_w0p68_window1p7", edit = "replace met4 -1.880 -1.880 3.120 2.560 by -1.880 -1.880 0.620 2.560 0.620 -1.880 3.120 2.560" }

[[pnp]]
window = 1.7
