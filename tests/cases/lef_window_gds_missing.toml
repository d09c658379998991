# the pnp's LEF without its GDS
expect = { result = "fail", says = "pnp_05v5_w0p68_window1p7: no such file", cell = "pnp_05v5_w0p68_window1p7", gds = "missing" }

[[pnp]]
window = 1.7
