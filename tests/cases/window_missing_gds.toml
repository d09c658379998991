# no GDS file at all
expect = { result = "fail", says = "no such file", light_area = 20.0, gds = "missing" }
