==========================================
Habix drawn slice decision time record
==========================================

The decision_time row asks for a decision 1 mV past the trip point within
2 ns of CK at every corner, after a decision 2 mV on the other side. The
schematic meets it (0.641, 1.195 and 0.458 ns at tt, ss_cold and ff_hot for
the final netlist). The drawn slice must meet it too, since every row that
holds the slice simulates its extraction. Five drawings were made with
layout/habix_slice.py. Each passed DRC, LVS and extraction, and each still
misses at ss_cold.

Every figure below is from the extracted slice, from
``signoff sim signoff/habix.toml decision --corner CORNER`` unless a section
says otherwise. The first two drawings were run on the netlist of their time
(pMOS lvt input pair), the third on the netlist before the sizing of D4 and
D5, and D4 and D5 with their own sizing. Earlier drawings are in the history
of layout/habix_slice.py; D4 was drawn on a scratch copy and is described in
Section 5.

1. Drawing D1, two rows and one routing channel
================================================

The nMOS devices sat in one row and the pMOS devices in another, with every
net on a full-width metal3 track in a 26 um channel between them. The slice
was 81.5 x 34.3 um (2795 um2) with 358.6 fF of wiring.

========  ================================================================
Corner    Result
========  ================================================================
tt        trip points +3 to +10 mV (schematic -1.8 to -0.6 mV); only tap 7
          falling flips, at 2.09 ns
ss_cold   tap 1 never flips within the 40 mV search
ff_hot    1.65 to 2.10 ns where it flips; tap 1 rising does not flip
========  ================================================================

2. Drawing D2, three stacked blocks
===================================

The input stage, stage 2 with the latch, and the buffers with the SR latch
became three blocks, each an nMOS and a pMOS row facing a short channel, with
metal4 lanes between blocks and the SR latch kept local. The slice was
44.0 x 50.3 um (2213 um2) with 275 fF of wiring, of which 63.5 fF lie between
VDD and VSS.

========  ================================================================
Corner    Result
========  ================================================================
tt        tap 1 rising does not flip; the others 1.51 to 1.84 ns
ss_cold   no decision completes
ff_hot    1.90 ns
========  ================================================================

3. Drawing D3, a tight latch cluster
====================================

Stage 2N moved into the input block so that RP and RN cross the axis nowhere,
the latch, its tails, the injection paths and stage 2P became one cluster,
lined-up pins share vias, and the RN1 and FN tracks were lengthened to balance
their partners. With the 14 um pMOS pair and the sizing before D4 the slice is
51.7 x 48.0 um (2482 um2) with about 263 fF of wiring: 10.0 fF on each of LP
and LN, 20.0 fF on RP1 and RN1, 9.7 fF on FP1 and FN1 and 6.3 fF on SP and SN.

========  ================================================================
Corner    Result
========  ================================================================
tt        1.590 ns
ss_cold   no decision completes (6 of 6)
ff_hot    1.129 ns
========  ================================================================

4. Where the time goes at ss_cold
=================================

A scratch probe took the ss_cold run's deck of the decision bench with the
extracted D3 slice, kept one slice at tap 1, 4 or 7 and stepped its input
5 mV either side of the trip point on alternate cycles. It prints when each
node of the path crosses half the supply after CK. At tap 1 the pMOS path
decides alone: TP is up by 0.19 ns, RP1 crosses at 1.02 ns, FP1 at 1.40 ns,
FP1B at 1.59 ns, SP falls at 1.65 ns and the latch resolves at 1.70 to
1.77 ns. The output follows 0.84 to 1.02 ns later through the two inverters,
the SR latch and the output inverter, at 2.54 and 2.73 ns. At tap 1 and
ss_cold TP rises to within 50 mV of VDD, so the pair itself, with 0.1 V of
drive, sets the rate at which RP1 rises. At tap 4 the pMOS pair is off and
the nMOS path decides through FP (0.75 ns) and RP (1.35 ns), and the latch
resolves at 1.57 ns.

Removing the wiring capacitance of one group of nets at a time from the same
extraction gave the latch decision at tap 1 below.

=====================================  ==========
Wiring removed                         Latch (ns)
=====================================  ==========
none                                   1.77
RP1 and RN1 (20 fF each)               1.15
FP1, FN1, FP1B and FN1B                1.42
LP and LN                              1.52
CK and CKB                             1.65
any one other group                    1.65 to 1.76
=====================================  ==========

No single group brings the decision bench within 2 ns, because the slow
pMOS pair, the three stages after it and the four gates after the latch all
carry wiring.

5. Drawing D4, sized for the wiring
===================================

D4 kept the channels of D3 and took every measure that the probe found,
each checked on the probe before the next:

- the pMOS quad drawn with two fingers a slot on one diffusion, so the
  fingers share their drain (RP1 from 20.0 to 16.0 fF of wiring, TP from
  28.8 to 22.4 fF);
- stage 2P at 2/0.15 um and the FP1B inverters' pMOS at 2 um, the pMOS path
  tails at 2 um and the latch pair at 2.4/0.2 um;
- stage 2N at 3.75/0.2 um for the nMOS path at tap 4, the same area as 2.5/0.3;
- the output inverters, the SR latch and the output inverter at twice their
  widths.

On the probe the output then followed at 1.98 and 2.11 ns at tap 1, 1.98 and
2.10 ns at tap 4 and 1.62 and 1.66 ns at tap 7, against 2.54 to 2.73 ns for
D3. ``signoff run signoff/habix.toml`` on a scratch copy gave the figures below.

==================================  ===============================
Row                                 tt / ss_cold / ff_hot
==================================  ===============================
decision_time                       1.324 ns / no decision / 0.904 ns
transitions                         0.3125 / 0.3125 / 0.125 LSB, missed
kickback                            40.3 / 42.8 / 52.8 mV
offset_tap1 at -40 / 27 / 85 C      5.38 / 5.82 / 6.39 mV, met
offset_tap4 at -40 / 27 / 85 C      6.64 / 6.61 / 6.80 mV
offset_tap7 at -40 / 27 / 85 C      6.22 / 5.47 / 3.64 mV
power at tt                         2.535 mW
noise                               0.87 / 0.67 / 0.45 mV
==================================  ===============================

In the bench at ss_cold only tap 7's falling decision completed, in
1.84 ns. An earlier cut of D4, drawn with the channels of the power record's
P5, decided at tap 1 in 2.03 and 1.94 ns and at tap 7 in 1.86 and 1.76 ns,
and not at tap 4. D4 met the tap 1 offset for the first
time, but the faster preamplifiers see more of the kick on VIN before it
settles, and the transitions at tt and ss_cold rose one ramp step past the
row (Habix design notes and failures, Section 3.14). D4 was not kept.

6. Drawing D5, final
====================

D5 keeps D3's pMOS quad and output chain and D4's sizing of stage 2N, stage
2P, the FP1B inverters, the latch pair and its pMOS path tails, with channel
a reordered for power (Habix power record, P6 and P8). The slice is 51.7 x
50.75 um (2624 um2) with 322 fF of wiring: 15.2 fF on LP, 20.7 fF on RP1,
11.6 fF on FP1 and 13.8 fF on RP. ``signoff run signoff/habix.toml`` gives
the decision time below; the other rows are in the README's results table.

========  ================================================================
Corner    Result
========  ================================================================
tt        1.47 ns (1.59 ns with D3)
ss_cold   no decision completes
ff_hot    1.00 ns (1.13 ns with D3)
========  ================================================================

On the probe of Section 4 at ss_cold the output of D5 follows at 2.25 and
2.46 ns at tap 1, 2.20 and 2.38 ns at tap 4 and 1.79 and 1.91 ns at tap 7,
against 2.54 to 2.73, 2.34 to 2.50 and 1.87 to 1.98 ns for D3.

7. Analysis
===========

Each drawing cut the wiring and bought time at tt and ff_hot, and none reached
ss_cold. In scratch runs on copies of the D1 extraction, removing every wiring
capacitor brought ss_cold back to the schematic's 1.68 ns, while scaling all
wiring to a quarter did not. A scratch probe of D3 at ss_cold found the nodes
clean at the end of reset (under 0.3 mV of the last decision), so the miss is
speed, not memory. Section 4 shows where the time goes: the pMOS pair has
about 0.1 V of drive at tap 1, the nMOS path needs FP to fall about 0.9 V
before stage 2N moves at tap 4, and the SR latch and its buffers take 0.6 to
1.0 ns after the latch at 1.62 V and -40 C. D4 took every measure that the
probe found, 0.3 to 0.6 ns on the probe, and still left tap 4 undecided in the
bench. The next steps are a drawing with the latch, stage 2P and the output
chain wired locally in li and met1 with no channel between them, and an
output stage with fewer gates after the latch. The row stays in
signoff/pending.

On the extraction the wiring also raises the macro power, which is the power
row's miss (Habix power record).
