* the stimulus centre in pixels, from the excess of the PH currents over the background
.subckt centroid ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vss position
vsense0 vss ph0 0
vsense1 vss ph1 0
vsense2 vss ph2 0
vsense3 vss ph3 0
vsense4 vss ph4 0
vsense5 vss ph5 0
vsense6 vss ph6 0
vsense7 vss ph7 0
vsense8 vss ph8 0
vsense9 vss ph9 0
vsense10 vss ph10 0
vsense11 vss ph11 0
vsense12 vss ph12 0
vsense13 vss ph13 0
vsense14 vss ph14 0
vsense15 vss ph15 0
vsense16 vss ph16 0
vsense17 vss ph17 0
vsense18 vss ph18 0
vsense19 vss ph19 0
vsense20 vss ph20 0
vsense21 vss ph21 0
vsense22 vss ph22 0
vsense23 vss ph23 0
vsense24 vss ph24 0
vsense25 vss ph25 0
vsense26 vss ph26 0
vsense27 vss ph27 0
vsense28 vss ph28 0
vsense29 vss ph29 0
vsense30 vss ph30 0
vsense31 vss ph31 0
bmoment moment vss v = (-15.5*i(vsense0) + -14.5*i(vsense1) + -13.5*i(vsense2) + -12.5*i(vsense3) +
+ -11.5*i(vsense4) + -10.5*i(vsense5) + -9.5*i(vsense6) + -8.5*i(vsense7) + -7.5*i(vsense8) +
+ -6.5*i(vsense9) + -5.5*i(vsense10) + -4.5*i(vsense11) + -3.5*i(vsense12) + -2.5*i(vsense13) +
+ -1.5*i(vsense14) + -0.5*i(vsense15) + 0.5*i(vsense16) + 1.5*i(vsense17) + 2.5*i(vsense18) +
+ 3.5*i(vsense19) + 4.5*i(vsense20) + 5.5*i(vsense21) + 6.5*i(vsense22) + 7.5*i(vsense23) +
+ 8.5*i(vsense24) + 9.5*i(vsense25) + 10.5*i(vsense26) + 11.5*i(vsense27) + 12.5*i(vsense28) +
+ 13.5*i(vsense29) + 14.5*i(vsense30) + 15.5*i(vsense31))/{photocurrent}
btotal total vss v = (i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4) + i(vsense5) +
+ i(vsense6) + i(vsense7) + i(vsense8) + i(vsense9) + i(vsense10) + i(vsense11) + i(vsense12) +
+ i(vsense13) + i(vsense14) + i(vsense15) + i(vsense16) + i(vsense17) + i(vsense18) + i(vsense19) +
+ i(vsense20) + i(vsense21) + i(vsense22) + i(vsense23) + i(vsense24) + i(vsense25) + i(vsense26) +
+ i(vsense27) + i(vsense28) + i(vsense29) + i(vsense30) + i(vsense31))/{photocurrent}
bposition position vss v = v(moment)/(v(total) - 32)
.ends

* reference column, OUT on the line 0.5 x + 0.3 pixels at either span
.subckt column v0 vn out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd vss
xcentroid ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vss position centroid
bout out vss v = (v(v0) + v(vn))/2 + (v(vn) - v(v0))/32*(0.5*v(position) + 0.3)
.ends
