# refused: poly.13
expect = { result = "refused", says = "poly.13" }

[[pixel]]
sizing = "test"
pair = { w = 4.8, l = 0.4 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
