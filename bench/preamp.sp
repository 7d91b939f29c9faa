* ==============================================================================
* preamp.sp : preamplifier gain, time constant and headroom at three taps
* ==============================================================================

.include $ROOT/spice/habix_preamp.spice
.include $ROOT/spice/habix_comparator.spice
.include $ROOT/spice/habix_srlatch.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, bias and clock driver
* ------------------------------------------------------------------------------
* CLK is held low, so CK is low and every comparator sits in reset. That is the
* phase in which a preamplifier settles after VIN steps on the falling edge,
* and it gives the static point that the DC and AC analyses need.
vvdd   vdd    0      {vdd}
vclk   clk_s  0      dc 0
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
vddb   vdd    vb     dc 0
xbias  vb 0 bias habix_bias

* CK and CKB are held, so the load standing for the four slices that this
* testbench leaves out only sets the clock driver's static point
cck    ck     0      70f
cckb   ckb    0      70f

* ------------------------------------------------------------------------------
* Preamplifiers with their comparators
* ------------------------------------------------------------------------------
* VIN comes through 1 kohm into 1 pF and the tap through 500 ohm into 2.4 pF.
* Each preamplifier and the bias block have their own zero-volt supply probe,
* so a probe reads one tail current alone.
vs1    sx1    0      dc 0.6125 ac 1
vd1    s1     sx1    dc 0
rs1    s1     in1    1k
cin1   in1    0      1p
vr1    r1     0      dc 0.6125
rr1    r1     inr1   500
cr1    inr1   0      2.4p
vdd1   vdd    vp1    dc 0
xp1    vp1 0 in1 inr1 bias ap1 an1 habix_preamp
xc1    vdd 0 ap1 an1 ck ckb cp1 cn1 habix_comparator
xl1    vdd 0 cp1 cn1 q1 habix_srlatch
cq1    q1     0      2f

vs4    sx4    0      dc 0.8 ac 1
vd4    s4     sx4    dc 0
rs4    s4     in4    1k
cin4   in4    0      1p
vr4    r4     0      dc 0.8
rr4    r4     inr4   500
cr4    inr4   0      2.4p
vdd4   vdd    vp4    dc 0
xp4    vp4 0 in4 inr4 bias ap4 an4 habix_preamp
xc4    vdd 0 ap4 an4 ck ckb cp4 cn4 habix_comparator
xl4    vdd 0 cp4 cn4 q4 habix_srlatch
cq4    q4     0      2f

vs7    sx7    0      dc 0.9875 ac 1
vd7    s7     sx7    dc 0
rs7    s7     in7    1k
cin7   in7    0      1p
vr7    r7     0      dc 0.9875
rr7    r7     inr7   500
cr7    inr7   0      2.4p
vdd7   vdd    vp7    dc 0
xp7    vp7 0 in7 inr7 bias ap7 an7 habix_preamp
xc7    vdd 0 ap7 an7 ck ckb cp7 cn7 habix_comparator
xl7    vdd 0 cp7 cn7 q7 habix_srlatch
cq7    q7     0      2f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Headroom is the tail node less the tail device's own vdsat from BSIM, read by
* instance name, so xm3 must stay the tail. Gain and time constant come from the
* differential output over the differential gate voltage, which keeps the
* 1 kohm source out of the pole. The input capacitance is what the VIN node
* sees at 1 MHz beside its 1 pF. Hysteresis is the up-sweep trip point less the
* down-sweep one, from DC sweeps that each start from the last point's solution.
.control
set num_threads=1
let found = 0
set taps = ( 1 4 7 )

* operating point
save v(vdd) v(bias) v(xp1.tail) v(xp4.tail) v(xp7.tail) v(ap1) v(an1) v(ap4) v(an4) v(ap7) v(an7)
+ i(vdd1) i(vdd4) i(vdd7) i(vddb)
+ @m.xp1.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xp4.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xp7.xm3.msky130_fd_pr__nfet_01v8[vdsat]
op
let value = v(bias)
echo "bias_v = $&value"
let value = abs(i(vddb)) * 1e6
echo "bias_ua = $&value"
let headroom = 1e6
let current = 1e6
foreach tap $taps
  let value = abs(i(vdd{$tap})) * 1e6
  echo "current_tap{$tap}_ua = $&value"
  if value lt current
    let current = value
  end
  let value = (v(xp{$tap}.tail) - @m.xp{$tap}.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "headroom_tap{$tap}_mv = $&value"
  if value lt headroom
    let headroom = value
  end
  let value = v(xp{$tap}.tail) * 1000
  echo "tail_tap{$tap}_mv = $&value"
  let value = (v(ap{$tap}) + v(an{$tap})) / 2
  echo "cm_tap{$tap}_v = $&value"
end
echo "current_ua = $&current"

* seven preamplifiers and the bias block, the taps between taken as the mean
let value = v(vdd) * (abs(i(vddb)) + 7 / 3 * (abs(i(vdd1)) + abs(i(vdd4)) + abs(i(vdd7)))) * 1e6
echo "power_uw = $&value"
echo "headroom_mv = $&headroom"

* gain, time constant and input capacitance
destroy all
save v(s1) v(in1) v(inr1) v(ap1) v(an1) v(s4) v(in4) v(inr4) v(ap4) v(an4) v(s7) v(in7) v(inr7) v(ap7) v(an7)
ac dec 50 1e4 1e10
let gain = 1e6
let tau = 0
foreach tap $taps
  let response = mag(v(ap{$tap}) - v(an{$tap})) / mag(v(in{$tap}) - v(inr{$tap}))
  let low = -1
  meas ac low find response at=1e4
  let half = low / sqrt(2)
  let corner = -1
  meas ac corner when response=half fall=1
  let admittance = (v(s{$tap}) - v(in{$tap})) / 1000 / v(in{$tap})
  let load = imag(admittance) / (2 * pi * real(frequency)) - 1e-12
  let cin = -1
  meas ac cin find load at=1e6
  if low gt 0 and corner gt 1e4 and cin gt 0
    let found = found + 1
    let value = 1e9 / (2 * pi * corner)
    echo "gain_tap{$tap} = $&low"
    echo "tau_tap{$tap}_ns = $&value"
    let cin = cin * 1e15
    echo "cin_tap{$tap}_ff = $&cin"
    if low lt gain
      let gain = low
    end
    if value gt tau
      let tau = value
    end
  end
end
set gain = "$&gain"
set tau = "$&tau"
set found = "$&found"
set hysteresis = "0"

* hysteresis from sweeps up and down through each tap
destroy all
save v(ap1) v(an1) v(ap4) v(an4) v(ap7) v(an7)
foreach tap $taps
  dc vd{$tap} -0.04 0.04 0.00025
  let difference = v(ap{$tap}) - v(an{$tap})
  let rising = 1
  meas dc rising when difference=0 cross=1
  set rising = "$&rising"
  dc vd{$tap} 0.04 -0.04 -0.00025
  let difference = v(ap{$tap}) - v(an{$tap})
  let falling = 1
  meas dc falling when difference=0 cross=1
  let rising = $rising
  if abs(rising) lt 0.04 and abs(falling) lt 0.04
    let found = $found + 1
    set found = "$&found"
    let value = (rising - falling) * 1000
    echo "hysteresis_tap{$tap}_mv = $&value"
    let trip = rising * 1000
    echo "trip_tap{$tap}_mv = $&trip"
    let value = abs(value)
    let previous = $hysteresis
    if value gt previous
      set hysteresis = "$&value"
    end
  end
  destroy all
end

* worst of the taps, only once every measure has found its event
let found = $found
if found eq 6
  echo "gain = $gain"
  echo "tau_ns = $tau"
  echo "hysteresis_mv = $hysteresis"
end
.endc

.end
