# a ladder and a pnp longer than the pair and the mirror: refused without a rule until the tile was
# widened to the band, and then its well ran past the mirror's ring (nwell.4)

[pixel]
sizing = "test"
pair = { w = 9.23, l = 69.33 }
mirror = { w = 10.675, l = 35.785 }
ladder = { w = 1.41, l = 90.425 }
light_window = 9.035
