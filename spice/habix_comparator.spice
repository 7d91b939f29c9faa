* ==============================================================================
* habix_comparator.spice : modified three-stage dynamic comparator
* ==============================================================================

.subckt habix_comparator vdd vss inp inn ck ckb outp outn

* ------------------------------------------------------------------------------
* Stage 1N: nMOS preamplifier, FP and FN fall
* ------------------------------------------------------------------------------
* 2.4 um2 a device for 5 mV pair sigma; L of 1 um because short lvt devices lose their low threshold
xm1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1    ad=0.696 as=0.696 pd=5.38 ps=5.38
xm2   fn   inn  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1    ad=0.696 as=0.696 pd=5.38 ps=5.38
* tail well above the pair's current, so the pair sets the integration rate
xm3   tn   ck   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* precharge, small so CK sees little load; 2.5 ns of reset is ample
xm4   fp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm5   fn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Tail held at VDD in reset, so the pair is fully off before every edge. A
* floating tail drifts through the half cycle by an amount that follows VIN.
xm39  tn   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 2N: FP and FN turn RP and RN up
* ------------------------------------------------------------------------------
* Regular threshold, so FP falls further before RP moves, which raises the
* preamplifier gain and its integrating charge. 0.75 um2 a device cuts this
* stage's share of the tap 7 offset from 3.9 to 2.2 mV rss. At 3.75/0.2 um
* rather than 2.5/0.3 um, same area, RP rises about 0.1 ns sooner at tap 4
* and ss_cold on the drawn slice, and tap 1's 30-sample sigma fell from 10.3
* to 8.0 mV at 27 C (scratch runs, Habix tap 1 offset record). A longer device
* trips later still, and at tap 7 the pair then nears its linear region.
xm6   rp   fp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.75 l=0.2  ad=1.087 as=1.087 pd=8.08 ps=8.08
xm7   rn   fn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.75 l=0.2  ad=1.087 as=1.087 pd=8.08 ps=8.08
* Discharge in reset. Long, so it cannot draw much current from xm6 while FP
* is still rising, which cost about 4 uW a slice.
xm8   rp   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9   rn   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 1P: pMOS preamplifier, RP1 and RN1 rise
* ------------------------------------------------------------------------------
* Regular threshold at L 0.15. It matches about three times better than lvt
* for its area, so 2.1 um2 gives 5.7 mV of pair sigma from the kit's
* coefficient, and with its higher threshold (0.68 V at tt, 0.90 V at ss and
* -40 C) it holds under a third of the lvt pair's channel charge on VIN. The
* lvt pair's charge broke the ramp at ff_hot.
xm11  rp1  inp  tp   vdd  sky130_fd_pr__pfet_01v8     w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
xm12  rn1  inn  tp   vdd  sky130_fd_pr__pfet_01v8     w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
* Tail. At ss_cold, where the pair is weakest, TP rises to within 50 mV of VDD
* and the pair sets the current. At tt TP sits about 0.2 V and at ff_hot about
* 0.4 V below VDD while RP1 rises, so there the tail shares the limit, which
* holds the pair's charge down at the fast corner (tap 1, extracted slice,
* scratch probe of the decision testbench).
xm13  tp   ckb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* Discharge in reset. Their release sets where RP1 and RN1 start, so they are
* doubled in length, which cuts their share of the tap 1 offset from 2.3 to
* 1.6 mV rss.
xm14  rp1  ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15  rn1  ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail held at VSS in reset, as in stage 1N
xm48  tp   ckb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Stage 2P: RP1 and RN1 turn FP1 and FN1 down
* ------------------------------------------------------------------------------
* Regular threshold, so RP1 rises further before FP1 falls. 0.3 um2 a device,
* against 3.6 mV rss of tap 1 offset at 0.15 um2 lvt. Twice the width of the
* 1/0.2 um device it replaces, so FP1 falls sooner into the drawn slice's
* wiring: with xm21 and xm23 doubled, the latch decides 0.15 ns sooner at tap 1
* and ss_cold (scratch probe of the extracted slice).
xm16  fp1  rp1  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm17  fn1  rn1  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* precharge, weak to limit the current through xm16 while RP1 resets
xm18  fp1  ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19  fn1  ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* falling nodes inverted for the latch tails, minimum nMOS and a 2 um pMOS for
* a fast rising edge into xm34 and xm35
xm20  fp1b fp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm21  fp1b fp1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm22  fn1b fn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm23  fn1b fn1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* Cross-coupled pair on the latch nodes LP and LN, sources released only by a
* preamplifier path. At 0.24 um2 a device, with the nMOS path tails, the
* latch's share of the tap 7 offset fell from 1.8 to 1.0 mV rss. 2.4 um wide,
* so it regenerates faster into the drawn slice's wiring, about 0.05 ns at
* ss_cold (scratch probe of the extracted slice).
xm24  lp   ln   sp   vss  sky130_fd_pr__nfet_01v8     w=2.4  l=0.2  ad=0.696 as=0.696 pd=5.38 ps=5.38
xm25  ln   lp   sn   vss  sky130_fd_pr__nfet_01v8     w=2.4  l=0.2  ad=0.696 as=0.696 pd=5.38 ps=5.38
xm26  lp   ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm27  ln   lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* nMOS path tails at 0.24 um2 a device for the tap 7 offset, as above. They
* were not widened with the cross-coupled nMOS.
xm28  sn   rp   vss  vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
xm33  sp   rn   vss  vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.2  ad=0.348 as=0.348 pd=2.98 ps=2.98
* pMOS path tails, so regeneration can start where the nMOS pair is weak. At
* minimum length they add under 0.2 mV at tap 1. 2 um wide, so SP and SN fall
* about 0.05 ns sooner at ss_cold once FP1B rises (scratch probe of the
* extracted slice).
xm34  sn   fn1b vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm35  sp   fp1b vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Precharge high, so the SR latch holds through reset. At 0.5 um the drawn
* slice kept 4 mV of the last decision on LP and LN at ss_cold.
xm36  lp   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm37  ln   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Tail equaliser. SP and SN float in reset near 0.95 V, where a regular pMOS
* is off at ss_cold, and the drawn slice then kept 24 mV of the last decision
* between them. The lvt device still conducts there, at minimum width and at
* 0.35 um, the shortest length of the lvt pMOS.
xm38  sp   ck   sn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* The latch nodes see two equal inverters in the same state every cycle. Loaded
* by the SR latch directly, they saw a load that follows its state, and the
* common-mode fall at tap 7 turned that into 1.1 mV of hysteresis.
* First stage at minimum size to load the latch nodes lightly. The second stage
* drives the SR latch, whose inputs are 2.2 fF.
xm50  lpb  lp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm51  lpb  lp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm52  lnb  ln   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm53  lnb  ln   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm54  outp lpb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm55  outp lpb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xm56  outn lnb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm57  outn lnb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* ------------------------------------------------------------------------------
* Injection paths
* ------------------------------------------------------------------------------
* Each path is gated by the rising node of one side and the falling node of the other.
* It then stays open twice the skew longer on the side that leads, and pulls its output.
* 0.5 um each. At 1 mV the paths slow the decision at every width tried, least
* at 0.42 um, but 0.42 um raises tap 1's offset sigma, so 0.5 um is kept
* (Habix injection paths, Section 1.5).
xm29  ln   rn1  jn   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm30  jn   fp1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm31  lp   rp1  jp   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm32  jp   fn1  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends habix_comparator
