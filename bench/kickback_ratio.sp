* ==============================================================================
* kickback_ratio.sp : Habix slice against the slice without pMOS preamplifiers
* ==============================================================================

.include ../spice/habix_slice_nmos.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and clock driver
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vclk   clk_s  0      pulse(0 {vdd} 0.975n 50p 50p 2.45n 5n)
rclk   clk_s  clk    50
xclk   vdd 0 clk ck ckb habix_clkgen
xbias  vdd 0 bias habix_bias

* The five slices that this testbench leaves out, 6.4 fF of gate load on CK
* and 7.1 fF on CKB a slice, the wire estimate of habix_top for all seven
* (4 fF a clock a slice) and, on CK, the encoder branch (14 fF).
cck    ck     0      74f
cckb   ckb    0      64f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Each slice has its own 1 kohm source into 1 pF. The reference input sits
* 10 mV above the input, through 500 ohm into 2.4 pF, which stands for a
* ladder tap and its MIM capacitor.
vsrc   vsrc   0      dc 0.8
rsa    vsrc   in_habix 1k
cina   in_habix 0    1p
rsb    vsrc   in_nmos 1k
cinb   in_nmos 0     1p
vref   vref   0      dc 0.81
rra    vref   ref_habix 500
cra    ref_habix 0   2.4p
rrb    vref   ref_nmos 500
crb    ref_nmos 0    2.4p

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
xhabix vdd 0 in_habix ref_habix bias ck ckb out_habix habix_slice
xnmos  vdd 0 in_nmos  ref_nmos  bias ck ckb out_nmos  habix_slice_nmos
couta  out_habix 0 16f
coutb  out_nmos  0 16f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The preamplifier outputs of both slices are written as well, because the
* comparator's complementary cancellation now acts on them.
.control
set num_threads=1
save v(in_habix) v(in_nmos) v(xhabix.ap) v(xhabix.an) v(xnmos.ap) v(xnmos.an)
set wr_singlescale
set wr_vecnames
foreach level 055 080 105
  let volts = $level / 100
  let above = volts + 0.01
  alter vsrc dc = $&volts
  alter vref dc = $&above
  tran 10p 42n
  linearize v(in_habix) v(in_nmos) v(xhabix.ap) v(xhabix.an) v(xnmos.ap) v(xnmos.an)
  wrdata ratio_{$level}.txt v(in_habix) v(in_nmos) v(xhabix.ap) v(xhabix.an) v(xnmos.ap) v(xnmos.an)
  destroy all
end
.endc

.end
