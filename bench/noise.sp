* ==============================================================================
* noise.sp : slice input-referred noise, an estimate from .noise
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and clock driver for the timing slices
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
cck    ck     0      60f
cckb   ckb    0      60f

* ------------------------------------------------------------------------------
* Tap 1
* ------------------------------------------------------------------------------
* timing slice, clocked, for the integration times
vti1   tis1   0      dc 0.6130
rti1   tis1   ti1    250
cti1   ti1    0      1p
vtr1   trs1   0      dc 0.6125
rtr1   trs1   tr1    500
ctr1   tr1    0      2.4p
xt1    vdd 0 ti1 tr1 ck ckb to1 habix_slice
cto1   to1    0      16f

* noise slice, clocks held at DC so both preamplifiers sit at mid-integration
vsig1  sig1   0      dc 0.6125 ac 1
rsig1  sig1   in1    250
vref1  ref1   0      dc 0.6125
rref1  ref1   inr1   500
vck1   ck1    0      dc 1
vckb1  ckb1   0      dc 0.8
xn1    vdd 0 in1 inr1 ck1 ckb1 no1 habix_slice
cno1   no1    0      16f

* ------------------------------------------------------------------------------
* Tap 4
* ------------------------------------------------------------------------------
* timing slice, clocked, for the integration times
vti4   tis4   0      dc 0.8005
rti4   tis4   ti4    250
cti4   ti4    0      1p
vtr4   trs4   0      dc 0.8000
rtr4   trs4   tr4    500
ctr4   tr4    0      2.4p
xt4    vdd 0 ti4 tr4 ck ckb to4 habix_slice
cto4   to4    0      16f

* noise slice, clocks held at DC so both preamplifiers sit at mid-integration
vsig4  sig4   0      dc 0.8000 ac 1
rsig4  sig4   in4    250
vref4  ref4   0      dc 0.8000
rref4  ref4   inr4   500
vck4   ck4    0      dc 1
vckb4  ckb4   0      dc 0.8
xn4    vdd 0 in4 inr4 ck4 ckb4 no4 habix_slice
cno4   no4    0      16f

* ------------------------------------------------------------------------------
* Tap 7
* ------------------------------------------------------------------------------
* timing slice, clocked, for the integration times
vti7   tis7   0      dc 0.9880
rti7   tis7   ti7    250
cti7   ti7    0      1p
vtr7   trs7   0      dc 0.9875
rtr7   trs7   tr7    500
ctr7   tr7    0      2.4p
xt7    vdd 0 ti7 tr7 ck ckb to7 habix_slice
cto7   to7    0      16f

* noise slice, clocks held at DC so both preamplifiers sit at mid-integration
vsig7  sig7   0      dc 0.9875 ac 1
rsig7  sig7   in7    250
vref7  ref7   0      dc 0.9875
rref7  ref7   inr7   500
vck7   ck7    0      dc 1
vckb7  ckb7   0      dc 0.8
xn7    vdd 0 in7 inr7 ck7 ckb7 no7 habix_slice
cno7   no7    0      16f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Each preamplifier is an integrator over its integration time Tint, so its
* input-referred density is integrated from 1 MHz to 1/(2 Tint). Below 1 MHz the
* noise moves slower than a conversion and is taken as offset. The figure at a
* tap is the noise of the path that reaches stage 2 first, because that path
* sets the decision. The held clocks bias the precharge devices as loads, whose
* noise is counted too, so the estimate is high. A path that does not reach
* stage 2 within the half cycle does not decide, and its noise is not run.
.control
set num_threads=1
let worst = 0

* integration times: FP falling and RP1 rising 0.75 V after CK
save v(ck) v(vdd) v(xt1.xcomp.fp) v(xt1.xcomp.rp1) v(xn1.xcomp.fp) v(xn1.xcomp.rp1) v(xt4.xcomp.fp) v(xt4.xcomp.rp1) v(xn4.xcomp.fp) v(xn4.xcomp.rp1) v(xt7.xcomp.fp) v(xt7.xcomp.rp1) v(xn7.xcomp.fp) v(xn7.xcomp.rp1)
let trp1 = 1
let trp4 = 1
let trp7 = 1
tran 5p 8n
let half = v(vdd)[0] / 2
let swing = v(vdd)[0] - 0.75
meas tran tck when v(ck)=$&half rise=2
meas tran tfp1 when v(xt1.xcomp.fp)=$&swing fall=2
meas tran trp1 when v(xt1.xcomp.rp1)=0.75 rise=2
let tint = tfp1 - tck
set tintn1 = "$&tint"
let tint = trp1 - tck
set tintp1 = "$&tint"
meas tran tfp4 when v(xt4.xcomp.fp)=$&swing fall=2
meas tran trp4 when v(xt4.xcomp.rp1)=0.75 rise=2
let tint = tfp4 - tck
set tintn4 = "$&tint"
let tint = trp4 - tck
set tintp4 = "$&tint"
meas tran tfp7 when v(xt7.xcomp.fp)=$&swing fall=2
meas tran trp7 when v(xt7.xcomp.rp1)=0.75 rise=2
let tint = tfp7 - tck
set tintn7 = "$&tint"
let tint = trp7 - tck
set tintp7 = "$&tint"
let vddnow = v(vdd)[0]
set vddtext = "$&vddnow"
setplot const
destroy all
let vddv = $vddtext
let fpmid = vddv - 0.375

* tap 1: clock levels that hold FP and RP1 at mid-swing
delete all
save v(xn1.xcomp.fp)
dc vck1 0.6 1.8 0.005
meas dc ckn when v(xn1.xcomp.fp)=$&fpmid
set ckn = "$&ckn"
setplot const
destroy all
alter vck1 dc = $ckn
let tintn = $tintn1
let tintp = $tintp1
let fn = 1 / (2 * tintn)
delete all
noise v(xn1.xcomp.fp, xn1.xcomp.fn) vsig1 dec 20 1e6 $&fn
set nn = "$&inoise_total"
setplot const
destroy all
let noisen = $nn * 1000
let noisep = 0

* the pMOS path only where it reaches stage 2 within the half cycle
if tintp < 2.5e-9
  delete all
  save v(xn1.xcomp.rp1)
  dc vckb1 1.2 0 -0.005
  meas dc ckp when v(xn1.xcomp.rp1)=0.375
  set ckp = "$&ckp"
  setplot const
  destroy all
  alter vckb1 dc = $ckp
  let fp = 1 / (2 * tintp)
  delete all
  noise v(xn1.xcomp.rn1, xn1.xcomp.rp1) vsig1 dec 20 1e6 $&fp
  set np = "$&inoise_total"
  setplot const
  destroy all
  let noisep = $np * 1000
  echo "noise_tap1_pmos_mv = $&noisep"
end
let tintn = $tintn1
let tintp = $tintp1
echo "noise_tap1_nmos_mv = $&noisen"
let tintn_ns = tintn * 1e9
let tintp_ns = tintp * 1e9
echo "tint_tap1_nmos_ns = $&tintn_ns"
echo "tint_tap1_pmos_ns = $&tintp_ns"
if tintn < tintp
  let chosen = noisen
else
  let chosen = noisep
end
if chosen > worst
  let worst = chosen
end
alter vck1 dc = 0
alter vckb1 dc = $vddtext

* tap 4: clock levels that hold FP and RP1 at mid-swing
delete all
save v(xn4.xcomp.fp)
dc vck4 0.6 1.8 0.005
meas dc ckn when v(xn4.xcomp.fp)=$&fpmid
set ckn = "$&ckn"
setplot const
destroy all
alter vck4 dc = $ckn
let tintn = $tintn4
let tintp = $tintp4
let fn = 1 / (2 * tintn)
delete all
noise v(xn4.xcomp.fp, xn4.xcomp.fn) vsig4 dec 20 1e6 $&fn
set nn = "$&inoise_total"
setplot const
destroy all
let noisen = $nn * 1000
let noisep = 0

* the pMOS path only where it reaches stage 2 within the half cycle
if tintp < 2.5e-9
  delete all
  save v(xn4.xcomp.rp1)
  dc vckb4 1.2 0 -0.005
  meas dc ckp when v(xn4.xcomp.rp1)=0.375
  set ckp = "$&ckp"
  setplot const
  destroy all
  alter vckb4 dc = $ckp
  let fp = 1 / (2 * tintp)
  delete all
  noise v(xn4.xcomp.rn1, xn4.xcomp.rp1) vsig4 dec 20 1e6 $&fp
  set np = "$&inoise_total"
  setplot const
  destroy all
  let noisep = $np * 1000
  echo "noise_tap4_pmos_mv = $&noisep"
end
let tintn = $tintn4
let tintp = $tintp4
echo "noise_tap4_nmos_mv = $&noisen"
let tintn_ns = tintn * 1e9
let tintp_ns = tintp * 1e9
echo "tint_tap4_nmos_ns = $&tintn_ns"
echo "tint_tap4_pmos_ns = $&tintp_ns"
if tintn < tintp
  let chosen = noisen
else
  let chosen = noisep
end
if chosen > worst
  let worst = chosen
end
alter vck4 dc = 0
alter vckb4 dc = $vddtext

* tap 7: clock levels that hold FP and RP1 at mid-swing
delete all
save v(xn7.xcomp.fp)
dc vck7 0.6 1.8 0.005
meas dc ckn when v(xn7.xcomp.fp)=$&fpmid
set ckn = "$&ckn"
setplot const
destroy all
alter vck7 dc = $ckn
let tintn = $tintn7
let tintp = $tintp7
let fn = 1 / (2 * tintn)
delete all
noise v(xn7.xcomp.fp, xn7.xcomp.fn) vsig7 dec 20 1e6 $&fn
set nn = "$&inoise_total"
setplot const
destroy all
let noisen = $nn * 1000
let noisep = 0

* the pMOS path only where it reaches stage 2 within the half cycle
if tintp < 2.5e-9
  delete all
  save v(xn7.xcomp.rp1)
  dc vckb7 1.2 0 -0.005
  meas dc ckp when v(xn7.xcomp.rp1)=0.375
  set ckp = "$&ckp"
  setplot const
  destroy all
  alter vckb7 dc = $ckp
  let fp = 1 / (2 * tintp)
  delete all
  noise v(xn7.xcomp.rn1, xn7.xcomp.rp1) vsig7 dec 20 1e6 $&fp
  set np = "$&inoise_total"
  setplot const
  destroy all
  let noisep = $np * 1000
  echo "noise_tap7_pmos_mv = $&noisep"
end
let tintn = $tintn7
let tintp = $tintp7
echo "noise_tap7_nmos_mv = $&noisen"
let tintn_ns = tintn * 1e9
let tintp_ns = tintp * 1e9
echo "tint_tap7_nmos_ns = $&tintn_ns"
echo "tint_tap7_pmos_ns = $&tintp_ns"
if tintn < tintp
  let chosen = noisen
else
  let chosen = noisep
end
if chosen > worst
  let worst = chosen
end
alter vck7 dc = 0
alter vckb7 dc = $vddtext

echo "input_noise_mv = $&worst"
.endc

.end
