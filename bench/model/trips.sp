* ==============================================================================
* trips.sp : trip points of seven slices at their own ladder taps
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

* tap wiring as in habix_top
rtap1  tap1   tap1_s 20
ctap1  tap1_s 0      4f
rtap2  tap2   tap2_s 20
ctap2  tap2_s 0      4f
rtap3  tap3   tap3_s 20
ctap3  tap3_s 0      4f
rtap4  tap4   tap4_s 20
ctap4  tap4_s 0      4f
rtap5  tap5   tap5_s 20
ctap5  tap5_s 0      4f
rtap6  tap6   tap6_s 20
ctap6  tap6_s 0      4f
rtap7  tap7   tap7_s 20
ctap7  tap7_s 0      4f

* ------------------------------------------------------------------------------
* Clock driver and clock wiring as in habix_top
* ------------------------------------------------------------------------------
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
xbias  vdd 0 bias habix_bias

rck1   ck     ck_1   3
cck1   ck_1   0      4f
rck2   ck_1   ck_2   3
cck2   ck_2   0      4f
rck3   ck_2   ck_3   3
cck3   ck_3   0      4f
rck4   ck_3   ck_4   3
cck4   ck_4   0      4f
rck5   ck_4   ck_5   3
cck5   ck_5   0      4f
rck6   ck_5   ck_6   3
cck6   ck_6   0      4f
rck7   ck_6   ck_7   3
cck7   ck_7   0      4f
rckb1  ckb    ckb_1  3
cckb1  ckb_1  0      4f
rckb2  ckb_1  ckb_2  3
cckb2  ckb_2  0      4f
rckb3  ckb_2  ckb_3  3
cckb3  ckb_3  0      4f
rckb4  ckb_3  ckb_4  3
cckb4  ckb_4  0      4f
rckb5  ckb_4  ckb_5  3
cckb5  ckb_5  0      4f
rckb6  ckb_5  ckb_6  3
cckb6  ckb_6  0      4f
rckb7  ckb_6  ckb_7  3
cckb7  ckb_7  0      4f

* encoder clock branch, three dfrtp clock pins and their wire
rcke   ck     ck_enc 8
ccke   ck_enc 0      14f

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
* The first decision sees the level one ramp step below the one under test, as
* on a rising ramp, and the step lands on the CLK falling edge. Each input is
* driven through 1 ohm, so the slice's own kick stays off its input. Source vk
* is either 0 V, for the slice's own trip point, or the whole circuit's kick
* on that slice's end of the VIN wire, played back from the kick run.
vh1    h1     0      dc 0.6125
vs1    s1     h1     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK1}}
rs1    k1     in1    1
xs1    vdd 0 in1 tap1_s bias ck_1 ckb_1 out1 habix_slice
cout1  out1   0      16f

vh2    h2     0      dc 0.6750
vs2    s2     h2     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK2}}
rs2    k2     in2    1
xs2    vdd 0 in2 tap2_s bias ck_2 ckb_2 out2 habix_slice
cout2  out2   0      16f

vh3    h3     0      dc 0.7375
vs3    s3     h3     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK3}}
rs3    k3     in3    1
xs3    vdd 0 in3 tap3_s bias ck_3 ckb_3 out3 habix_slice
cout3  out3   0      16f

vh4    h4     0      dc 0.8000
vs4    s4     h4     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK4}}
rs4    k4     in4    1
xs4    vdd 0 in4 tap4_s bias ck_4 ckb_4 out4 habix_slice
cout4  out4   0      16f

vh5    h5     0      dc 0.8625
vs5    s5     h5     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK5}}
rs5    k5     in5    1
xs5    vdd 0 in5 tap5_s bias ck_5 ckb_5 out5 habix_slice
cout5  out5   0      16f

vh6    h6     0      dc 0.9250
vs6    s6     h6     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK6}}
rs6    k6     in6    1
xs6    vdd 0 in6 tap6_s bias ck_6 ckb_6 out6 habix_slice
cout6  out6   0      16f

vh7    h7     0      dc 0.9875
vs7    s7     h7     pulse(0 {{STEP}} 3.475n 50p 50p 20n 40n)
{{KICK7}}
rs7    k7     in7    1
xs7    vdd 0 in7 tap7_s bias ck_7 ckb_7 out7 habix_slice
cout7  out7   0      16f

* ------------------------------------------------------------------------------
* Trip search
* ------------------------------------------------------------------------------
* The ladder nodes are read from the operating point of the first trial, in uV
* above the 0.55 V REFN source, because echo keeps six digits and the 50 ohm
* drop is only 3 mV. A trip point that ends within one resolution of the
* search span's edge was not found, and the driver rejects it.
.control
set num_threads=1
save v(vdd) v(refp) v(refn) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
let step = {{STEP}}
foreach k 1 2 3 4 5 6 7
  let lo{$k} = 0.55 + $k * 0.0625 - {{SPAN}}
  let hi{$k} = 0.55 + $k * 0.0625 + {{SPAN}}
end

* bisection, all seven slices in each trial
let round = 0
while round < {{ROUNDS}}
  foreach k 1 2 3 4 5 6 7
    let x{$k} = (lo{$k} + hi{$k}) / 2
    let level = x{$k} - step
    alter vh{$k} dc = $&level
  end
  tran 10p 8.5n
  let half = v(vdd)[0] / 2
  let last = length(v(out1)) - 1
  if round eq 0
    foreach node refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7
      let microvolts = (v($node)[0] - 0.55) * 1e6
      echo "{$node}_uv = $&microvolts"
    end
  end
  foreach k 1 2 3 4 5 6 7
    let d{$k} = v(out{$k})[last] gt half
  end
  set decided = "$&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7"
  setplot const
  destroy all
  let decided = vector(7)
  compose decided values $decided
  foreach k 1 2 3 4 5 6 7
    let index = $k - 1
    if decided[index] gt 0
      let hi{$k} = x{$k}
    else
      let lo{$k} = x{$k}
    end
  end
  let round = round + 1
end

foreach k 1 2 3 4 5 6 7
  let trip = (lo{$k} + hi{$k}) / 2
  let millivolts = trip * 1000
  echo "trip{$k}_mv = $&millivolts"
end
.endc

.end
