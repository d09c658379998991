# refused: difftap.2
expect = { result = "refused", says = "difftap.2" }

[[pixel]]
sizing = "test"
pair = { w = 0.3, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
