# two pixel tables of a description that give different light areas, the smaller first
expect = { result = "fail", says = "name one with --least-um2", light_areas = [20.0, 21.0], description = "two_areas", edit = "clear" }

[[pixel]]
name = "pixel"
sizing = "window check case"
pair = { w = 4.8, l = 12.0 }
mirror = { w = 7.5, l = 12.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
