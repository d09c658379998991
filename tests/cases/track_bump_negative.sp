.param mean_line_slope=0.5 mean_line_offset=0.3
.param median_line_slope=0.8 median_line_offset=-0.2 median_bump_scale=0.5
.param bump_a_centre=-4 bump_a_height=0.6 bump_a_width=1
.param bump_b_centre=5 bump_b_height=-1.0 bump_b_width=1
