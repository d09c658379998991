# an edge array of eight rows, whose x fan is four levels deep, so its top level once ran within met2.3b
# of the receptors' fill block

[[receptor]]
axis = "x"
window = 1.675
window_x = 1.635

[[receptor]]
axis = "y"
window = 1.675
window_x = 1.635

[[array]]
cells = ["receptor_x_window1p675_x1p635", "receptor_y_window1p675_x1p635"]
pattern = "checkerboard"
columns = 8
rows = 8

[[follower]]
pair = { w = 18.3, l = 3.0 }
mirror = { w = 28.0, l = 3.0 }
ladder = { w = 1.41, l = 2.25 }

[[edge_array]]
pair = { w = 18.3, l = 3.0 }
mirror = { w = 28.0, l = 3.0 }
ladder = { w = 1.41, l = 2.25 }
followers = 8
rows = 8

[[tile]]
receptors = "array_8x8_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635"
edge = "edge_array_8_r8_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25"
