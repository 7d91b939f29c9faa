* ==============================================================================
* noise.sp : slice input-referred noise, a .noise estimate
* ==============================================================================

* The figure is an estimate from .noise, because ngspice devices are silent in
* a transient. The preamplifier and comparator are measured on their own
* schematics with the loads that a slice gives them. The one habix_slice is a
* clock load only. ngspice keeps the first definition of a subcircuit, which
* is the slice's own copy while the slice is a schematic.
.include ../spice/habix_preamp.spice
.include ../spice/habix_comparator.spice
.include ../spice/habix_srlatch.spice

* KLU breaks .noise in this ngspice, so the Sparse solver is selected
.options sparse

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, clock driver, bias and temperature probe
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
xbias  vdd 0 bias habix_bias

* One slice as a clock load. The three slices that this testbench leaves out
* add 6.4 fF of gate load on CK and 7.1 fF on CKB a slice, with the wire
* estimate of habix_top for all seven (4 fF a clock a slice) and, on CK, the
* encoder branch (14 fF).
vld    ld     0      dc 0.81
vldr   ldr    0      dc 0.80
xld    vdd 0 ld ldr bias ck ckb ldo habix_slice
cldo   ldo    0      16f
cck    ck     0      61f
cckb   ckb    0      49f

btemp  temp_c 0      v=temper

* ------------------------------------------------------------------------------
* Preamplifiers at the taps, comparator in reset as their load
* ------------------------------------------------------------------------------
* CK is held low, the state in which the preamplifier settles before an edge.
* The inputs are driven directly, so the source resistance adds no noise.
vrst   rst    0      dc 0
vrstb  rstb   0      dc {vdd}

vpin1  pin1   0      dc 0.6125 ac 1
vpref1 pref1  0      dc 0.6125
xp1    vdd 0 pin1 pref1 bias pap1 pan1 habix_preamp
xpl1   vdd 0 pap1 pan1 rst rstb plp1 pln1 habix_comparator

vpin4  pin4   0      dc 0.8000 ac 1
vpref4 pref4  0      dc 0.8000
xp4    vdd 0 pin4 pref4 bias pap4 pan4 habix_preamp
xpl4   vdd 0 pap4 pan4 rst rstb plp4 pln4 habix_comparator

vpin7  pin7   0      dc 0.9875 ac 1
vpref7 pref7  0      dc 0.9875
xp7    vdd 0 pin7 pref7 bias pap7 pan7 habix_preamp
xpl7   vdd 0 pap7 pan7 rst rstb plp7 pln7 habix_comparator

* ------------------------------------------------------------------------------
* Timing comparators, clocked, for the integration times
* ------------------------------------------------------------------------------
* Each is fed by its own preamplifier 0.5 mV above the tap and carries its
* slice's SR latch, output inverter and THERM load.
vti1   tis1   0      dc 0.6130
rti1   tis1   ti1    250
cti1   ti1    0      1p
vtr1   trs1   0      dc 0.6125
rtr1   trs1   tr1    500
ctr1   tr1    0      2.4p
xq1    vdd 0 ti1 tr1 bias tap1 tan1 habix_preamp
xt1    vdd 0 tap1 tan1 ck ckb top1 ton1 habix_comparator
xtl1   vdd 0 top1 ton1 tq1 habix_srlatch
xtn1   to1 tq1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp1   to1 tq1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cto1   to1    0      16f

vti4   tis4   0      dc 0.8005
rti4   tis4   ti4    250
cti4   ti4    0      1p
vtr4   trs4   0      dc 0.8000
rtr4   trs4   tr4    500
ctr4   tr4    0      2.4p
xq4    vdd 0 ti4 tr4 bias tap4 tan4 habix_preamp
xt4    vdd 0 tap4 tan4 ck ckb top4 ton4 habix_comparator
xtl4   vdd 0 top4 ton4 tq4 habix_srlatch
xtn4   to4 tq4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp4   to4 tq4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cto4   to4    0      16f

vti7   tis7   0      dc 0.9880
rti7   tis7   ti7    250
cti7   ti7    0      1p
vtr7   trs7   0      dc 0.9875
rtr7   trs7   tr7    500
ctr7   tr7    0      2.4p
xq7    vdd 0 ti7 tr7 bias tap7 tan7 habix_preamp
xt7    vdd 0 tap7 tan7 ck ckb top7 ton7 habix_comparator
xtl7   vdd 0 top7 ton7 tq7 habix_srlatch
xtn7   to7 tq7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xtp7   to7 tq7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cto7   to7    0      16f

* ------------------------------------------------------------------------------
* Noise comparators, held at the integration operating point
* ------------------------------------------------------------------------------
* CK high and CKB low, so both tails are fully on and every precharge and reset
* device is off. FP, FN, RP1 and RN1 are held at mid-swing, and the stage 2
* outputs at their reset levels, each by a DC source through an inductor.
* The inductors are 1 nH in the transient, where 1 kH stops the first time
* step, and are raised to 1 kH for .noise, open from 1 MHz up. The inputs are
* set to the preamplifier's output common mode at the tap before the runs.
vsig1  in1    0      dc 1.1 ac 1
vref1  inr1   0      dc 1.1
vck1   ck1    0      dc {vdd}
vckb1  ckb1   0      dc 0
xn1    vdd 0 in1 inr1 ck1 ckb1 nop1 non1 habix_comparator
xnl1   vdd 0 nop1 non1 nq1 habix_srlatch
vhn1   hn1    0      dc 1.4
vhp1   hp1    0      dc 0.4
lfp1   xn1.fp   hn1  1n
lfn1   xn1.fn   hn1  1n
lrp11  xn1.rp1  hp1  1n
lrn11  xn1.rn1  hp1  1n
lrp1   xn1.rp   0    1n
lrn1   xn1.rn   0    1n
lfp11  xn1.fp1  vdd  1n
lfn11  xn1.fn1  vdd  1n

vsig4  in4    0      dc 1.1 ac 1
vref4  inr4   0      dc 1.1
vck4   ck4    0      dc {vdd}
vckb4  ckb4   0      dc 0
xn4    vdd 0 in4 inr4 ck4 ckb4 nop4 non4 habix_comparator
xnl4   vdd 0 nop4 non4 nq4 habix_srlatch
vhn4   hn4    0      dc 1.4
vhp4   hp4    0      dc 0.4
lfp4   xn4.fp   hn4  1n
lfn4   xn4.fn   hn4  1n
lrp14  xn4.rp1  hp4  1n
lrn14  xn4.rn1  hp4  1n
lrp4   xn4.rp   0    1n
lrn4   xn4.rn   0    1n
lfp14  xn4.fp1  vdd  1n
lfn14  xn4.fn1  vdd  1n

vsig7  in7    0      dc 1.1 ac 1
vref7  inr7   0      dc 1.1
vck7   ck7    0      dc {vdd}
vckb7  ckb7   0      dc 0
xn7    vdd 0 in7 inr7 ck7 ckb7 nop7 non7 habix_comparator
xnl7   vdd 0 nop7 non7 nq7 habix_srlatch
vhn7   hn7    0      dc 1.4
vhp7   hp7    0      dc 0.4
lfp7   xn7.fp   hn7  1n
lfn7   xn7.fn   hn7  1n
lrp17  xn7.rp1  hp7  1n
lrn17  xn7.rn1  hp7  1n
lrp7   xn7.rp   0    1n
lrn7   xn7.rn   0    1n
lfp17  xn7.fp1  vdd  1n
lfn17  xn7.fn1  vdd  1n

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Preamplifier part. Its input-referred density is exact from .noise, because
* the preamplifier is static. The comparator samples its output, whose single
* pole passes a noise bandwidth of 1/(4 tau), so the density is integrated
* from 1 MHz to 1/(4 tau). tau is 1/(2 pi f3dB) of the differential gain in
* reset, and noise below 1 MHz moves slower than a conversion and counts as
* offset.
*
* Comparator part. Each path integrates onto its drain nodes for its
* integration time Tint, the time from CK to the moment its stage 2 output
* has moved a tenth of VDD from its reset level, and its input-referred
* density is integrated from 1 MHz to 1/(2 Tint). The path with the shorter
* Tint decides at a tap, and its figure is divided by the preamplifier's gain.
* Beside each path the bench prints the formula estimate
* 4kT gamma / ((gm/I) x I x Tint), with gamma of 2/3, gm/I of one input device
* at the held point, and I x Tint the charge that one device delivers in the
* transient. The device currents are read by instance name (xm1, xm2, xm11,
* xm12), so the model names below must follow the input pairs' types.
*
* The two parts add in quadrature, and input_noise_mv is the worst tap. A tap
* without a deciding path, gain or pole has no figure, and then neither has
* the bench.
.control
set num_threads=1
let worst = 0
let decided = 0

delete all
save v(vdd) v(ck) v(xt1.fp) v(xt1.rp) v(xt1.rp1) v(xt1.fp1) v(xt4.fp) v(xt4.rp) v(xt4.rp1) v(xt4.fp1) v(xt7.fp) v(xt7.rp) v(xt7.rp1) v(xt7.fp1)
+ @m.xt1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt1.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt1.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xt1.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xt4.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt4.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt4.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xt4.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xt7.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt7.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt7.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xt7.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5p 9n
set timing = $curplot

* clock edge of the second cycle
let supply = v(vdd)[0]
let half = supply / 2
let lowtrip = supply / 10
let hightrip = supply - lowtrip
let tck = -1
meas tran tck when v(ck)=$&half rise=2
let tend = tck + 2.5e-9

foreach tap 1 4 7
  setplot $timing

  * nMOS path: FP falls until RP has risen a tenth of VDD
  let tripn = -1
  meas tran tripn when v(xt{$tap}.rp)=$&lowtrip rise=1 td=$&tck
  let okn = tck gt 0 and tripn gt tck and tripn lt tend
  let swingn = 0
  let tintn = 1
  let imeann = 0
  if okn
    meas tran fpn find v(xt{$tap}.fp) at=$&tripn
    let ipair = @m.xt{$tap}.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xt{$tap}.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    meas tran ipairn avg ipair from=$&tck to=$&tripn
    let swingn = supply - fpn
    let tintn = tripn - tck
    let imeann = abs(ipairn)
  end

  * pMOS path: RP1 rises until FP1 has fallen a tenth of VDD
  let tripp = -1
  meas tran tripp when v(xt{$tap}.fp1)=$&hightrip fall=1 td=$&tck
  let okp = tck gt 0 and tripp gt tck and tripp lt tend
  let swingp = 0
  let tintp = 1
  let imeanp = 0
  if okp
    meas tran rpp find v(xt{$tap}.rp1) at=$&tripp
    let ipair = @m.xt{$tap}.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xt{$tap}.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
    meas tran ipairp avg ipair from=$&tck to=$&tripp
    let swingp = rpp
    let tintp = tripp - tck
    let imeanp = abs(ipairp)
  end
  set path = "$&supply $&okn $&swingn $&tintn $&imeann $&okp $&swingp $&tintp $&imeanp"

  * preamplifier output common mode, then its gain and pole
  setplot const
  delete all
  save v(pap{$tap}) v(pan{$tap})
  op
  let level = (v(pap{$tap}) + v(pan{$tap})) / 2
  set commonmode = "$&level"
  setplot const
  alter vsig{$tap} dc = $commonmode
  alter vref{$tap} dc = $commonmode
  delete all
  save v(pap{$tap}) v(pan{$tap})
  ac dec 40 1e5 1e11
  let gdiff = mag(v(pap{$tap}) - v(pan{$tap}))
  let gain = -1
  let fpole = -1
  meas ac gain find gdiff at=1e6
  let corner = gain / sqrt(2)
  meas ac fpole when gdiff=$&corner fall=1
  set pole = "$&gain $&fpole"

  * held operating point, nodes at mid-swing
  setplot const
  let pole = vector(2)
  compose pole values $pole
  let gain = pole[0]
  let fpole = pole[1]
  let path = vector(9)
  compose path values $path
  let supply = path[0]
  let okn = path[1]
  let swingn = path[2]
  let tintn = path[3]
  let imeann = path[4]
  let okp = path[5]
  let swingp = path[6]
  let tintp = path[7]
  let imeanp = path[8]
  let level = supply - swingn / 2
  alter vhn{$tap} dc = $&level
  let level = swingp / 2
  alter vhp{$tap} dc = $&level
  foreach node fp{$tap} fn{$tap} rp1{$tap} rn1{$tap} rp{$tap} rn{$tap} fp1{$tap} fn1{$tap}
    alter l$node = 1e3
  end
  delete all
  save v(temp_c) lfp{$tap}#branch lfn{$tap}#branch lrp1{$tap}#branch lrn1{$tap}#branch
  + @m.xn{$tap}.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn{$tap}.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xn{$tap}.xm11.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xn{$tap}.xm11.msky130_fd_pr__pfet_01v8_lvt[id]
  op
  let iheldn = abs(lfp{$tap}#branch) + abs(lfn{$tap}#branch)
  let iheldp = abs(lrp1{$tap}#branch) + abs(lrn1{$tap}#branch)
  let gmidn = abs(@m.xn{$tap}.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn{$tap}.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
  let gmidp = abs(@m.xn{$tap}.xm11.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xn{$tap}.xm11.msky130_fd_pr__pfet_01v8_lvt[id])
  let kt = 1.380649e-23 * (v(temp_c) + 273.15)
  set held = "$&iheldn $&iheldp $&gmidn $&gmidp $&kt"
  setplot const
  let held = vector(5)
  compose held values $held
  let kt = held[4]
  let noisen = 0
  let noisep = 0

  * nMOS path
  if okn
    let fmax = 1 / (2 * tintn)
    delete all
    noise v(xn{$tap}.fp, xn{$tap}.fn) vsig{$tap} dec 20 1e6 $&fmax
    set total = "$&inoise_total"
    setplot const
    let noisen = $total * 1000
    let formula = 1000 * sqrt(4 * kt * (2 / 3) / (held[2] * imeann / 2 * tintn))
    let value = tintn * 1e9
    echo "tint_tap{$tap}_nmos_ns = $&value"
    echo "swing_tap{$tap}_nmos_v = $&swingn"
    let value = held[0] * 1e6
    echo "ihold_tap{$tap}_nmos_ua = $&value"
    let value = imeann * 1e6
    echo "imean_tap{$tap}_nmos_ua = $&value"
    echo "noise_tap{$tap}_nmos_mv = $&noisen"
    echo "formula_tap{$tap}_nmos_mv = $&formula"
  end

  * pMOS path
  if okp
    let fmax = 1 / (2 * tintp)
    delete all
    noise v(xn{$tap}.rn1, xn{$tap}.rp1) vsig{$tap} dec 20 1e6 $&fmax
    set total = "$&inoise_total"
    setplot const
    let noisep = $total * 1000
    let formula = 1000 * sqrt(4 * kt * (2 / 3) / (held[3] * imeanp / 2 * tintp))
    let value = tintp * 1e9
    echo "tint_tap{$tap}_pmos_ns = $&value"
    echo "swing_tap{$tap}_pmos_v = $&swingp"
    let value = held[1] * 1e6
    echo "ihold_tap{$tap}_pmos_ua = $&value"
    let value = imeanp * 1e6
    echo "imean_tap{$tap}_pmos_ua = $&value"
    echo "noise_tap{$tap}_pmos_mv = $&noisep"
    echo "formula_tap{$tap}_pmos_mv = $&formula"
  end

  * preamplifier over its own noise bandwidth
  let shaped = gain gt 1 and fpole gt 1e6
  let noisepre = 0
  if shaped
    let tau = 1 / (2 * pi * fpole)
    let fmax = 1 / (4 * tau)
    delete all
    noise v(pap{$tap}, pan{$tap}) vpin{$tap} dec 20 1e6 $&fmax
    set total = "$&inoise_total"
    setplot const
    let noisepre = $total * 1000
    echo "cm_tap{$tap}_v = $commonmode"
    echo "gain_tap{$tap} = $&gain"
    let value = tau * 1e9
    echo "tau_tap{$tap}_ns = $&value"
    echo "preamp_noise_tap{$tap}_mv = $&noisepre"
  end

  * the faster comparator path decides, referred through the gain
  if shaped and (okn or okp)
    let decided = decided + 1
    if okn and tintn le tintp
      let chosen = noisen
    else
      let chosen = noisep
    end
    let referred = chosen / gain
    let total = sqrt(noisepre ^ 2 + referred ^ 2)
    echo "comparator_noise_tap{$tap}_mv = $&referred"
    echo "total_noise_tap{$tap}_mv = $&total"
    if total gt worst
      let worst = total
    end
  end
end

if decided eq 3
  echo "input_noise_mv = $&worst"
else
  echo "error: a tap had no deciding path, gain or pole"
end
.endc

.end
