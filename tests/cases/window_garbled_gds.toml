# a few bytes of text where the GDS should be
expect = { result = "fail", says = "not a GDSII stream", light_area = 20.0, gds = "garbled" }
