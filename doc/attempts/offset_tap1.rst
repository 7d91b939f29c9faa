============================
Habix tap 1 offset record
============================

The offset_tap1 row asks for at most 7 mV of offset sigma at tap 1 over 30
fixed-seed samples at -40, 27 and 85 C. At tap 1 the pMOS preamplifier decides
alone (gain 1.0 in every breakdown of doc/offset.rst), so the pMOS pair's own
sigma reaches the input whole. Four designs were measured, each against the
first cut's 10.9 / 12.0 / 11.2 mV.

Every figure is the 30-sample sigma at -40 / 27 / 85 C from
``signoff sim signoff/habix.toml offset --corner tt --samples 30``, on the
schematic unless said otherwise, run on scratch copies of the project for
attempts O2 and O3.

1. Attempts
===========

The table gives each design with its tap 1 figure and what it did to the
other rows.

====  ==========================================  ====================  ==========================================
No.   Change                                      Tap 1 (mV)            Cost to other rows
====  ==========================================  ====================  ==========================================
O1    Stage 2, its resets, the latch and the      7.99 / 8.36 / 8.59    decision time at ss_cold 1.67 to 1.87 ns;
      clock driver sized from the breakdown,                            taps 4 and 7 met (5.58, 5.73 mV at 27 C);
      pMOS lvt pair 2.4/2 um kept                                       power 0.950 mW; the ff_hot ramp had
                                                                        failed with 2 code errors from the kick
                                                                        just before, with the same input pairs
O2    pMOS pair as pfet_01v8 9.4/0.15 um on O1    8.24 / 8.47 / 9.02    tap 4 rose to 9.01 / 9.33 / 9.72 mV and
                                                                        tap 7 to 8.18 mV at 85 C; ff_hot ramp
                                                                        mended; power 0.960 mW
O3    O2 with stage 2P at 1.4/0.3 um instead of   8.57 / 8.95 / 9.53    tap 4 8.19 / 8.70 / 9.30 mV; decision at
      1/0.2 um                                                          ss_cold 1.23 ns
O4    pMOS pair as pfet_01v8 14/0.15 um on O1,    7.82 / 8.28 / 8.80    tap 4 7.31 / 7.93 / 8.51 mV; power
      with the latch precharge and equaliser                            1.058 mW; decision at ss_cold 1.27 ns;
      changed for the drawn slice (final)                               on the drawn slice tap 1 is 9.15 / 10.28
                                                                        / 11.80 mV and tap 4 is met
O5    Drawing D4 of the drawn slice decision      5.38 / 5.82 / 6.39    met; transitions 0.3125 LSB at tt and
      time record: shared-drain pMOS quad,        (extracted)           ss_cold; power 2.535 mW; kickback 40.3 /
      stage 2N 3.75/0.2 um, stage 2P 2/0.15 um,                         42.8 / 52.8 mV; not kept
      latch pair 2.4/0.2 um, pMOS path tails
      and FP1B inverters' pMOS 2 um, output
      chain doubled
O6    O4 drawn (D3) with stage 2N at 3.75/0.2 um  8.0 at 27 C only      tap 4 8.08 mV and tap 7 5.97 mV at 27 C;
      alone                                       (extracted)           only the 27 C offset run was made
O7    O5's sizing without the shared drains and   6.63 / 6.92 / 7.28    transitions 0.25 / 0.25 / 0.125 LSB;
      the output chain, on D3                     (extracted)           tap 4 5.20 / 5.44 / 5.81 mV; power
                                                                        2.537 mW
O8    O7 with channel a reordered for power       6.69 / 7.005 / 7.39   transitions 0.188 / 0.188 / 0.125 LSB;
      (drawing D5, final)                         (extracted)           tap 4 5.27 / 5.50 / 5.90 mV; tap 7 6.24
                                                                        / 5.52 / 3.38 mV; power 2.336 mW;
                                                                        kickback 41.7 / 33.4 / 62.4 mV
====  ==========================================  ====================  ==========================================

O5 to O8 were drawn with layout/habix_slice.py on scratch copies and run on
the extraction, O5, O7 and O8 with ``signoff run signoff/habix.toml``, O6
with the offset bench at 27 C alone. CI repeats O8.

2. Analysis
===========

In O4 the pMOS pair holds 89 percent of the breakdown's variance at tap 1, and
the 30-sample figure is 36 percent above the breakdown's rss, so the kit's
mismatch model gives the short regular pMOS device more than its threshold
coefficient. A pair large enough for 5 mV from the coefficient alone, about
2.8 um2 a device (18.8 um at 0.15 um), was run only for its kick, on a scratch
copy: it kicked 11.7 mV a slice at ff_hot and 0.55 V against 8.3 mV for O4, which the kickback and
transition rows cannot afford. The remaining means is an nMOS path that shares
the tap 1 decision, which the nMOS pair's 0.1 V of overdrive at tap 1 and
ss_cold does not allow in this architecture. The row stays in signoff/pending
with the drawn slice's 11.8 mV, and the drawn slice's extra 1.5 to 3 mV is
still to be broken down on the extraction.

O6 shows where most of the gain of O5 to O8 comes from. Stage 2N at 0.2 um
trips earlier than at 0.3 um with the same area, and tap 1 fell from 10.3 to
8.0 mV at 27 C with nothing else changed. The wider stage 2P, latch pair and pMOS path tails
brought tap 1 to 6.9 mV at 27 C (O7). The breakdown of the final sizing
(``make offset-breakdown`` on a scratch copy, schematic, tt, 27 C; doc/offset.rst,
Section 1.4) still gives the nMOS pair no share at tap 1 (sensitivity 0.004)
and an rss of 6.00 mV against 6.10 mV before. What fell is the excess of the
30-sample figure over the rss, from 36 to 16 percent at 27 C on the schematic
(8.28 to 6.98 mV), which a breakdown of threshold shifts one device at a time
does not resolve.

A 30-sample sigma has a spread of its own of about 13 percent (one standard
deviation, the square root of 1 / (2 x 29)), so O7's 7.28 mV and O8's 7.39 mV
at 85 C, and O8's 7.005 mV at 27 C, do not differ from 7 mV by more than that
spread. Nor does a sample keep its mismatch from one drawing to the next:
sample 30 at tap 4 and 85 C gave -21.8 mV on the drawing of P7 in the Habix
power record and -0.05 mV on that of P6, which differ only in the quad's
drawing and in the order of channel a's tracks. The row judges the 30 fixed-seed samples as they fall. It stays in
signoff/pending with O8's 7.39 mV, the final design; O5 met it but missed the
transitions row.

3. Revision 3
=============

In revision 3 the comparator sits behind the static preamplifier, and at tt
its nMOS path decides at every tap (Habix comparator offset, Section 5.3). The
slice's offset is then shared between the preamplifier's devices and the
comparator's nMOS pair, divided by the preamplifier's gain. The table gives
the tap 1 figure of each design, as the 30-sample sigma at -40 / 27 / 85 C
from ``signoff sim signoff/habix.toml offset --corner tt --samples 30 -j 2``
on the schematic, with the preamplifier as it stood during these runs
(nfet_01v8_lvt pair 8/1 um, pfet_01v8_lvt diodes 2.4/0.8 um and cross-coupled
pair 0.6/0.8 um).

====  ==========================================  ====================  ==========================================
No.   Change                                      Tap 1 (mV)            Cost to other rows
====  ==========================================  ====================  ==========================================
R1    Comparator shrunk (nMOS pair 1.2/0.5 um),   8.11 / 8.03 / 8.29    tap 4 5.78 / 5.81 / 6.10 mV; tap 7 4.84 /
      pMOS pair pfet_01v8_lvt 10/0.5 um for the                         5.24 / 5.85 mV; 329 fJ a decision at tt
      kick at tt
A1    R1 with the nMOS pair at 2/0.5 um and the   7.37 at 27 C only     tap 4 5.54 mV and tap 7 4.87 mV at 27 C;
      pMOS pair at 16/0.5 um                                            329 to 400 fJ a decision at tt, which the
                                                                        power row cannot pay; kick residue 23%
                                                                        of the nMOS pair's charge against 9%
====  ==========================================  ====================  ==========================================

R1 is from a scratch run of that state. A1 was run on a scratch copy at 27 C
alone, with the clock driver already scaled.

The breakdown of R1 gives an rss of 5.80 mV at tap 1 and 5.70 and 5.62 mV at
taps 4 and 7, against 30-sample figures of 8.03, 5.81 and 5.24 mV at 27 C
(Habix comparator offset, Section 5.3). Only tap 1 is far above its rss. The
three slices of the offset bench draw their own mismatch, so a scratch run
swapped the levels of slices 1 and 4. Slice 1 at the
tap 4 level then gave 7.94 mV and slice 4 at the tap 1 level 6.01 mV. The
excess follows slice 1's 30 draws, not the tap 1 operating point.

Of the rss at tap 1, 4.94 mV is the preamplifier's (its diode loads xm4 and xm5
alone 3.69 mV) and 3.05 mV the comparator's. A1 shows that the comparator can
still buy about 0.7 mV at tap 1, but only with more channel charge and about
70 fJ more a decision. The remaining means lie in habix_preamp, whose diode
loads hold about 40 percent of the variance at every tap.

The loads were then changed, together with the fix for slice 1's recovery from
a full-scale step (Habix design notes and failures, Section 5.3): the
cross-coupled pair was taken out and the diodes made pfet_01v8_lvt 2/1.5 um,
W/L of 1.33, so they run in strong inversion and their gm falls against the
input pair's. The table gives the 30-sample sigma at 27 C of each state of the
slice on the way to the final design, each a scratch run of the offset bench
on the working tree or on a copy.

====  ==========================================  ====================  ==========================================
No.   Change                                      Taps 1 / 4 / 7 (mV)   Cost to other rows
====  ==========================================  ====================  ==========================================
R2    R1's comparator resized for energy, tail    8.45 / 6.71 / 5.81    preamplifier power 165 to 240 uW at tt
      at 4.5 times the bias diode
R3    Diodes 2/1.5 um, no cross-coupled pair,     5.99 / 4.55 / 5.89    gain 3.1 at ss_cold (3.4 before); output
      tail at three times the bias diode                                common mode 0.69 V at ss_cold; whole
                                                                        circuit kick 5.7 / 8.2 / 5.7 mV
R4    R3 with diodes 2.4/1.2 um and the pMOS      7.43 / 4.78 / 5.31    gain 2.61 at ss_cold, under the 3.0 of
      pair at 4 um                                                      the preamplifier gain row
R5    R3 with the pMOS pair at 3 um and its tail  5.93 / 4.39 / 4.02    kick 2.4 / 3.1 / 3.1 mV (final)
      clamp to VSS taken out (final)
====  ==========================================  ====================  ==========================================

R3 gave 6.40 / 3.59 / 4.28 mV at -40 C and 6.46 / 4.00 / 4.73 mV at 85 C. The
final design's figures at the three temperatures are those of CI's own run, in
the Habix datasheet, Section 4, where offset_tap1 is met.
