# the pnp's window obstructed on met5 up to 5 nm short of its bottom side
expect = { result = "fail", says = "met5 leaves 1 of 1 window open, 0.025 um2 in all", cell = "pnp_05v5_w0p68_window1p7", edit = "replace met5 -1.880 -1.880 3.120 2.560 by -1.880 -1.875 3.120 2.560" }

[[pnp]]
window = 1.7
