* ==============================================================================
* kick.sp : input node of the whole circuit against VIN, a staircase
* ==============================================================================

.include {{HEADER}}
.include {{NETLIST}}
.include {{ROOT}}/spice/habix_top.spice
.include {{ROOT}}/spice/habix_encoder.spice
.include {{CELLS}}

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
* Input staircase through 1 kohm into the DAC node
* ------------------------------------------------------------------------------
* One level a few cycles, each step on a CLK falling edge
{{SOURCE}}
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
* Each slice's own end of the VIN wire is written for the trip search that
* plays it back. The time step is the ramp testbench's.
.control
set num_threads=1
save v(vsrc) v(xdut.vin_1) v(xdut.vin_2) v(xdut.vin_3) v(xdut.vin_4) v(xdut.vin_5) v(xdut.vin_6) v(xdut.vin_7)
tran 20p {{STOP}}
set wr_singlescale
set wr_vecnames
linearize
wrdata kick.txt v(vsrc) v(xdut.vin_1) v(xdut.vin_2) v(xdut.vin_3) v(xdut.vin_4) v(xdut.vin_5) v(xdut.vin_6) v(xdut.vin_7)
.endc

.end
