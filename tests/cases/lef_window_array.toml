# four pnps in a column, every window obstructed
expect = { result = "pass", says = "array_1x4_pnp_05v5_w0p68_window1p7 6.090 x 22.660 um, 9 pins, 4 windows", cell = "array_1x4_pnp_05v5_w0p68_window1p7" }

[[pnp]]
window = 1.7

[[array]]
cell = "pnp_05v5_w0p68_window1p7"
columns = 1
rows = 4
