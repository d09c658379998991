# refused: model bins
expect = { result = "refused", says = "model bins" }

[[pixel]]
sizing = "test"
pair = { w = 4.8, l = 100.5 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
