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
xm1n   ck_1   clk_n  vss    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xm1p   ck_1   clk_n  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78

* fanout of about 4 into the output stage
xm2n   ck_2   ck_1   vss    vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xm2p   ck_2   ck_1   vdd    vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* About 100 fF of slices and wiring on CK. Sized down once the slices lost
* their clock-driven compensation devices, which saved 57 uW at tt. The wide
* pMOS keeps the rising edge near 80 ps at tt, because a slower one raised the
* kick on VIN by about 0.9 mV from 0.85 V to 1 V.
xm3n   ck     ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58
xm3p   ck     ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* CKB chain, transmission gate and two inverters
* ------------------------------------------------------------------------------
* Always on. The pMOS is wide because it carries the rising edge, which
* otherwise arrives late at ss_cold.
xm4n   ckb_1  vdd    clk_n  vss   sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18
xm4p   ckb_1  vss    clk_n  vdd   sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* same as the second CK stage
xm5n   ckb_2  ckb_1  vss    vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xm5p   ckb_2  ckb_1  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* Both devices are narrower than in the CK output stage, because the CKB path
* is one stage shorter. The falling CKB edge then meets the rising CK edge, and
* the rising CKB edge the falling CK edge.
xm6n   ckb    ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=5.2  l=0.15 ad=1.508  as=1.508  pd=10.98 ps=10.98
xm6p   ckb    ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58

* ------------------------------------------------------------------------------
* Edge alignment
* ------------------------------------------------------------------------------
* Cross-coupled inverters tie ck_2 and ckb_2 together, so the earlier edge
* pulls the later one in. At 0.6 of the driving stages they hold the skew
* within 14 ps at every corner and still let both nodes switch cleanly.

xm7n   ckb_2  ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38
xm7p   ckb_2  ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xm8n   ck_2   ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38
xm8p   ck_2   ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78

.ends habix_clkgen
