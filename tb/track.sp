* track testbench of the centre-of-intensity column

* defaults for runs by hand, signoff writes the corner's values after these
.param photocurrent=2e-9 vdd=5

vdd vdd 0 {vdd}
vlow v0 0 2.95
vhigh vn 0 3.05
vcentre centre 0 0
vmismatch mismatch 0 {MC_MM_SWITCH}

xdut v0 vn out ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd 0 column

* stimulus six pixels wide on the background, centred at v(centre) in pixels
bph0 ph0 0 i = {photocurrent}*(1 + 32/6*max(0, min(-15, v(centre)+3) - max(-16, v(centre)-3)))
bph1 ph1 0 i = {photocurrent}*(1 + 32/6*max(0, min(-14, v(centre)+3) - max(-15, v(centre)-3)))
bph2 ph2 0 i = {photocurrent}*(1 + 32/6*max(0, min(-13, v(centre)+3) - max(-14, v(centre)-3)))
bph3 ph3 0 i = {photocurrent}*(1 + 32/6*max(0, min(-12, v(centre)+3) - max(-13, v(centre)-3)))
bph4 ph4 0 i = {photocurrent}*(1 + 32/6*max(0, min(-11, v(centre)+3) - max(-12, v(centre)-3)))
bph5 ph5 0 i = {photocurrent}*(1 + 32/6*max(0, min(-10, v(centre)+3) - max(-11, v(centre)-3)))
bph6 ph6 0 i = {photocurrent}*(1 + 32/6*max(0, min(-9, v(centre)+3) - max(-10, v(centre)-3)))
bph7 ph7 0 i = {photocurrent}*(1 + 32/6*max(0, min(-8, v(centre)+3) - max(-9, v(centre)-3)))
bph8 ph8 0 i = {photocurrent}*(1 + 32/6*max(0, min(-7, v(centre)+3) - max(-8, v(centre)-3)))
bph9 ph9 0 i = {photocurrent}*(1 + 32/6*max(0, min(-6, v(centre)+3) - max(-7, v(centre)-3)))
bph10 ph10 0 i = {photocurrent}*(1 + 32/6*max(0, min(-5, v(centre)+3) - max(-6, v(centre)-3)))
bph11 ph11 0 i = {photocurrent}*(1 + 32/6*max(0, min(-4, v(centre)+3) - max(-5, v(centre)-3)))
bph12 ph12 0 i = {photocurrent}*(1 + 32/6*max(0, min(-3, v(centre)+3) - max(-4, v(centre)-3)))
bph13 ph13 0 i = {photocurrent}*(1 + 32/6*max(0, min(-2, v(centre)+3) - max(-3, v(centre)-3)))
bph14 ph14 0 i = {photocurrent}*(1 + 32/6*max(0, min(-1, v(centre)+3) - max(-2, v(centre)-3)))
bph15 ph15 0 i = {photocurrent}*(1 + 32/6*max(0, min(0, v(centre)+3) - max(-1, v(centre)-3)))
bph16 ph16 0 i = {photocurrent}*(1 + 32/6*max(0, min(1, v(centre)+3) - max(0, v(centre)-3)))
bph17 ph17 0 i = {photocurrent}*(1 + 32/6*max(0, min(2, v(centre)+3) - max(1, v(centre)-3)))
bph18 ph18 0 i = {photocurrent}*(1 + 32/6*max(0, min(3, v(centre)+3) - max(2, v(centre)-3)))
bph19 ph19 0 i = {photocurrent}*(1 + 32/6*max(0, min(4, v(centre)+3) - max(3, v(centre)-3)))
bph20 ph20 0 i = {photocurrent}*(1 + 32/6*max(0, min(5, v(centre)+3) - max(4, v(centre)-3)))
bph21 ph21 0 i = {photocurrent}*(1 + 32/6*max(0, min(6, v(centre)+3) - max(5, v(centre)-3)))
bph22 ph22 0 i = {photocurrent}*(1 + 32/6*max(0, min(7, v(centre)+3) - max(6, v(centre)-3)))
bph23 ph23 0 i = {photocurrent}*(1 + 32/6*max(0, min(8, v(centre)+3) - max(7, v(centre)-3)))
bph24 ph24 0 i = {photocurrent}*(1 + 32/6*max(0, min(9, v(centre)+3) - max(8, v(centre)-3)))
bph25 ph25 0 i = {photocurrent}*(1 + 32/6*max(0, min(10, v(centre)+3) - max(9, v(centre)-3)))
bph26 ph26 0 i = {photocurrent}*(1 + 32/6*max(0, min(11, v(centre)+3) - max(10, v(centre)-3)))
bph27 ph27 0 i = {photocurrent}*(1 + 32/6*max(0, min(12, v(centre)+3) - max(11, v(centre)-3)))
bph28 ph28 0 i = {photocurrent}*(1 + 32/6*max(0, min(13, v(centre)+3) - max(12, v(centre)-3)))
bph29 ph29 0 i = {photocurrent}*(1 + 32/6*max(0, min(14, v(centre)+3) - max(13, v(centre)-3)))
bph30 ph30 0 i = {photocurrent}*(1 + 32/6*max(0, min(15, v(centre)+3) - max(14, v(centre)-3)))
bph31 ph31 0 i = {photocurrent}*(1 + 32/6*max(0, min(16, v(centre)+3) - max(15, v(centre)-3)))

.control
* mean mode, 100 mV span
dc vcentre -11.2 11.2 0.2
let position = v(centre)
if length(position) = 113
  let output = (v(out) - 3.0)*32/(v(vn) - v(v0))
  let dx = position - mean(position)
  let mean_slope = mean(dx*(output - mean(output)))/mean(dx*dx)
  let mean_offset_px = mean(output) - mean_slope*mean(position)
  let mean_deviation_pct = vecmax(abs(output - mean_slope*position - mean_offset_px))/32*100
  print mean_slope
  print mean_offset_px
  print mean_deviation_pct
  setplot const
  let mismatch = dc1.mismatch[0]
else
  echo "Error: the mean-mode sweep did not return its 113 points"
  quit 1
end

* the median mode serves no mismatch row, so a mismatch sample leaves it out
if mismatch lt 0.5
  * a median sweep that aborts leaves the mean-mode plot current, and its vectors would then
  * be fitted as median mode, so every plot is dropped first
  destroy all

  * median mode, 1.6 V span
  alter vlow dc = 2.2
  alter vhigh dc = 3.8
  dc vcentre -11.2 11.2 0.2
  let position = v(centre)
  if length(position) = 113
    let output = (v(out) - 3.0)*32/(v(vn) - v(v0))
    let dx = position - mean(position)
    let median_slope = mean(dx*(output - mean(output)))/mean(dx*dx)
    let median_offset_px = mean(output) - median_slope*mean(position)
    let median_deviation_pct = vecmax(abs(output - median_slope*position - median_offset_px))/32*100
    print median_slope
    print median_deviation_pct
  else
    echo "Error: the median-mode sweep did not return its 113 points"
    quit 1
  end
end
.endc

.end
