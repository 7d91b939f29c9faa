* ==============================================================================
* preamp.sp : preamplifier time constant at taps 1, 4 and 7
* ==============================================================================

.include {{HEADER}}
.include {{NETLIST}}

* ------------------------------------------------------------------------------
* Supply, bias and clock driver
* ------------------------------------------------------------------------------
* CLK is held low, so every comparator sits in reset. A ramp step lands on the
* CLK falling edge and the preamplifier settles through the reset half cycle,
* so this is the load that the model's filter must see.
vvdd   vdd    0      {vdd}
vclk   clk_s  0      dc 0
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
xbias  vdd 0 bias habix_bias

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
* Each input steps from 1 mV below its tap to 1 mV above it at 5 ns, through
* 1 ohm so the source adds no pole of its own. The tap side stands for a
* ladder tap and its MIM capacitor.
vh1    h1     0      dc 0.6115
vs1    s1     h1     pulse(0 {{STEP}} 4.975n 50p 50p 40n 80n)
rs1    s1     in1    1
vt1    t1     0      dc 0.6125
rt1    t1     ref1   500
ct1    ref1   0      2.4p
xs1    vdd 0 in1 ref1 bias ck ckb out1 habix_slice
cout1  out1   0      16f

vh4    h4     0      dc 0.7990
vs4    s4     h4     pulse(0 {{STEP}} 4.975n 50p 50p 40n 80n)
rs4    s4     in4    1
vt4    t4     0      dc 0.8000
rt4    t4     ref4   500
ct4    ref4   0      2.4p
xs4    vdd 0 in4 ref4 bias ck ckb out4 habix_slice
cout4  out4   0      16f

vh7    h7     0      dc 0.9865
vs7    s7     h7     pulse(0 {{STEP}} 4.975n 50p 50p 40n 80n)
rs7    s7     in7    1
vt7    t7     0      dc 0.9875
rt7    t7     ref7   500
ct7    ref7   0      2.4p
xs7    vdd 0 in7 ref7 bias ck ckb out7 habix_slice
cout7  out7   0      16f

* ------------------------------------------------------------------------------
* Step response
* ------------------------------------------------------------------------------
* The time constant is the time from the input's mid edge to 63 % of the
* output's settled change. Every figure starts at -1, so a measure that found
* no event prints a value that the model bench rejects.
.control
set num_threads=1
save v(xs1.ap) v(xs1.an) v(xs4.ap) v(xs4.an) v(xs7.ap) v(xs7.an)
tran 10p {{STOP}}
foreach k 1 4 7
  let out{$k} = v(xs{$k}.ap) - v(xs{$k}.an)
  let before = -1
  let after = -1
  let early = -1
  meas tran before find out{$k} at=4.9n
  meas tran early find out{$k} at={{EARLY}}
  meas tran after find out{$k} at={{SETTLED}}
  let change = after - before
  let level = before + 0.6321 * change
  let t63 = -1
  meas tran t63 when out{$k}=$&level td=5n cross=1
  let tau = -1
  if t63 > 5n
    let tau = (t63 - 5n) * 1e9
  end
  let gain = change / {{STEP}}
  let drift = (after - early) * 1e6
  echo "tau_tap{$k}_ns = $&tau"
  echo "gain_tap{$k} = $&gain"
  echo "drift_tap{$k}_uv = $&drift"
end
.endc

.end
