.param mean_x_slope=0.5 mean_x_offset=0.3 mean_y_slope=0.45 mean_y_offset=-0.2
.param median_x_slope=0.8 median_x_offset=-0.1 median_y_slope=0.75 median_y_offset=0.2 median_bump_scale=0.5
.param gain_x=10 gain_y=12
.param bump_a_height=3.2 bump_a_centre=10 bump_a_row=0 bump_a_width=0.2
.param bump_b_height=0 bump_b_centre=0 bump_b_row=0 bump_b_width=1
.param bump_c_height=0 bump_c_centre=0 bump_c_row=0 bump_c_width=1
