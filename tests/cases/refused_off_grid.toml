# refused: off the 5 nm manufacturing grid
expect = { result = "refused", says = "off the 5 nm manufacturing grid" }

[[pixel]]
sizing = "test"
pair = { w = 4.8013, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
