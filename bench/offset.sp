* ==============================================================================
* offset.sp : slice trip points at the common modes of taps 1, 4 and 7
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and clock driver
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
xbias  vdd 0 bias habix_bias

* The four slices that this testbench leaves out, 6.4 fF of gate load on CK
* and 7.1 fF on CKB a slice, the wire estimate of habix_top for all seven
* (4 fF a clock a slice) and, on CK, the encoder branch (14 fF).
cck    ck     0      68f
cckb   ckb    0      56f

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
* The reference input is an exact tap voltage through 500 ohm into 2.4 pF, so
* ladder mismatch stays out of the comparator's offset. Each trial holds the
* input 2 mV below the level under test for one decision, then steps to it on
* the CLK falling edge, through 250 ohm into 1 pF.
vh1    h1     0      dc 0.6125
vs1    s1     h1     pulse(0 0.002 3.475n 50p 50p 20n 40n)
rs1    s1     in1    250
cin1   in1    0      1p
vr1    r1     0      dc 0.6125
rr1    r1     inr1   500
crr1   inr1   0      2.4p
xs1    vdd 0 in1 inr1 bias ck ckb out1 habix_slice
cout1  out1   0      16f

vh4    h4     0      dc 0.8
vs4    s4     h4     pulse(0 0.002 3.475n 50p 50p 20n 40n)
rs4    s4     in4    250
cin4   in4    0      1p
vr4    r4     0      dc 0.8
rr4    r4     inr4   500
crr4   inr4   0      2.4p
xs4    vdd 0 in4 inr4 bias ck ckb out4 habix_slice
cout4  out4   0      16f

vh7    h7     0      dc 0.9875
vs7    s7     h7     pulse(0 0.002 3.475n 50p 50p 20n 40n)
rs7    s7     in7    250
cin7   in7    0      1p
vr7    r7     0      dc 0.9875
rr7    r7     inr7   500
crr7   inr7   0      2.4p
xs7    vdd 0 in7 inr7 bias ck ckb out7 habix_slice
cout7  out7   0      16f

* ------------------------------------------------------------------------------
* Trip search
* ------------------------------------------------------------------------------
.control
save v(vdd) v(out1) v(out4) v(out7)
let tap1 = 0.6125
let lo1 = tap1 - 0.04
let hi1 = tap1 + 0.04
let tap4 = 0.8
let lo4 = tap4 - 0.04
let hi4 = tap4 + 0.04
let tap7 = 0.9875
let lo7 = tap7 - 0.04
let hi7 = tap7 + 0.04

* bisection, 12 steps over 80 mV
let step = 0
while step < 12
  let x1 = (lo1 + hi1) / 2
  let level = x1 - 0.002
  alter vh1 dc = $&level
  let x4 = (lo4 + hi4) / 2
  let level = x4 - 0.002
  alter vh4 dc = $&level
  let x7 = (lo7 + hi7) / 2
  let level = x7 - 0.002
  alter vh7 dc = $&level
  tran 10p 8.5n
  let half = v(vdd)[0] / 2
  let last = length(v(out1)) - 1
  let final = v(out1)[last] - half
  set final1 = "$&final"
  let final = v(out4)[last] - half
  set final4 = "$&final"
  let final = v(out7)[last] - half
  set final7 = "$&final"
  setplot const
  destroy all
  if $final1 > 0
    let hi1 = x1
  else
    let lo1 = x1
  end
  if $final4 > 0
    let hi4 = x4
  else
    let lo4 = x4
  end
  if $final7 > 0
    let hi7 = x7
  else
    let lo7 = x7
  end
  let step = step + 1
end

let offset = ((lo1 + hi1) / 2 - tap1) * 1000
echo "offset_tap1_mv = $&offset"
let offset = ((lo4 + hi4) / 2 - tap4) * 1000
echo "offset_tap4_mv = $&offset"
let offset = ((lo7 + hi7) / 2 - tap7) * 1000
echo "offset_tap7_mv = $&offset"
.endc

.end
