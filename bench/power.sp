* ==============================================================================
* power.sp : macro power at 200 MS/s with every output toggling
* ==============================================================================

.include ../spice/habix_top.spice
.include ../spice/habix_encoder.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vrefp  refp_s 0      1.05
vrefn  refn_s 0      0.55
rrefp  refp_s refp   50
rrefn  refn_s refn   50

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
vrst   rst_s  0      pwl(0 0 8.5n 0 8.55n {vdd})
rrst   rst_s  rst_n  50

* ------------------------------------------------------------------------------
* Input between the range ends
* ------------------------------------------------------------------------------
* VIN steps 0.65 ns after CLK, 0.4 ns after CK reaches the slices at tt, once
* the comparators have integrated. A later step leaves the 1 kohm DAC node and
* a preamplifier of 1 ns too little of the cycle, so slices 1 and 7 stop
* toggling and the bench gives no figure.
vsrc   vsrc   0      pulse(0.55 1.05 1.625n 50p 50p 4.95n 10n)
rsrc   vsrc   vin    1k
cdac   vin    0      1p

* ------------------------------------------------------------------------------
* Macro and output loads
* ------------------------------------------------------------------------------
xdut vdd 0 vin refp refn clk rst_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2 habix_top

cth0   therm0 0 10f
cth1   therm1 0 10f
cth2   therm2 0 10f
cth3   therm3 0 10f
cth4   therm4 0 10f
cth5   therm5 0 10f
cth6   therm6 0 10f
ccode0 code0  0 10f
ccode1 code1  0 10f
ccode2 code2  0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Power is averaged over eight cycles, from 21 ns to 61 ns.
.control
set num_threads=1
save v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2)
tran 10p 62n
linearize
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2)
.endc

.end
