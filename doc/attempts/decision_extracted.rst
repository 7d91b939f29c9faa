==========================================
Habix drawn slice decision time record
==========================================

The decision_time row asks for a decision 1 mV past the trip point within
2 ns of CK at every corner, after a decision 2 mV on the other side. The
schematic meets it (0.686, 1.266 and 0.490 ns at tt, ss_cold and ff_hot). The
drawn slice must meet it too, since every row that holds the slice simulates
its extraction. Three drawings were made with layout/habix_slice.py. Each
passed DRC, LVS and extraction, and each still misses at ss_cold.

Every figure below is from the extracted slice, from
``signoff sim signoff/habix.toml decision --corner CORNER``. The first two
drawings were run on the netlist of their time (pMOS lvt input pair), the
third on the final netlist. Earlier drawings are in the history of
layout/habix_slice.py.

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
their partners. With the final netlist (14 um pMOS pair) the slice is
51.7 x 48.0 um (2482 um2) with about 263 fF of wiring: 10.0 fF on each of LP
and LN, 20.0 fF on RP1 and RN1, 9.7 fF on FP1 and FN1 and 6.3 fF on SP and SN.

========  ================================================================
Corner    Result
========  ================================================================
tt        1.590 ns
ss_cold   no decision completes (6 of 6)
ff_hot    1.129 ns
========  ================================================================

4. Analysis
===========

Each drawing cut the wiring and bought time at tt and ff_hot, and none reached
ss_cold. In scratch runs on copies of the D1 extraction, removing every wiring
capacitor brought ss_cold back to the schematic's 1.68 ns, while scaling all
wiring to a quarter did not, so the slow corner needs the wiring on the
decision path cut several times over, not trimmed. A latch node now carries
about 10 fF of wiring against about 7 fF of its own devices, which slows
regeneration about 2.4 times, and at ss_cold a 1 mV decision then spends the
whole half cycle in the latch. A scratch probe of D3 at ss_cold found the
nodes clean at the end of reset (under 0.3 mV of the last decision), so the
miss is speed, not memory. The next drawing needs the latch and stage 2P wired
locally in li and met1 with shared diffusion, with no channel between them.
The row stays in signoff/pending.

The drawings cost no other row on the schematic. On the extraction the same
wiring raises the macro power to 2.28 mW at tt, which is the power row's miss.
