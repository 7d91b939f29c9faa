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
P9    Tail clamps xm39 and xm48 of stages 1N and  325 to 301   CK 0.6 fF and CKB 0.7 fF less a slice;
      1P removed (schematic, scratch run r_a)     fJ           with P11 to P23 the offset at 27 C was
                                                               8.92, 7.16 and 6.21 mV at taps 1, 4 and 7,
                                                               against 7.93, 5.74 and 5.10 mV with the
                                                               clamps (runs g_off27 and va); not kept
P10   Stage 2N resets xm8 and xm9 at 0.42/0.15    301 to 313   CKB 1.8 fF less a slice, for 14 fJ of
      um (schematic, r_b)                         fJ           reset current through stage 2N; not kept
P11   Latch precharge xm36 and xm37 at 0.42/0.15  301 to 288   CK 0.4 fF less a slice
      um (schematic, r_e)                         fJ
P12   Stage 2P precharge xm18 and xm19 at 0.15    301 to 302   the latch saved 11 fJ and stage 2P lost 12
      um long (schematic, r_f)                    fJ           fJ; not kept
P13   pMOS pair drawn as two fingers with a       288 to 274   none on the schematic; the drawing must
      shared drain, with P11 (schematic, r_g2)    fJ           follow
P14   pMOS path tails xm34 and xm35 at 0.6 um     274 to 266   none on the scratch deck
      (schematic, r_h)                            fJ
P15   Latch precharge 0.25 um long (schematic,    266 to 255   CK 0.4 fF more a slice
      r_i)                                        fJ
P16   pMOS pair 10 to 6 um wide (schematic, r_j)  255 to 236   charge left at tt -0.12 to 0.84 fC
                                                  fJ
P17   Stage 2N resets 0.3 um long, with P16       236 to 243   CKB 1 fF less a slice; not kept
      (schematic, r_l)                            fJ
P18   pMOS path tail xm13 2 to 1.2 um wide        236 to 234   CKB 0.85 fF less a slice; charge left at
      (schematic, r_k)                            fJ           tt 0.84 to 1.0 fC
P19   Clock driver chains scaled to 0.7, the      195 to 173   166.9 uW into 81.5 and 73 fF, 173.1 uW
      cross-coupled pair kept and the CKB output  uW           into the final 86 and 78 fF (c_fin); skew
      pMOS at 1.1 times the scaled size                        within 11 ps at the three corners; CK
      (schematic, c_s7xc)                                      rising edge 63, 91 and 53 ps at tt,
                                                               ss_cold and ff_hot
P20   Clock driver scaled to 0.6 with the same    160.9 uW     skew 14 ps at ff_hot; CKB rising edge 150
      cross-coupled pair (schematic, c_s6xc)                   ps at ss_cold; not kept
P21   Stage 2P inputs xm16 and xm17 1 to 0.6 um   233 to 223   decision time at ss_cold on the scratch
      wide (schematic, r_m)                       fJ           deck 0.61 ns, unchanged
P22   Second output inverters at 0.42/0.84 um,    223 to 219   none on the scratch deck
      with P21 (schematic, r_p)                   fJ
P23   FP1B and FN1B inverter pMOS 1 to 0.6 um     219 to 213   none on the scratch deck
      (schematic, r_q)                            fJ
P24   Latch precharge 0.35 um long (schematic,    233 to 230   CK 0.37 fF more a slice, which costs the
      r_n)                                        fJ           clock driver about what it saves; not kept
P25   P11, P13 to P16, P18, P19 and P21 to P23,   325 to 230   235 to 165 fJ at ss_cold and 444 to 323 fJ
      with the tail clamps kept (schematic, r_r)  fJ           at ff_hot; clock driver 152 to 135 uW at
                                                               ss_cold and 249 to 221 uW at ff_hot; other
                                                               rows in the table below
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

3. Revision 3
=============

Revision 3 (P9 to P25) was worked on the schematic, behind the static
preamplifier. The comparator figures are the energy that the comparator draws
from its own supply in one 5 ns cycle, with 3.5 mV between its inputs at the
preamplifier output common mode of the corner. They come from a scratch deck
of the comparator alone with its supply split by stage (scratch runs r_NAME_CORNER,
not kept). The clock figures are the clock driver's supply power into a
lumped load equal to the slice gates and the wiring estimate of the top level
(runs c_NAME_CORNER). The whole macro could not be judged by the power
bench, because slice 1 does not toggle there.

The split showed three sinks besides the swings that a decision needs. The
wide pMOS pair's junctions are charged from VDD through the well in every
reset. Each precharge device draws current through a stage whose input has
not yet reset, above all the latch precharge through the latch tails. The tail
clamps make TN and TP swing rail to rail. The first two were cut (P11, P13 to
P16, P21 to P23). The clamps were removed in P9 and put back, because the
offset rose with them gone.

The following table gives the comparator's energy a decision by stage at tt,
before and after (runs r_base_tt and r_r_tt).

==================  ==========  ==========
Stage               Before, fJ  After, fJ
==================  ==========  ==========
Stage 1N            41.6        41.3
Stage 2N            27.8        27.7
Stage 1P            97.2        55.9
Stage 2P            49.2        33.7
Latch               83.4        49.9
Output buffers      26.3        21.9
Total               325.5       230.3
==================  ==========  ==========

The clock driver was scaled to the lighter load of the shrunk slices, 6.4 fF
of gates on CK and 7.1 fF on CKB a slice. The lumped load alone takes about
105 uW at tt, of which the wiring estimate is 41 uW, so the plan's 100 uW
needs less wiring or fewer clocked gates as well as a smaller driver.

The preamplifier changed while these rows were run, and
its tail current at 4.5 times the bias diode raised the whole-circuit kick.
The table below gives the rows of the final comparator and clock driver with
the preamplifier named, beside the revision 3 figures before this work where
the same preamplifier was run with both.

=====================  ==========================  ======================  ======================
Row                    Preamplifier                Before                  After
=====================  ==========================  ======================  ======================
offset_tap1 at 27 C    tail 3 times the diode      8.02 mV                 7.93 mV
offset_tap4 at 27 C    tail 3 times the diode      5.80 mV                 5.74 mV
offset_tap7 at 27 C    tail 3 times the diode      5.24 mV                 5.10 mV
decision_time ss_cold  tail 3 times the diode      not run                 1.023 ns
kickback at tt         tail 3 times the diode      not run                 2.66 mV
kickback at tt         tail 4.5 times the diode    10.33 mV                5.67 mV
kickback at ff_hot     tail 4.5 times the diode    not run                 5.66 mV
kick_sweep             tail 4.5 times the diode    not run                 0.256, 0.171, 0.390 mV
decision_time          tail 4.5 times the diode    not run                 0.599, 1.142, 0.422 ns
noise at ff_hot        tail 4.5 times the diode    not run                 0.558 mV
=====================  ==========================  ======================  ======================

Figures with three values are at tt, ss_cold and ff_hot. The offset rows are
from 30 samples (runs beforecopy/offc and va/offc), the decision time at
ss_cold with the first preamplifier from run va/dec_ss, the kickback rows from
runs bl/kb_tt, va/kb_tt and h_kickback_CORNER, and the rest from runs
h_BENCH_CORNER, all scratch runs that are not kept. With the preamplifier of that time the
kickback row was missed, and the miss came from the preamplifier, because the
comparator before this work gave twice the figure with it. Section 4 gives the
final design.

4. Revision 3, final
====================

Two later changes, made for the kick (Habix kickback design record, Section
9), also cut the comparator's switched charge: the pMOS pair went from 6 to
3 um and TP's clamp to VSS in reset was taken out, so TP no longer swings rail
to rail (the TN clamp stays). The preamplifier went back to a tail of three
times the bias diode, without its cross-coupled pair (Habix design notes and
failures, Section 5.3).

The power bench gives 0.822 mW at tt for the final netlist on the schematic,
with every THERM and CODE bit toggling, against the 1 mW limit and the plan's
0.65 mW for the schematic. ``make power-split`` splits it by supply as listed
below (runs build/power and build/power_split on the tree of this commit).

==========================  ==========  ==========
Block                       Power       Share
==========================  ==========  ==========
Clock driver                169.2 uW    20.6 %
Bias block                  8.3 uW      1.0 %
Seven slices                538.9 uW    65.6 %
Encoder and CODE loads      74.8 uW     9.1 %
Ladder, REFP and REFN       30.4 uW     3.7 %
Total                       821.6 uW
==========================  ==========  ==========

Each slice takes 76 to 78 uW, of which about 20 uW is its preamplifier's tail
and load current. The clock driver and the slices' comparators stay above the
plan's lines (100 uW and 210 uW).

The wiring estimate (``make wiring``) places the drawing's budget of 35 fF a
slice on the switching nets of a copy of the slice, no net over 8 fF (CK 8 fF,
CKB 6 fF, the comparator's outputs 2 fF each and the rest 0.25 to 1.25 fF).
The power bench then gives 0.967 mW at tt, 145 uW more, within the plan's
160 uW for the wiring but only 33 uW under the limit, and the decision bench
gives 1.198 ns at ss_cold against 1.085 ns without the wiring (runs
build/design/variants/wiring/build/power and build/decision). The drawing
must therefore keep to its 35 fF budget, or the comparator and clock driver
must give up some of their excess over the plan's lines.
