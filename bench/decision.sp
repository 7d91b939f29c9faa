* ==============================================================================
* decision.sp : slice decision time at 1 mV overdrive, taps 1, 4 and 7
* ==============================================================================

.include $ROOT/spice/habix_ladder.spice
.include $ROOT/spice/habix_clkgen.spice
.include $ROOT/spice/habix_bias.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies, references and ladder
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vrefp  refp_s 0      1.05
vrefn  refn_s 0      0.55
rrefp  refp_s refp   50
rrefn  refn_s refn   50
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 habix_ladder

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------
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
* Each input starts 2 mV past the level under test, on the side of the answer
* that is wanted, steps to 2 mV on the other side for the history decision, and
* then to the level under test. Steps land on CLK falling edges and reach the
* slice through 250 ohm into 1 pF, which settles within the half cycle to 10 uV.
vh1    h1     0      dc 0.6125
vp1    p1     h1     pulse(0 0 3.475n 50p 50p 20n 40n)
vs1    s1     p1     pulse(0 0 8.475n 50p 50p 20n 40n)
rs1    s1     in1    250
cin1   in1    0      1p
xs1    vdd 0 in1 tap1 bias ck ckb out1 habix_slice
cout1  out1   0      16f

vh4    h4     0      dc 0.8
vp4    p4     h4     pulse(0 0 3.475n 50p 50p 20n 40n)
vs4    s4     p4     pulse(0 0 8.475n 50p 50p 20n 40n)
rs4    s4     in4    250
cin4   in4    0      1p
xs4    vdd 0 in4 tap4 bias ck ckb out4 habix_slice
cout4  out4   0      16f

vh7    h7     0      dc 0.9875
vp7    p7     h7     pulse(0 0 3.475n 50p 50p 20n 40n)
vs7    s7     p7     pulse(0 0 8.475n 50p 50p 20n 40n)
rs7    s7     in7    250
cin7   in7    0      1p
xs7    vdd 0 in7 tap7 bias ck ckb out7 habix_slice
cout7  out7   0      16f

* ------------------------------------------------------------------------------
* Trip search and timing
* ------------------------------------------------------------------------------
* A trial is two decisions, at CLK edges 1 ns and 6 ns. The first sees the input
* 2 mV on the other side of the level under test, so the second must flip the
* output. Rising and falling trip points are searched apart, because the memory
* of the last decision moves them.
.control
save v(ck) v(vdd) v(out1) v(out4) v(out7)
let tap1 = 0.6125
let tap4 = 0.8
let tap7 = 0.9875
let worst = 0
let faults = 0

foreach sign 1 -1
  let sense = $sign
  let preset = sense * 0.002
  let back = -sense * 0.004
  let jump = sense * 0.002
  let lo1 = tap1 - 0.04
  let hi1 = tap1 + 0.04
  let lo4 = tap4 - 0.04
  let hi4 = tap4 + 0.04
  let lo7 = tap7 - 0.04
  let hi7 = tap7 + 0.04

  * bisection, 12 steps over 80 mV
  let step = 0
  while step < 12
    let x1 = (lo1 + hi1) / 2
    let level = x1 + preset
    alter vh1 dc = $&level
    alter @vp1[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
    alter @vs1[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
    let x4 = (lo4 + hi4) / 2
    let level = x4 + preset
    alter vh4 dc = $&level
    alter @vp4[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
    alter @vs4[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
    let x7 = (lo7 + hi7) / 2
    let level = x7 + preset
    alter vh7 dc = $&level
    alter @vp7[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
    alter @vs7[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
    tran 10p 13.5n
    let half = v(vdd)[0] / 2
    let last = length(v(ck)) - 1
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

  * decision 1 mV past the trip point
  let trip1 = (lo1 + hi1) / 2
  let level = trip1 + sense * 0.001 + preset
  alter vh1 dc = $&level
  alter @vp1[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
  alter @vs1[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
  let trip4 = (lo4 + hi4) / 2
  let level = trip4 + sense * 0.001 + preset
  alter vh4 dc = $&level
  alter @vp4[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
  alter @vs4[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
  let trip7 = (lo7 + hi7) / 2
  let level = trip7 + sense * 0.001 + preset
  alter vh7 dc = $&level
  alter @vp7[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
  alter @vs7[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
  tran 10p 13.5n
  let half = v(vdd)[0] / 2
  let last = length(v(ck)) - 1

  * A measure that finds no crossing leaves its vector as it was, so each
  * starts negative and an output that never crossed counts as a fault.
  let tck = -1
  let tout1 = -1
  let tout4 = -1
  let tout7 = -1
  meas tran tck when v(ck)=$&half rise=3
  meas tran tout1 when v(out1)=$&half cross=last
  meas tran mid1 find v(out1) at=10.5n
  let final = (v(out1)[last] - half) * sense
  let history = (half - mid1) * sense
  let delay = (tout1 - tck) * 1e9
  set final1 = "$&final"
  set history1 = "$&history"
  set delay1 = "$&delay"
  meas tran tout4 when v(out4)=$&half cross=last
  meas tran mid4 find v(out4) at=10.5n
  let final = (v(out4)[last] - half) * sense
  let history = (half - mid4) * sense
  let delay = (tout4 - tck) * 1e9
  set final4 = "$&final"
  set history4 = "$&history"
  set delay4 = "$&delay"
  meas tran tout7 when v(out7)=$&half cross=last
  meas tran mid7 find v(out7) at=10.5n
  let final = (v(out7)[last] - half) * sense
  let history = (half - mid7) * sense
  let delay = (tout7 - tck) * 1e9
  set final7 = "$&final"
  set history7 = "$&history"
  set delay7 = "$&delay"
  setplot const
  destroy all

  * the output must have flipped in the last decision
  let delay = $delay1
  if $final1 < 0 | $history1 < 0 | delay <= 0
    let faults = faults + 1
  end
  if delay > worst
    let worst = delay
  end
  let delay = $delay4
  if $final4 < 0 | $history4 < 0 | delay <= 0
    let faults = faults + 1
  end
  if delay > worst
    let worst = delay
  end
  let delay = $delay7
  if $final7 < 0 | $history7 < 0 | delay <= 0
    let faults = faults + 1
  end
  if delay > worst
    let worst = delay
  end
  let offset1 = (trip1 - tap1) * 1000
  let delay1 = $delay1
  let offset4 = (trip4 - tap4) * 1000
  let delay4 = $delay4
  let offset7 = (trip7 - tap7) * 1000
  let delay7 = $delay7
  if sense > 0
    echo "trip_tap1_rise_mv = $&offset1"
    echo "delay_tap1_rise_ns = $&delay1"
    echo "trip_tap4_rise_mv = $&offset4"
    echo "delay_tap4_rise_ns = $&delay4"
    echo "trip_tap7_rise_mv = $&offset7"
    echo "delay_tap7_rise_ns = $&delay7"
  else
    echo "trip_tap1_fall_mv = $&offset1"
    echo "delay_tap1_fall_ns = $&delay1"
    echo "trip_tap4_fall_mv = $&offset4"
    echo "delay_tap4_fall_ns = $&delay4"
    echo "trip_tap7_fall_mv = $&offset7"
    echo "delay_tap7_fall_ns = $&delay7"
  end
end

if faults > 0
  echo "error: $&faults decisions did not flip one cycle after the history"
else
  echo "decision_time_ns = $&worst"
end
.endc

.end
