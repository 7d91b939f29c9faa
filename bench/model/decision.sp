* ==============================================================================
* decision.sp : slice decision time against overdrive at taps 1, 4 and 7
* ==============================================================================

.include {{HEADER}}
.include {{NETLIST}}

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
* As in the decision testbench: each input starts past the level under test on
* the side of the answer wanted, steps 2 mV to the other side for the history
* decision, and then to the level under test, through 250 ohm into 1 pF.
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
* Trip search, then one trial an overdrive
* ------------------------------------------------------------------------------
* Rising and falling trip points are searched apart, because the memory of the
* last decision moves them. Every delay starts at -1 and is printed as found,
* so a decision that did not flip shows as a negative delay.
.control
set num_threads=1
save v(ck) v(vdd) v(out1) v(out4) v(out7)

foreach sign 1 -1
  let sense = $sign
  let preset = sense * 0.002
  let back = -sense * 0.004
  foreach k 1 4 7
    let lo{$k} = 0.55 + $k * 0.0625 - {{SPAN}}
    let hi{$k} = 0.55 + $k * 0.0625 + {{SPAN}}
  end
  if sense > 0
    set edge = "rise"
  else
    set edge = "fall"
  end

  * bisection
  let round = 0
  while round < {{ROUNDS}}
    foreach k 1 4 7
      let x{$k} = (lo{$k} + hi{$k}) / 2
      let level = x{$k} + preset
      let jump = sense * 0.002
      alter vh{$k} dc = $&level
      alter @vp{$k}[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
      alter @vs{$k}[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
    end
    tran 10p 13.5n
    let half = v(vdd)[0] / 2
    let last = length(v(ck)) - 1
    foreach k 1 4 7
      let d{$k} = v(out{$k})[last] gt half
    end
    set decided = "$&d1 $&d4 $&d7"
    setplot const
    destroy all
    let decided = vector(3)
    compose decided values $decided
    let index = 0
    foreach k 1 4 7
      if decided[index] gt 0
        let hi{$k} = x{$k}
      else
        let lo{$k} = x{$k}
      end
      let index = index + 1
    end
    let round = round + 1
  end
  foreach k 1 4 7
    let trip{$k} = (lo{$k} + hi{$k}) / 2
    let millivolts = trip{$k} * 1000
    echo "trip_tap{$k}_{$edge}_mv = $&millivolts"
  end

  * one decision an overdrive past the trip point
  foreach overdrive {{OVERDRIVES}}
    foreach k 1 4 7
      let jump = sense * ($overdrive * 1e-6 + 0.002)
      let level = trip{$k} - sense * 0.002
      let back = 0
      alter vh{$k} dc = $&level
      alter @vp{$k}[pulse] = [ 0 $&back 3.475n 50p 50p 20n 40n ]
      alter @vs{$k}[pulse] = [ 0 $&jump 8.475n 50p 50p 20n 40n ]
    end
    tran 10p 13.5n
    let half = v(vdd)[0] / 2
    let tck = -1
    meas tran tck when v(ck)=$&half rise=3
    foreach k 1 4 7
      let tout = -1
      meas tran tout when v(out{$k})=$&half cross=last
      let delay = -1
      if tck > 0 and tout > tck
        let delay = (tout - tck) * 1e9
      end
      echo "delay_tap{$k}_{$edge}_{$overdrive}uv_ns = $&delay"
    end
    destroy all
  end
end
.endc

.end
