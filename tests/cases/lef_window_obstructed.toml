# the pnp as drawn, its window obstructed on every routing layer
expect = { result = "pass", says = "pnp_05v5_w0p68_window1p7 6.090 x 5.530 um, 3 pins, 1 window", cell = "pnp_05v5_w0p68_window1p7" }

[[pnp]]
window = 1.7
