* ==============================================================================
* habix_comparator_nmos.spice : comparator without pMOS preamplifier, for kickback
* ==============================================================================
* Stage 1N, stage 2N and latch exactly as in habix_comparator. Stage 1P,
* stage 2P, the injection paths and the pMOS path tails are left out. Used only
* by the kickback comparison.

.subckt habix_comparator_nmos vdd vss inp inn ck ckb outp outn

* ------------------------------------------------------------------------------
* Stage 1N
* ------------------------------------------------------------------------------
xm1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1    ad=0.696 as=0.696 pd=5.38 ps=5.38
xm2   fn   inn  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1    ad=0.696 as=0.696 pd=5.38 ps=5.38
xm3   tn   ck   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm4   fp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5   fn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm39  tn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 2N
* ------------------------------------------------------------------------------
xm6   rp   fp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.75 l=0.2  ad=1.087 as=1.087 pd=8.08 ps=8.08
xm7   rn   fn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.75 l=0.2  ad=1.087 as=1.087 pd=8.08 ps=8.08
xm8   rp   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9   rn   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
xm24  lp   ln   sp   vss  sky130_fd_pr__nfet_01v8     w=2.4  l=0.2  ad=0.696 as=0.696 pd=5.38 ps=5.38
xm25  ln   lp   sn   vss  sky130_fd_pr__nfet_01v8     w=2.4  l=0.2  ad=0.696 as=0.696 pd=5.38 ps=5.38
xm26  lp   ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm27  ln   lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm28  sn   rp   vss  vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm33  sp   rn   vss  vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm36  lp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm37  ln   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm38  sp   ck   sn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* The latch nodes see two equal inverters in the same state every cycle. Loaded
* by the SR latch directly, they saw a load that follows its state, and the
* common-mode fall at tap 7 turned that into 1.1 mV of hysteresis.
xm50  lpb  lp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm51  lpb  lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm52  lnb  ln   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm53  lnb  ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* second stage drives the SR latch
xm54  outp lpb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm55  outp lpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xm56  outn lnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm57  outn lnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends habix_comparator_nmos
