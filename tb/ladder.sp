* ladder testbench of the 32-segment res_high_po ladder

vlow t0 0 2.2
vhigh t32 0 3.8

xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 ladder_w1p41_l2p25_s32

.control
op
let span = v(t32) - v(t0)
if length(span) = 1
  let tap_error_pct = 0
else
  echo "Error: the operating point holds no ladder ends t0 and t32"
  quit 1
end

* a tap that no device reaches is dropped from the operating point, so its vector is missing
let k = 1
while k < 32
  unlet tap
  let tap = v(t$&k)
  if length(tap) = 1
    let error = abs(tap - v(t0) - k/32*span)/span*100
    if error > tap_error_pct
      let tap_error_pct = error
    end
  else
    echo "Error: tap t$&k is missing from the operating point"
    quit 1
  end
  let k = k + 1
end
print tap_error_pct
.endc

.end
