* ==============================================================================
* habix_bias.spice : preamplifier tail bias reference
* ==============================================================================

.subckt habix_bias vdd vss bias

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------
* About 270 kohm, so 4.6 uA at tt into the diode and 11 to 13 uA in each tail.
* With the branch at a third of a tail, the block and seven preamplifiers draw
* 165 uW at tt.
xr1    vdd    bias   vss    sky130_fd_pr__res_high_po_0p35 l=266

* diode, a third of each slice's tail at the same length
xm1    bias   bias   vss    vss   sky130_fd_pr__nfet_01v8      w=20   l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 0.8 pF on a node of about 8 kohm, so a clock edge that couples in through the
* seven tails moves BIAS little
xc1    bias   vss    sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends habix_bias
