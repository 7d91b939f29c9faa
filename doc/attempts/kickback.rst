============================
Habix kickback design record
============================

The kickback row asks for at most 5 mV of peak disturbance on VIN, with seven
slices on the 1 kOhm and 1 pF DAC node, at every corner. Habix architecture,
Section 5, budgeted 0.7 mV a slice on the one-slice sweep at every VIN from
0.55 V to 1.05 V for revision 2, and 0.5 mV for revision 3. Four attempts on
switched pairs at VIN, each a different means or combination, were measured
against that budget, and none reached it. The fifth design, revision 3 with a
static preamplifier in front of each comparator (Section 9), meets the row on
the schematic at every corner.

Every figure below is from the schematic. The one-slice figures come from
``signoff sim signoff/habix.toml kick_sweep --corner C``, the macro figures from
the kickback bench, decision time from the decision bench at ss_cold, noise from
the noise bench at the integration operating point, power from the power bench
at tt and offset from 30 fixed-seed samples of the offset bench at tt. Each
attempt was run on a copy of the project with the patch named in its section
applied to the starting point's spice/habix_comparator.spice (section 1). The
patches are kept beside this file. The copies themselves are scratch and are
not kept.

1. Starting point
=================

The starting point is the first cut with its tail nodes held off in reset (TN
pulled to VDD on CK low, TP pulled to VSS on CKB high) and without the
clock-driven compensation devices. Removing those devices changed the kick at
0.55 V and tt from 10.70 mV to 10.78 mV and cut the macro power from about
1.15 mW to 0.975 mW, so they were taken out before any attempt.

The table gives the one-slice peak in mV against VIN.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        10.8    7.3     3.8     4.0     6.4     10.8
ss_cold   4.0     2.3     4.0     7.2     8.9     8.9
ff_hot    17.6    14.2    9.5     5.4     3.5     17.6
========  ======  ======  ======  ======  ======  =======

The same circuit gives the figures below.

=============================================  =====================================
Row                                            Figure
=============================================  =====================================
kickback, seven slices, tt / ss_cold / ff_hot  63.5 / 54.5 / 102.0 mV
decision_time at ss_cold                       1.663 ns
offset_tap1 sigma at -40 / 27 / 85 C           9.84 / 10.7 / 10.2 mV
noise at tt / ss_cold / ff_hot                 1.02 / 0.79 / 1.26 mV rms
power at tt                                    0.975 mW
=============================================  =====================================

2. Why the residual is there
============================

At 0.55 V and tt the node steps up by 9.8 mV within 0.1 ns as the comparator
leaves reset, relaxes with the 1 ns time constant of the source, and steps down by 10.3 mV as
the comparator resets. A step, not a spike, is the signature of net channel
charge. Once FP and FN have fallen and RP1 and RN1 have risen, the nMOS input
device sits with source and drain at VSS and the pMOS device with both at VDD.
Their channels then hold Cn (VIN - Vthn) and Cp (VDD - VIN - \|Vthp\|) of
opposite sign, so the net charge is linear in VIN with a slope of
-(Cn + Cp). The sweep fits about 34 fC/V at tt through zero near 0.86 V. The
zero moves with VDD - \|Vthp\| to near 0.65 V at ss_cold and beyond 1.05 V at
ff_hot, which is why the worst VIN changes sides between those corners.

Near the zero, about 3 mV remains at tt. It is the skew between the two
channels, since the nMOS channel forms as TN falls and the pMOS channel as TP
rises, and the drains' overlap charge that follows their swing. With the budget
at 0.7 mV a slice, the slope must come down to about 2.8 fC/V across the 0.5 V
range and the skew floor must fall below 0.7 mV at the same time.

3. Attempt A1, full-area compensation released by the tails
===========================================================

Means (a) of Habix architecture, Section 3. Compensation devices of the input devices' own types and
full area (2.4 um2 nMOS lvt and 4.8 um2 pMOS lvt a side) take the charge back
as each input channel forms. Two thirds sit on TNB and TPB, the tail nodes
inverted by small inverters, so that they release only once the tail has moved
and the pair conducts. One third sits on RP and FP1, the stage 2 outputs of the
same side. Patch: kickback_a1.patch.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        15.4    11.9    7.3     3.9     5.2     15.4
ss_cold   6.0     3.3     3.4     4.9     5.9     6.0
ff_hot    22.8    19.1    14.2    9.8     7.1     22.8
========  ======  ======  ======  ======  ======  =======

The same circuit gives the figures below.

=============================================  =====================================
Row                                            Figure
=============================================  =====================================
kickback, seven slices, tt / ss_cold / ff_hot  91.4 / 37.6 / 132.0 mV
decision_time at ss_cold                       1.721 ns
offset_tap1 sigma at -40 / 27 / 85 C           10.3 / 11.5 / 12.0 mV
noise at tt / ss_cold / ff_hot                 0.97 / 0.75 / 1.20 mV rms
power at tt                                    1.172 mW
=============================================  =====================================

The kick grew at tt and ff_hot. The largest peak is now at the reset edge
(-14.7 mV at 0.55 V and tt, 3.0 ns after the edge), where the pMOS input
channel empties as TP is pulled to VSS while the TPB-driven devices refill only
after the inverter switches. The devices cost 0.2 mW of clock and inverter
power, which alone breaks the power row.

4. Attempt A2, less VIN-side area
=================================

Means (c) of Habix architecture, Section 3. Both pairs shrink to 1.2 um2 a device (nMOS lvt W 1.2 um
L 1 um, pMOS lvt W 1.2 um L 1 um), which cuts both channel charges and the
slope, with no compensation. The offset that the smaller pairs leave would have
to come back from gain and from stage 2 and latch area. Patch:
kickback_a2.patch.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        2.9     2.2     1.5     2.6     3.7     3.7
ss_cold   1.3     1.2     2.0     3.4     4.2     4.2
ff_hot    4.7     3.5     2.5     1.8     2.6     4.7
========  ======  ======  ======  ======  ======  =======

The same circuit gives the figures below.

=============================================  =====================================
Row                                            Figure
=============================================  =====================================
kickback, seven slices, tt / ss_cold / ff_hot  24.0 / 27.6 / 31.6 mV
decision_time at ss_cold                       1.212 ns
offset_tap1 sigma at -40 / 27 / 85 C           11.5 / 12.2 / 14.1 mV
noise at tt / ss_cold / ff_hot                 1.43 / 1.12 / 1.75 mV rms
power at tt                                    0.851 mW
=============================================  =====================================

5. Attempt A3, less area with a compensation device on the clock
================================================================

Means (c) combined with a small share of means (a). The pairs of A2 keep their
1.2 um2, and a 0.6 um2 nMOS lvt device on each input, with source and drain on
CK, takes out the slope that A2 leaves. A device of 1.2 um2 was also tried at
tt and gave 5.2 mV at worst, so the smaller one was kept. Patch:
kickback_a3.patch.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        3.8     3.3     2.8     2.8     2.9     3.8
ss_cold   2.0     1.7     1.7     2.1     2.5     2.5
ff_hot    5.8     4.9     4.1     3.8     3.8     5.8
========  ======  ======  ======  ======  ======  =======

The same circuit gives the figures below.

=============================================  =====================================
Row                                            Figure
=============================================  =====================================
kickback, seven slices, tt / ss_cold / ff_hot  25.5 / 16.2 / 37.1 mV
decision_time at ss_cold                       1.207 ns
offset_tap1 sigma at -40 / 27 / 85 C           11.5 / 12.2 / 14.0 mV
noise at tt / ss_cold / ff_hot                 1.43 / 1.06 / 1.75 mV rms
power at tt                                    0.869 mW
=============================================  =====================================

6. Current-limited tails, analysed and not built
================================================

Means (b) of Habix architecture, Section 3, changes the architecture and needs a bias block, a
review of the changed plan and a start-up proof at every corner, so it was
first tried on a scratch copy with the tail current set by an ideal bias
voltage on a series device (nfet_01v8 W 2 um L 1 um, pfet_01v8 W 4 um L 1 um).
At tt the worst one-slice kick was 4.6 mV at 20 uA, 7.7 mV at 60 uA and
8.7 mV at 120 uA a tail. At 20 uA RP1 had risen only 0.46 V 1.5 ns after the
edge, too slow for the decision time. The charge follows the bias only while
the drains are still high. Once FP and FN have fallen and the tail has
discharged, the pairs sit in triode with the charge of the switched design, and
the reset edge kicks as before. The means was therefore not carried into a
7. Attempt A4, regular-threshold pMOS pair
==========================================

Means (c) again, with less charge a unit area instead of less area. The pMOS
lvt pair was replaced by pfet_01v8 at L 0.15 um, whose matching coefficient
is about three times better for its area and whose threshold is 0.68 V at tt
and 0.90 V at ss and -40 C against 0.42 V and 0.64 V for the lvt device at
L 2 um (Habix design notes and failures, Section 1). A 2.1 um2 device (W 14 um)
keeps 5.7 mV of pair sigma from the kit's coefficient and holds under a third
of the lvt pair's charge. It still has about 0.1 V of overdrive at tap 1 and
1.62 V. Widths of 9.4 um and 18.8 um were also run: the first gave a worse
offset and the second 11.7 mV a slice at ff_hot and 0.55 V. This attempt was
made after stage 2, the latch and the clock driver had been resized for
offset, noise and power, and it is the design carried forward, so its figures
are those of the final netlist on the schematic.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        5.1     3.2     3.7     4.9     6.1     6.1
ss_cold   1.9     2.1     3.4     5.7     7.4     7.4
ff_hot    8.3     6.3     3.4     4.6     5.5     8.3
========  ======  ======  ======  ======  ======  =======

The same circuit gives the figures below.

=============================================  =====================================
Row                                            Figure
=============================================  =====================================
kickback, seven slices, tt / ss_cold / ff_hot  37.1 / 45.2 / 49.5 mV
decision_time at ss_cold                       1.266 ns
offset_tap1 sigma at -40 / 27 / 85 C           7.82 / 8.28 / 8.80 mV
noise at tt / ss_cold / ff_hot                 0.83 / 0.63 / 0.45 mV rms
power at tt                                    1.058 mW
=============================================  =====================================

The ramp at ff_hot, which the lvt pair had broken, gives 0 code errors and
0.125 LSB. The regular pair conducts well at tap 4, so its path carries stage
2P's offset there, and tap 4 rose to 7.3 / 7.9 / 8.5 mV sigma at -40 / 27 /
85 C. Power rose from 0.950 mW with the lvt pair to 1.019 mW with this pair, on a
scratch copy, and to 1.058 mW once the latch precharge was widened against
the memory of the drawn slice (Habix design notes and failures, Section 3.6).
These figures come from ``signoff sim signoff/habix.toml BENCH --corner C
--schematic`` on the final netlist.

8. Comparison and decision
==========================

The table gives each attempt's figures beside the starting point.

The one-slice figure is the worst over VIN and the three corners, and the other
figures are the worst over their corners or temperatures.

==============  =========  ===========  ==========  ==========  =========  =========
Design          One slice  Seven        Decision    Offset,     Noise      Power,
                                        time,       tap 1                  tt
                                        ss_cold
==============  =========  ===========  ==========  ==========  =========  =========
Starting point  17.6 mV    102.0 mV     1.663 ns    10.7 mV     1.26 mV    0.975 mW
A1              22.8 mV    132.0 mV     1.721 ns    12.0 mV     1.20 mV    1.172 mW
A2              4.7 mV     31.6 mV      1.212 ns    14.1 mV     1.75 mV    0.851 mW
A3              5.8 mV     37.1 mV      1.207 ns    14.0 mV     1.75 mV    0.869 mW
A4              8.3 mV     49.5 mV      1.266 ns    8.8 mV      0.83 mV    1.058 mW
==============  =========  ===========  ==========  ==========  =========  =========

A2 kicks least, 6.3 times the limit at ff_hot. Its pairs carry a quarter and
a half of the starting point's charge, so the slope falls to about 13 fC/V, but
the skew floor of 1.5 mV at tt stays. A3 flattens the slope to about 2 fC/V at
tt (2.8 to 3.8 mV over the whole range) and raises the floor to 2.8 mV, because
the device on CK empties about 50 ps before the input channels form and refills
as CK falls, ahead of the tails. The residual therefore has two parts of
similar size, the charge slope and the skew, and each attempt traded one for
the other.

Neither A2 nor A3 can be carried forward. Their 1.2 um2 nMOS lvt pair alone
gives 7.1 mV of offset sigma from the kit's coefficient, already above the
7 mV limit, so no stage 2 or latch area can buy it back, and both miss noise
at every corner. A1 is worse than the starting point on every row but noise.
The starting point itself, once stage 2, the latch and the clock driver had
been resized, kicked 102 mV at ff_hot and broke the ramp there (Habix design
notes and failures, Section 3.1). A4 is carried forward. Its worst one-slice
kick is 8.3 mV, 12 times the budget, and the whole circuit kicks 37 to 50 mV
against 5 mV, so the kickback row stays in signoff/pending with those figures.
The residual is the charge slope of section 2, now set by the nMOS pair at the
high end and by the pMOS pair at ff_hot and the low end, plus a skew floor of
about 3 mV near the balance point.

The sizing made later for the drawn slice (Habix drawn slice decision time
record, drawing D5) left the kick almost where A4 put it: the one-slice worst
is 6.2, 7.3 and 8.2 mV at tt, ss_cold and ff_hot and the whole circuit 37.3,
45.1 and 49.3 mV on the schematic (``make kick-sweep CORNER=CORNER
VIEW=--schematic`` and the kickback bench with ``--schematic``), and 41.7,
33.4 and 62.4 mV on the extracted slice (``signoff run signoff/habix.toml``).

9. Attempt A5, revision 3: static preamplifier
==============================================

Section 2 shows why switched pairs on VIN cannot reach the budget: their net
channel charge has a slope of about 34 fC/V in VIN with the same sign for both
types, plus a skew floor near 3 mV. Revision 3 therefore puts a static
preamplifier, habix_preamp, in front of each comparator. Its VIN device sits at
a fixed operating point, so nothing on VIN switches, and what reaches VIN is
the swing of that device's drain, the preamplifier output that the comparator
kicks, through its gate-drain capacitance. The comparator's complementary pairs
now act at the preamplifier outputs' common mode, fixed for a corner.

The table gives the one-slice peak in mV against VIN on the final netlist
(``make kick-sweep``, one ``signoff sim signoff/habix.toml kick_sweep`` run a
corner, on the tree of this commit). The reference input sits 10 mV above VIN,
as in the sweeps of the earlier attempts.

========  ======  ======  ======  ======  ======  =======
Corner    0.55 V  0.65 V  0.80 V  0.95 V  1.05 V  Worst
========  ======  ======  ======  ======  ======  =======
tt        0.107   0.099   0.098   0.098   0.100   0.107
ss_cold   0.085   0.054   0.052   0.054   0.061   0.085
ff_hot    0.143   0.138   0.137   0.137   0.138   0.143
========  ======  ======  ======  ======  ======  =======

The worst, 0.143 mV at ff_hot, is under the 0.5 mV a slice of the budget,
against 6.2 to 8.2 mV for revision 2's final sizing (Section 8). The same
sweep on a copy whose bias block has lost its 0.8 pF decoupling capacitor
(``make kick-decoupling``) gives the same figures to the last digit, so on the
one-slice sweep the capacitor buys nothing measurable. It stays, because it
costs no power and keeps the seven tails off a shared line that the clock
edges reach.

The one-slice sweep holds the slice near its trip point. With seven slices the
whole circuit puts most slices far from their taps, and there the kick was
larger. The steps below were each measured with the whole-circuit kickback
bench on the schematic, in scratch runs on the working tree or on copies, at
tt, ss_cold and ff_hot (a dash is a corner not run).

====  ==============================================================  =====================  =================================================
No.   Design                                                          Kick (mV)              Cost to other rows
====  ==============================================================  =====================  =================================================
A5a   First sized preamplifier (cross-coupled load, tail at three      2.08 / 1.58 / 3.05     slice 1 did not follow a full-scale step, so the
      times the bias diode), comparator with a 10 um pMOS pair                                power bench gave no figure; offset_tap1 8.0 mV
A5b   A5a with the tail at 4.5 times the bias diode                    10.33 / - / -          75 uW more
A5c   A5b with the comparator resized for energy (pMOS pair 6 um)      5.67 / - / 5.66        tail 6 mV short of its vdsat at tap 1, ss_cold
A5d   Diodes 2/1.5 um, no cross-coupled pair, tail at three            5.67 / 8.24 / 5.66     none; offset and recovery met
      times (common mode 0.97 V at tt, 0.69 V at ss_cold)
A5e   A5d with the pMOS pair at 4 um                                   3.41 / 5.94 / -        none measured
A5f   A5d with the pMOS pair at 9 um                                   8.94 / 10.85 / -       none measured
A5g   A5d with 15 fF MIM capacitors on the preamplifier outputs        2.81 / 4.64 / -        time constant 1.52 ns at ss_cold
A5h   A5g with the pMOS pair at 4 um                                   1.84 / 3.31 / 2.19     decisions void after the history at tt and
                                                                                              ss_cold; slice 1 stopped toggling
A5i   A5e with diodes 2.4/1.2 um                                       2.29 / 2.07 / 3.01     gain 2.61 at ss_cold; offset_tap1 7.43 mV at
                                                                                              27 C
A5j   A5e with the TP clamp to VSS taken out                           2.25 / 4.34 / 2.90     none; decision and offset met, 0.66 mV of
                                                                                              margin at ss_cold
A5k   A5d with the pMOS pair at 3 um and the TP clamp taken out        2.39 / 3.15 / 3.10     none; final, the same figures in CI's run
====  ==============================================================  =====================  =================================================

Nearly all of the whole-circuit kick comes at VIN of 1.05 V on the CK falling
edge (Habix design notes and failures, Section 5.9). Every slice is then
driven hard to one side, the drain of its VIN device sits low, near the linear
region, and the comparator's reset edge on that drain reaches VIN through the
device's gate-drain capacitance. Lower preamplifier outputs (A5d) made it
worse, and a smaller pMOS pair with TP no longer swinging rail to rail under
its gates (A5k) brought it back under the limit with about 1.9 mV of margin at
ss_cold. The final design's figures are those of CI's own run, in the Habix
datasheet, Section 4.
