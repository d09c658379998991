# the pnp's LEF with text in place of its GDS
expect = { result = "fail", says = "pnp_05v5_w0p68_window1p7: not a GDSII stream", cell = "pnp_05v5_w0p68_window1p7", gds = "garbled" }

[[pnp]]
window = 1.7
