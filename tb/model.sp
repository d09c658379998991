* model testbench, the Verilog-A column against the extracted column

.include $ROOT/models/column_model.spice

* defaults for runs by hand, signoff writes the corner's values after these
.param photocurrent=2e-9 vdd=5

vdd vdd 0 {vdd}
vlow v0 0 2.95
vhigh vn 0 3.05
vcentre centre 0 0

xdut v0 vn out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd 0 column
xmodel v0 vn out_model ph0_model ph1_model ph2_model ph3_model ph4_model ph5_model ph6_model ph7_model ph8_model ph9_model ph10_model ph11_model ph12_model ph13_model ph14_model ph15_model ph16_model ph17_model ph18_model ph19_model ph20_model ph21_model ph22_model ph23_model ph24_model ph25_model ph26_model ph27_model ph28_model ph29_model ph30_model ph31_model vdd 0 column_model

* stimulus six pixels wide on the background, centred at v(centre) in pixels, the same at both columns
.func light(n) {photocurrent*(1 + 32/6*max(0, min(n - 15, v(centre) + 3) - max(n - 16, v(centre) - 3)))}
bph0 ph0 0 i = light(0)
bph0_model ph0_model 0 i = light(0)
bph1 ph1 0 i = light(1)
bph1_model ph1_model 0 i = light(1)
bph2 ph2 0 i = light(2)
bph2_model ph2_model 0 i = light(2)
bph3 ph3 0 i = light(3)
bph3_model ph3_model 0 i = light(3)
bph4 ph4 0 i = light(4)
bph4_model ph4_model 0 i = light(4)
bph5 ph5 0 i = light(5)
bph5_model ph5_model 0 i = light(5)
bph6 ph6 0 i = light(6)
bph6_model ph6_model 0 i = light(6)
bph7 ph7 0 i = light(7)
bph7_model ph7_model 0 i = light(7)
bph8 ph8 0 i = light(8)
bph8_model ph8_model 0 i = light(8)
bph9 ph9 0 i = light(9)
bph9_model ph9_model 0 i = light(9)
bph10 ph10 0 i = light(10)
bph10_model ph10_model 0 i = light(10)
bph11 ph11 0 i = light(11)
bph11_model ph11_model 0 i = light(11)
bph12 ph12 0 i = light(12)
bph12_model ph12_model 0 i = light(12)
bph13 ph13 0 i = light(13)
bph13_model ph13_model 0 i = light(13)
bph14 ph14 0 i = light(14)
bph14_model ph14_model 0 i = light(14)
bph15 ph15 0 i = light(15)
bph15_model ph15_model 0 i = light(15)
bph16 ph16 0 i = light(16)
bph16_model ph16_model 0 i = light(16)
bph17 ph17 0 i = light(17)
bph17_model ph17_model 0 i = light(17)
bph18 ph18 0 i = light(18)
bph18_model ph18_model 0 i = light(18)
bph19 ph19 0 i = light(19)
bph19_model ph19_model 0 i = light(19)
bph20 ph20 0 i = light(20)
bph20_model ph20_model 0 i = light(20)
bph21 ph21 0 i = light(21)
bph21_model ph21_model 0 i = light(21)
bph22 ph22 0 i = light(22)
bph22_model ph22_model 0 i = light(22)
bph23 ph23 0 i = light(23)
bph23_model ph23_model 0 i = light(23)
bph24 ph24 0 i = light(24)
bph24_model ph24_model 0 i = light(24)
bph25 ph25 0 i = light(25)
bph25_model ph25_model 0 i = light(25)
bph26 ph26 0 i = light(26)
bph26_model ph26_model 0 i = light(26)
bph27 ph27 0 i = light(27)
bph27_model ph27_model 0 i = light(27)
bph28 ph28 0 i = light(28)
bph28_model ph28_model 0 i = light(28)
bph29 ph29 0 i = light(29)
bph29_model ph29_model 0 i = light(29)
bph30 ph30 0 i = light(30)
bph30_model ph30_model 0 i = light(30)
bph31 ph31 0 i = light(31)
bph31_model ph31_model 0 i = light(31)

.control
* mean mode, 100 mV span
dc vcentre -11.2 11.2 0.2
let position = v(centre)
if length(position) = 113
  let mean_error_pct = vecmax(abs(v(out) - v(out_model)))/(v(vn)[0] - v(v0)[0])*100
  print mean_error_pct
else
  echo "Error: the mean-mode sweep did not return its 113 points"
  quit 1
end

* a median sweep that aborts leaves the mean-mode plot current, so every plot is dropped first
destroy all

* median mode, 1.6 V span
alter vlow dc = 2.2
alter vhigh dc = 3.8
dc vcentre -11.2 11.2 0.2
let position = v(centre)
if length(position) = 113
  let median_error_pct = vecmax(abs(v(out) - v(out_model)))/(v(vn)[0] - v(v0)[0])*100
  print median_error_pct
else
  echo "Error: the median-mode sweep did not return its 113 points"
  quit 1
end
.endc

.end
