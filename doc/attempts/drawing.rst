=====================================
Habix revision 3 drawing record
=====================================

The revision 3 slice (static preamplifier, shrunk comparator, SR latch and
output inverter) is drawn by layout/habix_slice.py. Every row that holds the
slice simulates its extraction (capacitance only), so the drawing must keep
the rows that the schematic meets. The plan budgets the drawing at 600 um2
and 35 fF of wiring on the switching nets (every net but VDD, VSS, INP, INN,
BIAS, AP and AN), no net over 8 fF, because 35 fF a slice already costs about
145 uW at tt (``make wiring``, Habix corner crossings, Section 2).

Six drawings were made. Each passed DRC (0 errors, KLayout and Magic) and LVS
(netgen match) in ``signoff run signoff/habix_slice.toml --only
drc,lvs,pex``. Unless a section says otherwise, the figures are from the
extracted slice in scratch runs of ``signoff sim signoff/habix.toml BENCH
--corner C`` on copies of the project that held each drawing, and the run
folders are not kept. The wiring figures come from ``make wiring-split``
(bench/design/pair_coupling.py on the netlist of ``signoff extract``), with
each capacitor counted once. The last drawing is the one in the build, and
its row figures are CI's (datasheet, Section 4).

1. Common structure
===================

Every drawing has the same frame. Devices sit in strips of shared diffusion
at explicit coordinates, one terminal column every 0.4 um, in nine rows: the
preamplifier tail (16 fingers, gates on a poly comb), the input quad (A B B A
with a dummy at each end, over a tail bar), the diode loads (A B B A,
interdigitated), and three blocks of an nMOS and a pMOS row facing a channel
of metal1 tracks: the input stages, the latch with stage 2P, and the buffers
with the SR latch. The comparator is mirrored about x = 0. Nets that pass from
one channel to the next use metal3 lanes over the rows between.

2. Drawing 1, first cut
=======================

The first cut placed the stage 1N tail and the TN clamp at the right end of
their rows and took CK from channel A to channel B on one lane at the left.
It measured 17.01 x 38.68 um (658 um2), with 125.6 fF of wiring in all and
87.5 fF on the switching nets. The preamplifier tail alone carried 12.0 fF,
its drain and source metal running side by side over 3.75 um fingers. The
script of this drawing was not kept; its figures are those noted at the
time.

=============  ===========================================================
Corner         Result
=============  ===========================================================
tt             tap 1 gives no decision; taps 4 and 7 1.05 to 1.14 ns, with
               trip points 0.6 to 5.7 mV from the tap
ss_cold        six of six decisions void
power, tt      the power bench fails: THERM0 and CODE0 never toggle
=============  ===========================================================

A copy of the tt decision deck with the extracted netlist edited showed where
the time went. With no wiring the slice decides in 0.58 ns, as the schematic
does. With the wiring of AP and AN alone it decides in 0.60 ns, and with all
wiring but AP and AN in 1.11 ns, so the comparator's own nets cost the time.
Removing the lp and ln wiring alone gave 0.94 ns. The trip point at tap 4
moved by 5.5 mV with the wiring of FP and FN, which differed by 0.22 fF, so
the shared nets drawn on one side only (TN, the CK lane) also made offset.

3. Drawing 2, symmetric shared nets
===================================

Drawing 2 centred the stage 1N tail as two 0.5 um fingers between the halves
of the input pair, centred the TN clamp in the pMOS row, took CK on two
mirrored lanes, contacted wide fingers at one end only, and kept LP and LN on
tracks apart. 17.01 x 39.18 um (666 um2), 118.9 fF in all, 82.2 fF on the
switching nets, CK 11.44 fF, LP and LN 8.65 fF each, the tail 4.54 fF.

The table gives every row that was run on drawing 2 (results kept in a
scratch folder, build/drawings/d2, not committed).

=========================  ==============  ==============  ==============
Row                        tt              ss_cold         ff_hot
=========================  ==============  ==============  ==============
decision_time              4 of 6 void     6 of 6 void     0.782 ns
power                      1.310 mW
kickback                   2.82 mV         2.11 mV         3.43 mV
noise                      0.524 mV        0.434 mV        0.581 mV
function, transitions      0, 0.0625 LSB   0, 0.0625 LSB   0, 0.0625 LSB
offset tap 1 at 27 C       4.07 mV
offset tap 4 at 27 C       3.90 mV
offset tap 7 at 27 C       4.30 mV
=========================  ==============  ==============  ==============

At -40 and 85 C the offset sigma was 4.26 and 4.14 mV at tap 1, 3.66 and
4.31 mV at tap 4, and 4.16 and 4.54 mV at tap 7. The noise testbench measures
the preamplifier and the comparator from their schematics, so its figure does
not depend on the drawing.

The offset came down to the schematic's trip points (2.3, -0.1 and -2.5 mV at
taps 1, 4 and 7 against 2.4, 0.1 and -2.3 mV with no wiring), so the mirror
images did their work. The decisions did not.

4. Drawing 3, one clock lane on the axis
========================================

Drawing 3 took CK from channel A to channel B on one straight lane at x = 0,
moved the FP precharge beside the TP tail, and gave channel B one track less.
116.9 fF in all, 80.1 fF on the switching nets, CK 9.45 fF.

=============  ===========================================================
Corner         Result
=============  ===========================================================
tt             4 of 6 void; tap 7 1.13 ns rising and 1.04 ns falling
ss_cold        6 of 6 void
ff_hot         0.780 ns
power, tt      1.291 mW
=============  ===========================================================

A probe of the failing tt decision at tap 4 showed what stalls the slice. In
the decision after the history both latch nodes fell together to 0.77 V, and
both output buffers fired (OUTP 0.09 V, OUTN 0.005 V), so the SR latch saw set
and reset at once. LP and LN were neighbouring tracks in channel B, 2.07 fF
apart. With that one capacitor removed from the extracted netlist every tt
decision flips, in 1.07 ns. At ss_cold that alone was not enough. Scaling the
switching-net wiring of the ss_cold deck gave the table below.

================================================  ============================
Wiring of the switching nets on the ss_cold deck  Worst decision at ss_cold
================================================  ============================
none                                              1.07 ns
0.35 of drawing 3 (the budget)                    1.55 ns
0.5 of drawing 3                                  1.75 ns
0.5, with LP to LN removed                        1.70 ns
0.7, with LP to LN removed                        1.94 ns
all                                               six of six void
================================================  ============================

Three probes resized devices of the tt deck without drawing them: the first
buffers' threshold lowered (nMOS 1.0 um, pMOS 0.42/0.3 um), the latch pMOS
pair at 1.2 um, and both. Each left all six decisions void, so resizing was
set aside for a better drawing.

5. Drawing 4, gates on poly
===========================

Drawing 4 takes every gate that is alone in its run to its track on poly,
with a poly contact at the track. The drains keep their metal2 drops, which
now sit 0.8 um apart in a row instead of 0.4 um, and no gate's drop runs on
metal beside its neighbouring drain. LP to LN fell to 0.83 fF. 112.1 fF in
all, CK 8.75 fF, LP and LN 7.2 fF.

=============  ===========================================================
Corner         Result
=============  ===========================================================
tt             0.981 ns
ss_cold        taps 1 and 4 rising void; the others 1.88 to 1.99 ns
ff_hot         0.690 ns
power, tt      1.221 mW
=============  ===========================================================

6. Drawing 5, pMOS path tracks
==============================

On the ss_cold deck of drawing 4, removing the wiring of one net pair at a
time gave the worst decision below. RP1 and RN1, the pMOS pair's outputs, cost
most, then FP1 and FN1, LP and LN, and the output group (OUTP, OUTN, LPB, LNB,
Q, QB).

=====================  =============================================
Net pair removed       Worst decision at ss_cold
=====================  =============================================
RP1, RN1               1.68 ns, every decision made
FP1, FN1               1.86 ns
LP, LN                 1.93 ns
output group           1.92 ns
SP, SN                 tap 1 void, and four more
others                 one void each
=====================  =============================================

Drawing 5 put RP1 and RN1 on the top track of channel A, under the pMOS pair,
and took their lanes straight up from the pair's drains; AP and AN in the
preamplifier channel got an empty track between them. 111.4 fF in all, RP1
4.66 fF.

=============  ===========================================================
Corner         Result
=============  ===========================================================
tt             0.978 ns
ss_cold        tap 1 rising void; the other five 1.85 to 1.97 ns
ff_hot         0.686 ns
power, tt      1.223 mW
=============  ===========================================================

Six probes resized one stage at a time on the ss_cold deck of drawing 5
(stage 2P nMOS twice as wide, latch pMOS 1.67 times, latch nMOS 1.5 times,
both latch tails 1.5 times, stage 2N pMOS 1.5 times, stage 2P inverters 1.5
times). None made tap 1 rising flip, and none moved the other decisions by
more than 0.06 ns.

7. Drawing 6, the drawing in the build
======================================

Drawing 6 keeps LP and LN off neighbouring tracks in channel B (LP to LN
0.33 fF) and orders the preamplifier channel as INP, AN, an empty track, AP,
INN, so AP and AN see mirror-image neighbours: their wiring is 8.18 and
8.46 fF, 0.28 fF (3.3 percent) apart, where drawing 5 left 0.83 fF.
17.01 x 39.18 um (666 um2), 112.2 fF in all, 73.5 fF on the switching nets.

=============  ===========================================================
Corner         Result (scratch runs on the build's drawing)
=============  ===========================================================
tt             0.969 ns
ss_cold        tap 1 rising void; the other five 1.84 to 1.96 ns
ff_hot         0.682 ns
power, tt      1.210 mW
=============  ===========================================================

Three more probes on its ss_cold deck, a stronger RP and RN discharge (0.3
and 0.15 um long, or twice as wide), left tap 1 rising void. A probe of that
decision showed the latch node that lost the previous decision still 150 mV
under VDD at the next edge: the stage 2P tails stay on until FP1 and FN1 are
precharged, and the weak latch precharge then charges the latch node together
with the latch tails. A stronger latch precharge (0.15 um long) made four
decisions void instead of one, and a stronger FP1 precharge changed nothing,
so the void decision is not that memory alone. CI's figures for every row are
in the datasheet, Section 4.

8. What each drawing cost
=========================

The table sums the drawings. Power is at tt, the decision columns give the
worst decision or the number of void decisions.

=======  ==========  ===========  ==============  =======  ==========  =======  ===========  ===========
Drawing  Area (um2)  Wiring (fF)  Switching (fF)  CK (fF)  tt (ns)     ss_cold  ff_hot (ns)  Power (mW)
=======  ==========  ===========  ==============  =======  ==========  =======  ===========  ===========
1        658         125.6        87.5            9.45     tap 1 void  6 void   not run      bench fails
2        666         118.9        82.2            11.44    4 void      6 void   0.782        1.310
3        658         116.9        80.1            9.45     4 void      6 void   0.780        1.291
4        658         112.1        74.3            8.75     0.981       2 void   0.690        1.221
5        666         111.4        73.7            8.92     0.978       1 void   0.686        1.223
6        666         112.2        73.5            8.99     0.969       1 void   0.682        1.210
=======  ==========  ===========  ==============  =======  ==========  =======  ===========  ===========

Function, transitions, kickback, noise and offset were run on drawing 2 and,
in CI, on drawing 6, and both kept them met. They were not run on drawings 1,
3, 4 and 5. The drawings cost power and the decision at ss_cold.

9. Why the budget is out of reach in this style
===============================================

A net whose pins share one column across a channel, such as OUT (two drains
and one metal2 drop over 3.4 um), carries 0.84 fF, and the 35 fF budget
allows about 1.1 fF for each of the slice's 31 switching nets. Most nets of
the comparator have pins in several columns of two facing rows, so each needs
a track and several drops, 2 to 9 fF in every drawing. The wiring that
remains is mostly coupling between neighbouring tracks and drops (about half
of it in drawing 1) and poly and metal over the substrate. The channels need
five to nine tracks (2.5 to 4.5 um), which sets the drop lengths and the
slice's height, so the area stays 10 percent over its budget too.

Reaching 35 fF needs a drawing without channels, in the manner of a standard
cell: complementary devices stacked gate over gate with shared poly, drains
joined on li, and only the cross-coupled and mirrored nets on metal1 tracks.
That drawing, or a comparator redesigned for a drawing of this kind, is left
open, and power, decision_time at ss_cold, the wiring and the area stay in
signoff/pending with the figures above.
