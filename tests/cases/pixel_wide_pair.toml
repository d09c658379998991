# a pair wider than the mirror, whose well runs past the mirror's ring: drawn with hvi.5 and nwell.4
# errors until the well carried taps of its own

[pixel]
sizing = "test"
pair = { w = 17.695, l = 86.73 }
mirror = { w = 11.245, l = 11.09 }
ladder = { w = 1.41, l = 2.25 }
light_window = 0.3
light_window_x = 5.7
light_area = 20.0
