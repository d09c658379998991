# no GDS file at all
expect = { result = "fail", says = "no such file", gds = "missing" }
