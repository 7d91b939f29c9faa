* ==============================================================================
* ramp.sp : whole-circuit ramp, code errors and transition levels
* ==============================================================================

.include ../spice/habix_top.spice
.include ../spice/habix_encoder.spice
.include ramp_vin.inc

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
vrst   rst_s  0      pwl(0 0 18.5n 0 18.55n {vdd})
rrst   rst_s  rst_n  50

* ------------------------------------------------------------------------------
* Input through 1 kohm into the DAC node
* ------------------------------------------------------------------------------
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
.control
set num_threads=1
save v(code0) v(code1) v(code2)
tran 20p 666n
set wr_singlescale
set wr_vecnames
linearize v(code0) v(code1) v(code2)
wrdata ramp.txt v(code0) v(code1) v(code2)
.endc

.end
