* ==============================================================================
* habix_comparator.spice : modified three-stage dynamic comparator
* ==============================================================================

.subckt habix_comparator vdd vss inp inn ck ckb outp outn

* ------------------------------------------------------------------------------
* Stage 1N: nMOS preamplifier, FP and FN fall
* ------------------------------------------------------------------------------
* 0.6 um2 a device, 10 mV of pair sigma, which the preamplifier's gain of 3.4
* or more divides to under 3 mV. L of 0.5 um keeps the low threshold that
* shorter lvt devices lose.
xm1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.5  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm2   fn   inn  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.5  ad=0.348 as=0.348 pd=2.98 ps=2.98
* tail well above the pair's current, so the pair sets the integration rate
xm3   tn   ck   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* precharge at minimum width, for the least CK load
xm4   fp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5   fn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Tail held at VDD in reset, so the pair is fully off before every edge. With
* the input at a fixed common mode a floating tail still settles to a level
* set by the pair's own mismatch: without this clamp and the pMOS tail's own
* clamp the offset at tap 4 rose from 5.7 to 7.2 mV. The pMOS tail's clamp was
* later taken out alone (stage 1P), with tap 4 at 4.4 mV.
xm39  tn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 2N: FP and FN turn RP and RN up
* ------------------------------------------------------------------------------
* Regular threshold, so FP falls further before RP moves. 0.3 um2 a device
* keeps its share under 1 mV at the input, and 0.2 um long because a short
* device trips earlier for the same area.
xm6   rp   fp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.2  ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7   rn   fn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.2  ad=0.435 as=0.435 pd=3.58 ps=3.58
* Discharge in reset. Long, so it cannot draw much current from xm6 while FP
* is still rising.
xm8   rp   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9   rn   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 1P: pMOS preamplifier, RP1 and RN1 rise
* ------------------------------------------------------------------------------
* Low threshold, because the inputs sit near 0.7 V at ss_cold, where a regular
* pMOS is off at 1.62 V. 3/0.5 um, drawn as two fingers with the drain shared
* between them. The preamplifier outputs sit lower than the plan assumed (about
* 0.97 V at tt and 0.7 V at ss_cold), so this pair carries more charge than the
* nMOS pair there; at 6 um the whole circuit kicked VIN by 5.9 mV at ss_cold,
* at 3 um it kicks 3.1 mV.
xm11  rp1  inp  tp   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.435 as=0.87  pd=3.58  ps=6.58
xm12  rn1  inn  tp   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.5  ad=0.435 as=0.87  pd=3.58  ps=6.58
* tail above the pair's current, and 1.2 um for less CKB load
xm13  tp   ckb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Discharge in reset. Their release sets where RP1 and RN1 start, so they are
* twice the minimum length.
xm14  rp1  ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15  rn1  ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TP is not pulled to VSS in reset. It falls only until the pair turns off,
* about a threshold above the preamplifier outputs, so it no longer swings rail
* to rail under the pair's gates. A saturated slice then kicked VIN half as
* much at tt and a third less at ss_cold (one-slice scratch runs at 1.05 V).

* ------------------------------------------------------------------------------
* Stage 2P: RP1 and RN1 turn FP1 and FN1 down
* ------------------------------------------------------------------------------
* Regular threshold, so RP1 rises further before FP1 falls. Small, because
* the nMOS path decides at tt and the pMOS path's share reaches the input
* divided by the gain. At 1 um the pMOS path took 10 fJ more a decision, in
* the gate load on RP1 and RN1 and in the current that xm16 draws against the
* precharge while RP1 resets.
xm16  fp1  rp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
xm17  fn1  rn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
* precharge, weak to limit the current through xm16 while RP1 resets
xm18  fp1  ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19  fn1  ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* falling nodes inverted for the pMOS path tails, with a wider pMOS for the
* rising edge, matched to the 0.6 um tails
xm20  fp1b fp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm21  fp1b fp1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm22  fn1b fn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm23  fn1b fn1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* Cross-coupled pair on LP and LN, sources released only by a preamplifier
* path. 0.24 um2 a device holds the latch's share near 0.4 mV a device.
xm24  lp   ln   sp   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm25  ln   lp   sn   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm26  lp   ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm27  ln   lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* nMOS path tails, half the latch pair's width, a light load on RP and RN
xm28  sn   rp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
xm33  sp   rn   vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.2  ad=0.174 as=0.174 pd=1.78 ps=1.78
* pMOS path tails, so regeneration can start where the nMOS pair is weak. At
* 0.6 um, because FP1B and FN1B stay high into reset and these tails then
* carry the latch precharge current to VSS.
xm34  sn   fn1b vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm35  sp   fp1b vss  vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Precharge high, so the SR latch holds through reset. Weak, because the
* latch tails are still on when CK falls and the precharge current runs
* through them until the stages behind reset. At 0.6/0.15 um that current
* took about 25 fJ a decision at tt.
xm36  lp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm37  ln   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Tail equaliser. SP and SN float in reset near 0.95 V, where a regular pMOS
* is off at ss_cold. The lvt device still conducts there, at minimum width and
* at 0.35 um, the shortest length of the lvt pMOS.
xm38  sp   ck   sn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* The latch nodes see two equal inverters in the same state every cycle.
* Loaded by the SR latch directly, they saw a load that follows its state,
* which gave 1.1 mV of hysteresis at tap 7. The second stage drives the SR
* latch, whose inputs are 2.2 fF, and is the same size as the first. At
* 0.65/1.3 um it took 4 fJ more a decision and was no faster.
xm50  lpb  lp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm51  lpb  lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm52  lnb  ln   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm53  lnb  ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm54  outp lpb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm55  outp lpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm56  outn lnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm57  outn lnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Injection paths
* ------------------------------------------------------------------------------
* Each path is gated by the rising node of one side and the falling node of
* the other, so it stays open twice the skew longer on the side that leads.
* Minimum width, because behind the preamplifier's gain the paths no longer
* speed the decision. At ss_cold with 3.5 mV between the inputs, 0.8 and
* 1.2 um slowed the comparator by 5 and 11 ps and cost 12 and 26 fJ.
xm29  ln   rn1  jn   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm30  jn   fp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm31  lp   rp1  jp   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm32  jp   fn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends habix_comparator
