* ==============================================================================
* habix_clkgen.spice : complementary slice clocks CK and CKB
* ==============================================================================

.subckt habix_clkgen vdd vss clk ck ckb

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
* Kept small so clk sees about 2 fF. The wide pMOS shortens the slow rising
* edge of clk_n, which feeds the transmission gate at ss_cold.

xm0n   clk_n  clk    vss    vss   sky130_fd_pr__nfet_01v8  w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48  ps=1.48
xm0p   clk_n  clk    vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78

* ------------------------------------------------------------------------------
* CK chain, three inverters
* ------------------------------------------------------------------------------
* first stage, delay matched to the transmission gate below
xm1n   ck_1   clk_n  vss    vss   sky130_fd_pr__nfet_01v8  w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48  ps=1.48
xm1p   ck_1   clk_n  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78

* fanout of about 4 into the output stage
xm2n   ck_2   ck_1   vss    vss   sky130_fd_pr__nfet_01v8  w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38
xm2p   ck_2   ck_1   vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38

* About 86 fF of slices and wiring on CK, 6.4 fF of gates a slice. Scaled to
* 0.7 of the first revision 3 sizes with the rest of both chains, which saved
* about 20 uW at tt with the lighter CKB load and leaves the CK rising edge
* near 65 ps at tt and 96 ps at ss_cold. At 0.6 the skew reached 14 ps at
* ff_hot for another 6 uW.
xm3n   ck     ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=3.3  l=0.15 ad=0.957  as=0.957  pd=7.18  ps=7.18
xm3p   ck     ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=11.9 l=0.15 ad=3.451  as=3.451  pd=24.38 ps=24.38

* ------------------------------------------------------------------------------
* CKB chain, transmission gate and two inverters
* ------------------------------------------------------------------------------
* Always on. The pMOS is wide because it carries the rising edge, which
* otherwise arrives late at ss_cold.
xm4n   ckb_1  vdd    clk_n  vss   sky130_fd_pr__nfet_01v8  w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68  ps=1.68
xm4p   ckb_1  vss    clk_n  vdd   sky130_fd_pr__pfet_01v8  w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08  ps=4.08

* same as the second CK stage
xm5n   ckb_2  ckb_1  vss    vss   sky130_fd_pr__nfet_01v8  w=0.9  l=0.15 ad=0.261  as=0.261  pd=2.38  ps=2.38
xm5p   ckb_2  ckb_1  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38

* Both devices are narrower than in the CK output stage, because the CKB path
* is one stage shorter and CKB carries about 78 fF. The falling CKB edge then
* meets the rising CK edge, and the rising CKB edge the falling CK edge. The
* pMOS is 1.1 times the scaled size, which centres the falling-edge skew
* between ss_cold and ff_hot.
xm6n   ckb    ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=3.1  l=0.15 ad=0.899  as=0.899  pd=6.78  ps=6.78
xm6p   ckb    ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=7.2  l=0.15 ad=2.088  as=2.088  pd=14.98 ps=14.98

* ------------------------------------------------------------------------------
* Edge alignment
* ------------------------------------------------------------------------------
* Cross-coupled inverters tie ck_2 and ckb_2 together, so the earlier edge
* pulls the later one in. They kept their size when the chains were scaled,
* so they are now about 0.8 of the driving stages and hold the skew within
* 12 ps at every corner. Scaled with the chains, they let the rising-edge
* skew reach 15 ps at ss_cold.

xm7n   ckb_2  ck_2   vss    vss   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xm7p   ckb_2  ck_2   vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18
xm8n   ck_2   ckb_2  vss    vss   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xm8p   ck_2   ckb_2  vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18

.ends habix_clkgen
