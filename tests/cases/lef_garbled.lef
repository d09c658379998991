# test case of the LEF check: text that is not LEF at all
pixel 26.630 x 22.475 um
PH INPUT met1 14.845 2.315 15.075 2.965
