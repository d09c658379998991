# the pnp's window obstructed on met4 by two rectangles 5 nm apart
expect = { result = "fail", says = "met4 leaves 1 of 1 window open, 0.022 um2 in all", cell = "pnp_05v5_w0p68_window1p7", edit = "replace met4 -1.880 -1.880 3.120 2.560 by -1.880 -1.880 0.620 2.560 0.625 -1.880 3.120 2.560" }

[[pnp]]
window = 1.7
