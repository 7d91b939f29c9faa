* ==============================================================================
* habix_comparator_nmos.spice : comparator without its pMOS path, for kickback
* ==============================================================================

.subckt habix_comparator_nmos vdd vss inp inn ck ckb outp outn

* ------------------------------------------------------------------------------
* Stage 1N
* ------------------------------------------------------------------------------
xm1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.5  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2   fn   inn  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.5  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm3   tn   ck   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm4   fp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5   fn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm39  tn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 2N
* ------------------------------------------------------------------------------
xm6   rp   fp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.2  ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7   rn   fn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.2  ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8   rp   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9   rn   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The pMOS path tails are left out with the pMOS path, so only the nMOS path
* tails release the latch.
xm24  lp   ln   sp   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm25  ln   lp   sn   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm26  lp   ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm27  ln   lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm28  sn   rp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
xm33  sp   rn   vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
xm36  lp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm37  ln   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm38  sp   ck   sn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xm50  lpb  lp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm51  lpb  lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm52  lnb  ln   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm53  lnb  ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm54  outp lpb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm55  outp lpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm56  outn lnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm57  outn lnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends habix_comparator_nmos
