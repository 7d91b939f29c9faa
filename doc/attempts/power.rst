=====================
Habix power record
=====================

The power row asks for at most 1 mW into VDD, REFP and REFN at tt, 1.8 V,
27 C and 200 MS/s, with every THERM and CODE bit toggling. The row is judged at
tt alone. Figures come from the power bench (``signoff sim signoff/habix.toml
power --corner tt``), split by block with ``make power-split`` where given.

1. Changes
==========

The table gives each change that moved the power, in order, with what it cost
other rows.

====  ==========================================  ===========  ==========================================
No.   Change                                      Power        Cost to other rows
====  ==========================================  ===========  ==========================================
P1    Clock-driven compensation devices removed   1.15 to      kick at 0.55 V and tt 10.70 to 10.78 mV
      (schematic)                                 0.975 mW
P2    Clock driver resized for the lighter load,  0.950 mW     decision time at ss_cold 1.67 to 1.87 ns,
      stage 2 resets lengthened against the                    with the stage 2 and latch sizing that came
      reset crowbar (schematic)                                with it; clock 225 uW, slices 613 uW,
                                                               encoder 81 uW, ladder 31 uW
P3    pMOS pair as pfet_01v8 14/0.15 um and the   1.058 mW     mends the ff_hot ramp (Habix design notes
      wider latch precharge (schematic)                        and failures, Section 3.1) and the drawn
                                                               slice's memory (Section 3.6)
P4    Drawn slice extracted, drawing D3           2.28 mW      none; the same wiring is the decision time
                                                               miss at ss_cold
P5    Channel a tracks reordered so that no two   2.009 mW     ramp at ss_cold 2 code errors; transitions
      nets that move in opposite directions at                 0.375 LSB at ff_hot; offset_tap4 9.71 /
      the CK edge lie side by side, and the vss                10.91 / 12.20 mV; not kept
      shields of channels b and c removed
      (extracted)
P6    The channel a reorder of P5 alone           2.074 mW     offset_tap4 at 85 C 7.04 mV against 6.94;
      (extracted)                                              ramp at ss_cold 0 errors, 0.1875 LSB; not
                                                               kept alone, kept in P8
P7    pMOS input quad drawn with two fingers a    2.130 mW     transitions 0.3125 LSB at ss_cold;
      slot on one diffusion, so the fingers                    offset_tap4 at 85 C 7.17 mV; not kept
      share their drain (extracted)
P8    Stage 2N, stage 2P, the FP1B inverters,     2.336 mW     the sizing alone cost 0.26 mW (2.537 mW
      the latch pair and its pMOS path tails                   with the drawing of P4); offset_tap1
      resized for the drawn slice's wiring, with               6.69 / 7.005 / 7.39 mV against 9.15 /
      the P6 reorder (extracted, final)                        10.28 / 11.80; kickback 41.7 / 33.4 /
                                                               62.4 mV against 39.5 / 36.5 / 59.2
====  ==========================================  ===========  ==========================================

P5 to P8 were aimed at power through the wiring. Each was drawn with
layout/habix_slice.py on a scratch copy of the project and extracted. The P5
and P8 figures are from ``signoff run signoff/habix.toml`` on the copy, so
every row was run. For P6 and P7 only the power bench, the ramp at ss_cold
and the offset bench at 85 C were run, with ``signoff sim signoff/habix.toml
BENCH --corner CORNER``. P8 is the final design, and its figures are repeated
by CI.

2. Analysis
===========

P1 and P2 brought the schematic under 1 mW, and P3 spent that margin to mend
two failures that matter more. On the extraction the drawn slice adds about
1.2 mW across seven slices (P4).

A wiring capacitor costs energy in proportion to the square of the swing
between its two nets. At the CK edge CK rises while CKB falls, and TP rises
while CKB falls, so a capacitor between such neighbours costs four times what
it costs to a fixed net, and one between nets that move together costs little.
A scratch count over the extracted capacitors of P4, weighting each by that
factor, gave about 248 fF a slice, led by CKB to TP (5.7 fF) and CK to CKB
(4.6 fF) on neighbouring tracks of channel a. P5 reordered those tracks
(189 fF weighted), and the power fell by 0.27 mW, close to the 0.26 mW that
the count predicts. With the vss shields of channels b and c gone, the latch
nodes lay beside RP and RN and beside FP1, and tap 4 lost its offset and
ss_cold its function; that cause was not broken down further (Habix design
notes and failures, Section 3.13). P6 kept the shields and the reorder alone saved 0.2 mW. The shared
drains of P7 cut the junction and wiring on RP1, RN1 and TP and saved 0.15
mW, but the faster pMOS path moved the transitions at ss_cold past the row
(Section 3.14 of the same notes).

P8 keeps the reorder of P6 and spends its saving on the sizing that the
offset and decision rows asked for, which raised the schematic from 1.058 to
1.197 mW (Habix tap 1 offset record, Habix drawn
slice decision time record). The final design takes 2.336 mW at tt on the
extraction.

The row cannot be met by the drawing alone. The final circuit takes 1.197 mW
on the schematic (``signoff sim signoff/habix.toml power --corner tt
--schematic``, Section 3 of the README), above the limit before any wiring,
and the final drawing's wiring, about 220 fF a slice when weighted as above,
adds about 1.0 mW at 1.8 V and 200 MS/s. Meeting 1 mW needs a smaller
switched capacitance in the circuit itself, most of it on TP, the clock and
the pMOS pair's drains, and a drawing with local wiring instead of channels.
With five changes aimed at power (P1, P2, P5, P6, P7) and the row still missed,
it stays in signoff/pending with the final 2.336 mW.
