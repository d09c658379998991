# a pair of 2/1 and a mirror of 3/2 make a tile shorter than the ladder and the pnp: once written and
# failed LVS, then refused, and now drawn on a tile as long as the band

[pixel]
sizing = "test"
pair = { w = 2.0, l = 1.0 }
mirror = { w = 3.0, l = 2.0 }
ladder = { w = 1.41, l = 2.25 }
light_window = 1.7
light_area = 20.0
