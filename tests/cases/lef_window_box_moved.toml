# the pnp's LEF with its ORIGIN 5 nm off the GDS cell's corner
expect = { result = "fail", says = "the LEF's box (-2.420, -2.425)-(3.670, 3.105) um is not the GDS cell's (-2.425, -2.425)-(3.665, 3.105) um", cell = "pnp_05v5_w0p68_window1p7", edit = "origin 2.420 2.425" }

[[pnp]]
window = 1.7
