# the pnp's window left open on met5
expect = { result = "fail", says = "met5 leaves 1 of 1 window open, 22.200 um2 in all, the first at (-1.880, -1.880)-(3.120, 2.560) um", cell = "pnp_05v5_w0p68_window1p7", edit = "remove met5 -1.880 -1.880 3.120 2.560" }

[[pnp]]
window = 1.7
