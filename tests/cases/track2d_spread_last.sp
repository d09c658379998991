.param mean_x_slope=0.5 mean_x_offset=0.3 mean_y_slope=0.45 mean_y_offset=-0.2
.param median_x_slope=0.8 median_x_offset=-0.1 median_y_slope=0.75 median_y_offset=0.2 median_bump_scale=0.5
.param gain_x=10 gain_y=12
.param bump_a_height=0.25 bump_a_centre=-11.2 bump_a_row=10 bump_a_width=0.1
.param bump_b_height=0.4 bump_b_centre=11.2 bump_b_row=10 bump_b_width=0.1
.param bump_c_height=-0.15 bump_c_centre=11.2 bump_c_row=-5.5 bump_c_width=0.1
