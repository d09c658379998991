# edge arrays of one column, whose x fan runs over the corner, so the supplies join by the diagonal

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
columns = 4
rows = 4

[[edge_array]]
pair = { w = 18.3, l = 3.0 }
mirror = { w = 28.0, l = 3.0 }
ladder = { w = 1.41, l = 2.25 }
followers = 4
rows = 4

[[tile]]
receptors = "array_4x4_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635"
edge = "edge_array_4_r4_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25"
