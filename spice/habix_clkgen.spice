* ==============================================================================
* habix_clkgen.spice : complementary slice clocks CK and CKB
* ==============================================================================

.subckt habix_clkgen vdd vss clk ck ckb

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
* Kept small so clk sees about 3 fF. The wide pMOS shortens the slow rising
* edge of clk_n, which feeds the transmission gate at ss_cold.

xm0n   clk_n  clk    vss    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xm0p   clk_n  clk    vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78

* ------------------------------------------------------------------------------
* CK chain, three inverters
* ------------------------------------------------------------------------------
* first stage, delay matched to the transmission gate below
xm1n   ck_1   clk_n  vss    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm1p   ck_1   clk_n  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* fanout of about 4 into the output stage
xm2n   ck_2   ck_1   vss    vss   sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xm2p   ck_2   ck_1   vdd    vdd   sky130_fd_pr__pfet_01v8  w=6.5  l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58

* 106 fF load, edges below 95 ps at ss_cold
xm3n   ck     ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xm3p   ck     ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* CKB chain, transmission gate and two inverters
* ------------------------------------------------------------------------------
* Always on. The pMOS is wide because it carries the rising edge, which
* otherwise arrives late at ss_cold.
xm4n   ckb_1  vdd    clk_n  vss   sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xm4p   ckb_1  vss    clk_n  vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* same as the second CK stage
xm5n   ckb_2  ckb_1  vss    vss   sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xm5p   ckb_2  ckb_1  vdd    vdd   sky130_fd_pr__pfet_01v8  w=6.5  l=0.15 ad=1.885  as=1.885  pd=13.58 ps=13.58

* The nMOS is wider than in the CK output stage so the falling CKB edge meets
* the rising CK edge, which is pulled up by the wide pMOS.
xm6n   ckb    ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=9.5  l=0.15 ad=2.755  as=2.755  pd=19.58 ps=19.58
xm6p   ckb    ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Edge alignment
* ------------------------------------------------------------------------------
* Cross-coupled inverters tie ck_2 and ckb_2 together, so the earlier edge
* pulls the later one in. At 0.6 of the driving stages they hold the skew
* within 9 ps at every corner and still let both nodes switch cleanly.

xm7n   ckb_2  ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xm7p   ckb_2  ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xm8n   ck_2   ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xm8p   ck_2   ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58

.ends habix_clkgen
