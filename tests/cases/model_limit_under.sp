* model column 0.995 % of the span above the reference at every point
.subckt column_model v0 vn out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd vss
xcentroid ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vss position centroid
bline line vss v = (v(v0) + v(vn))/2 + (v(vn) - v(v0))/32*(0.5*v(position) + 0.3)
bout out vss v = v(line) + (v(vn) - v(v0))*0.00995
.ends
