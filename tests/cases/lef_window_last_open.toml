# the highest of four windows left open on met4
expect = { result = "fail", says = "met4 leaves 1 of 4 windows open, 22.200 um2 in all, the first at (0.545, 17.675)-(5.545, 22.115) um", cell = "array_1x4_pnp_05v5_w0p68_window1p7", edit = "remove met4 0.545 17.675 5.545 22.115" }

[[pnp]]
window = 1.7

[[array]]
cell = "pnp_05v5_w0p68_window1p7"
columns = 1
rows = 4
