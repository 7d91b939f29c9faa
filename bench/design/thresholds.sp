* ==============================================================================
* thresholds.sp : input device thresholds from single-device runs
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Devices, drain-source 0.8 V, source on its rail
* ------------------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vdn    dn     0      0.8
vgn    gn     0      0.6
vdns   dns    0      0.8
vdp    dp     0      {vdd - 0.8}
vgp    gp     0      {vdd - 0.6}
vdps   dps    0      {vdd - 0.8}

xn     dn  gn  0   0   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1    ad=0.696 as=0.696 pd=5.38 ps=5.38
xns    dns gn  0   0   sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp     dp  gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2    ad=0.696 as=0.696 pd=5.38 ps=5.38
xps    dps gp  vdd vdd sky130_fd_pr__pfet_01v8     w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* BSIM threshold at the operating point, then the gate voltage at 100 nA x W/L.
.control
set num_threads=1
op
let vth_nlvt_l1 = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_nlvt_l015 = @m.xns.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_plvt_l2 = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth_p_l015 = @m.xps.msky130_fd_pr__pfet_01v8[vth]
set a = "$&vth_nlvt_l1"
set b = "$&vth_nlvt_l015"
set c = "$&vth_plvt_l2"
set d = "$&vth_p_l015"
let supply = v(vdd)
set s = "$&supply"
dc vgn 0 1.2 0.002
meas dc vcc_n when i(vdn)=-2.4e-7
set e = "$&vcc_n"
dc vgp $s 0 -0.002
meas dc gate_p when i(vdp)=1.2e-7
let vcc_p = $s - gate_p
set f = "$&vcc_p"
echo "vth_nlvt_l1_v = $a"
echo "vth_nlvt_l015_v = $b"
echo "vth_plvt_l2_v = $c"
echo "vth_p_l015_v = $d"
echo "vcc_nlvt_l1_v = $e"
echo "vcc_plvt_l2_v = $f"
.endc

.end
