# a light window taller than the ladder, so the ladder's body strap lies far below the ground rail: its
# joint was drawn as a plate of large metal 1 and failed met1.3a

[pixel]
sizing = "test"
pair = { w = 9.23, l = 69.33 }
mirror = { w = 10.675, l = 35.785 }
ladder = { w = 2.85, l = 28.9 }
light_window = 7.175
