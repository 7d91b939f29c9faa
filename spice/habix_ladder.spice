* ==============================================================================
* habix_ladder.spice : reference ladder with tap decoupling
* ==============================================================================

.subckt habix_ladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* The 2.85 um width keeps the contact heads near 12 % of each segment and
* gives about 0.6 % sigma mismatch per segment. At 0.69 um a 1 kohm segment
* would be only 1 um long, with 40 % of it in the heads. l = 7.52 um gives
* 1.00 kohm at tt, 27 C.

xr1  tap1  refn  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr2  tap2  tap1  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr3  tap3  tap2  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr4  tap4  tap3  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr5  tap5  tap4  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr6  tap6  tap5  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr7  tap7  tap6  vss  sky130_fd_pr__res_high_po_2p85  l=7.52
xr8  refp  tap7  vss  sky130_fd_pr__res_high_po_2p85  l=7.52

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------
* 34.5 um square is 2.40 pF, so a 2 fC kick moves a tap by 0.8 mV, and by
* 0.9 mV at the low capacitance corner (-11 %). The capacitor must stay below
* 2.5 pF because tap4 sees 2 kohm and its time constant must stay within one
* 5 ns cycle.

xc1  tap1  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc2  tap2  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc3  tap3  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc4  tap4  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc5  tap5  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc6  tap6  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5
xc7  tap7  vss  sky130_fd_pr__cap_mim_m3_1  w=34.5  l=34.5

.ends habix_ladder
