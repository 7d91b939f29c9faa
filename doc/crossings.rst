======================
Habix corner crossings
======================

1. Corner crossings
===================

The sign-off corners pair slow transistors with the low supply, cold and high
passives (ss_cold), and fast transistors with the high supply, heat and low
passives (ff_hot). The specification's ranges also allow the four crossings
of Table 1.1, at which each block's shortest bench was run once, outside CI.
The decision bench exercises the slice with its clock driver and ladder, the
one-slice kick sweep the slice against VIN from 0.55 V to 1.05 V, and the
kickback bench the whole circuit. The ramp, the longest bench, was run last.
Every figure is from the schematic.

Each run is one ``signoff sim CONFIG BENCH OPTIONS --out build/crossings/BENCH_CORNER``
(``make crossings VIEW=--schematic``, and ``make crossings-ramp VIEW=--schematic``
for the ramp), with these configurations and options:

- ff_1v62_hot: ``signoff/habix.toml`` with ``--corner ff_hot --at vdd=1.62``
- ss_1v62_hot: ``signoff/habix.toml`` with ``--corner ss_cold --at temp=85``
- ss_cold_rc_low: ``bench/design/crossings.toml`` with ``--corner ss_cold_rc_low``
- ff_hot_rc_high: ``bench/design/crossings.toml`` with ``--corner ff_hot_rc_high``

The crossing configuration holds the two passive crossings as corners of its
own and no rows, and it is kept out of signoff/ so that CI never runs it. The
three sign-off corners are given beside the crossings for comparison, from
``signoff sim signoff/habix.toml BENCH --corner CORNER`` on the same netlist.

Every run was repeated after the sizing for the drawn slice (Habix drawn
slice decision time record, drawing D5), and the table gives those runs.

Table 1.1. Figures at the corner crossings, schematic of the final netlist

==============  ===============  ========  ========  ========  ==========  ======
Corner          Process, VDD,    Decision  Kick,     Kick,     Transition  Code
                temp, passives   time      one       whole     error       errors
                                 (ns)      slice     circuit   (LSB)
                                           (mV)      (mV)
==============  ===============  ========  ========  ========  ==========  ======
ff_1v62_hot     ff, 1.62 V,      0.652     6.60      39.8      0.375       0
                85 C, low
ss_1v62_hot     ss, 1.62 V,      0.992     6.86      42.6      0.375       0
                85 C, high
ss_cold_rc_low  ss, 1.62 V,      1.195     7.32      45.1      0.375       0
                -40 C, low
ff_hot_rc_high  ff, 1.98 V,      0.458     8.24      49.3      0.125       0
                85 C, high
tt              tt, 1.8 V,       0.641     6.17      37.3      0.375       0
                27 C, typical
ss_cold         ss, 1.62 V,      1.195     7.32      45.1      0.4375      0
                -40 C, high
ff_hot          ff, 1.98 V,      0.458     8.24      49.3      0.125       0
                85 C, low
==============  ===============  ========  ========  ========  ==========  ======

The three sign-off corners come from ``signoff sim signoff/habix.toml BENCH
--corner CORNER --schematic`` on the same netlist.

The decision time meets the specification's 2.0 ns at every crossing, and the
slowest crossing, ss_cold_rc_low, equals ss_cold. Every block
works at every crossing, and the ramp gives no code error anywhere.

The kick of one slice misses the 0.7 mV a slice budget at every crossing, and
the kick on the input node of the whole circuit misses the specification's
5 mV at every crossing, by 40 to 50 mV. Both are worst at ff_hot_rc_high, where
they equal ff_hot, at 0.55 V.

The ramp misses the specification's 0.3 LSB transition error at three
crossings and at tt and ss_cold. At each of them the worst transition is
transition 7, at 1.011 V (1.015 V at ss_cold) against 0.9875 V, where the nMOS pairs' charge pulls
VIN down during the decision. The fast crossing at 1.98 V meets it with
0.125 LSB. These misses are the transitions row of signoff/pending, and no
crossing adds a failure that the sign-off corners do not show.

Swapping the passives against the transistors moves no figure by more than
2 ps, 0.01 mV or one 3.9 mV step of the ramp. The ladder holds the only
resistors and capacitors of the kit in these benches.

An earlier run of the same benches, on the netlist with the lvt pMOS pair,
stopped working at ff_hot_rc_high and at ff_hot (2 code errors, kick of
102 mV). That failure led to the regular-threshold pair (Habix design notes and
failures, Section 3.1).

2. Revision 3 design runs
=========================

Revision 3 places a static preamplifier (habix_preamp) in front of every
comparator and sets the seven tails from one bias block (habix_bias). The runs
of this section were made outside CI on the schematic, on the final netlist of
commit 61f3723 (Section 2.6), after CI's own run of that commit. Each table
names its command. ``RUNS`` sets the folder under which the make targets write
(``build`` unless given), and the runs below used ``RUNS=build/design``.

2.1 One-slice kick against VIN
------------------------------

The kick sweep holds one slice on its own 1 kOhm and 1 pF input, with the
clock driver and the bias block, and steps VIN from 0.55 V to 1.05 V in 50 mV
steps, with the reference input 10 mV above VIN. The figure is the peak on the
input node against its level before CK, worst over cycles 3 to 8. Table 2.1
gives it at the three sign-off corners, from ``make kick-sweep`` (one
``signoff sim signoff/habix.toml kick_sweep --corner CORNER --samples 0`` a
corner).

Table 2.1. Kick of one slice on VIN (mV), schematic

=======  =====  =======  ======
VIN (V)  tt     ss_cold  ff_hot
=======  =====  =======  ======
0.55     0.107  0.085    0.143
0.60     0.100  0.058    0.139
0.65     0.099  0.054    0.138
0.70     0.098  0.053    0.137
0.75     0.098  0.052    0.137
0.80     0.098  0.052    0.137
0.85     0.098  0.052    0.137
0.90     0.098  0.053    0.137
0.95     0.098  0.054    0.137
1.00     0.099  0.056    0.137
1.05     0.100  0.061    0.138
=======  =====  =======  ======

Every level meets the budget of 0.5 mV a slice by a factor of 3.5 or more, and
ff_hot is the worst corner. The kick is nearly flat in VIN, as a fixed
operating point of the input device leads one to expect, and rises at 0.55 V,
where the input pair's tail has the least headroom.

2.2 Bias line decoupling
------------------------

The bias block's decoupling capacitor (xc1, cap_mim_m3_1 of 20 x 20 um) was
removed from a copy of the project made by ``bench/design/variant.py FOLDER
--cell habix_bias --remove xc1``, and the kick sweep was repeated on the copy
(``make kick-decoupling``). Every level of every corner gave the same figure
as Table 2.1 to the last digit, so on the one-slice sweep the capacitor buys
nothing measurable. On an earlier netlist the whole circuit at tt gave 2.081 mV
without the capacitor and 2.083 mV with it. The kick on VIN comes from the
swing of the preamplifier outputs through the input devices' gate-drain
overlap (Habix architecture, Section 3), not from the bias line.

2.3 Corner crossings of the preamplifier and the decision
---------------------------------------------------------

The crossings of Section 1 were repeated on the preamplifier bench and the
decision bench (``make crossings``). Every run leaves the mismatch samples out
(``--samples 0``). The sign-off corners come from CI's run of the same netlist.
Table 2.3 gives the worst tap of the time constant and the decision time, the
least gain, and tap 1's tail headroom, tail current, output common mode and
input capacitance.

Table 2.3. Preamplifier and decision at the crossings and the sign-off corners, schematic

======================  ===========  ===========  ==============  ==============  ======  =======  ======
Figure                  ff_1v62_hot  ss_1v62_hot  ss_cold_rc_low  ff_hot_rc_high  tt      ss_cold  ff_hot
======================  ===========  ===========  ==============  ==============  ======  =======  ======
time constant (ns)      0.751        0.872        0.684           0.742           0.692   0.755    0.632
gain, least             3.68         3.35         3.26            3.67            3.57    3.12     3.81
tail headroom (mV)      60.2         36.3         -5.1            63.3            28.3    3.9      46.1
tail current (uA)       11.95        9.23         8.83            11.90           11.32   7.29     15.46
common mode, tap 1 (V)  0.889        0.796        0.661           1.250           0.945   0.689    1.187
input capacitance (fF)  30.8         30.4         37.0            30.5            31.9    34.6     31.4
decision time (ns)      0.579        0.919        0.981           0.406           0.578   1.000    0.406
======================  ===========  ===========  ==============  ==============  ======  =======  ======

The decision time meets the 2.0 ns limit at every crossing, and the
preamplifier's time constant stays within 1.0 ns everywhere. The figure that
the crossings move most is the tail's headroom at tap 1. At ss_cold_rc_low the
low passives raise the bias current while the transistors stay slow, so the
tail node at tap 1 sits 5 mV below the tail device's vdsat, and the input
capacitance of one preamplifier rises to 37 fF against the 35 fF a slice of
the VIN load budget. The tail then leaves saturation by a few millivolts, with
no effect on the decision time, which is 0.98 ns there. Both are recorded here
rather than held as rows, because the passives' corner apart from the
transistors' is not a sign-off corner.

2.4 Wiring estimate
-------------------

The drawn slice is budgeted 35 fF of wiring on its switching nets, with no net
above 8 fF. To learn its cost before the drawing exists, a copy of the project
was given that wiring as capacitors to VSS on the nets that a compact drawing
would load (``bench/design/wiring.py FOLDER``, ``make wiring``). The static
nets get none: VDD, VSS, the inputs, BIAS, the preamplifier outputs (ap, an)
and the preamplifier's tail. Table 2.4 lists the share of each net. CK and CKB
cross the whole comparator to nine and six gates, so they take the largest
share. The comparator outputs run to the SR latch at the end of the row. The
stage nets join two or three devices in one row, and the latch's inner nets
are mostly abutted diffusion.

Table 2.4. Estimated wiring of a compact slice

================  =====  ===========
Block             Net    Wiring (fF)
================  =====  ===========
habix_slice       ck     8
habix_slice       ckb    6
habix_slice       outp   2
habix_slice       outn   2
habix_slice       q      1
habix_slice       out    0.5
habix_comparator  fp     1.25
habix_comparator  fn     1.25
habix_comparator  rp     1.25
habix_comparator  rn     1.25
habix_comparator  rp1    1.25
habix_comparator  rn1    1.25
habix_comparator  fp1    1.25
habix_comparator  fn1    1.25
habix_comparator  lp     1
habix_comparator  ln     1
habix_comparator  tn     0.5
habix_comparator  tp     0.5
habix_comparator  sp     0.25
habix_comparator  sn     0.25
habix_comparator  fp1b   0.25
habix_comparator  fn1b   0.25
habix_comparator  lpb    0.25
habix_comparator  lnb    0.25
habix_comparator  jn     0.25
habix_comparator  jp     0.25
habix_srlatch     qb     0.5
                  total  35
================  =====  ===========

Table 2.5 sets the copy beside CI's run of the netlist without the estimate.
The power comes from the power bench at tt and the decision time from the
decision bench at ss_cold, run in the copy with ``signoff sim
signoff/habix.toml BENCH --corner CORNER --samples 0``.

Table 2.5. Cost of the estimated wiring, schematic

=============================  =======  ==========  ==========
Figure                         Without  With 35 fF  Difference
=============================  =======  ==========  ==========
Power at tt (mW)               0.822    0.967       +0.145
Decision time at ss_cold (ns)  1.000    1.198       +0.198
=============================  =======  ==========  ==========

Every THERM and CODE bit toggles in both power runs. The wiring costs
145 uW, within the 160 uW of the budget (4.1 uW per fF a slice), and leaves
the power 33 uW under the 1 mW limit. The decision time at ss_cold rises to
1.198 ns, inside the 1.5 ns target of the drawn slice.

2.5 Power bench input step
--------------------------

The power bench steps VIN between 0.55 V and 1.05 V every cycle. The step
must come after the comparators have integrated, and early enough that the
1 kOhm DAC node and each preamplifier settle before the next edge. CK reaches
the slices 0.244 ns after CLK at tt (scratch run of the power bench with the
slice clock saved), so VIN steps at 1.65 ns, mid edge, 0.65 ns after CLK and
0.41 ns after CK at the slices.

VIN then crosses tap 1 only about 2.2 ns before the next edge, and slice 1's
preamplifier must first bring back the output that a full-scale input drove
high. The first sized preamplifier, with a cross-coupled load, did not, and
THERM0 and CODE0 never toggled. Stepping 0.15 to 0.18 ns earlier did not
change that. The final preamplifier, with plain diode loads, recovers within
the cycle and every bit toggles (Habix design notes and failures,
Section 5.3).

2.6 Netlist state
-----------------

Every run of this section was made on the netlist with these checksums
(``md5sum spice/*.spice``), that of commit 61f3723.

=================================  ================================
File                               MD5
=================================  ================================
spice/habix_bias.spice             7814f8527b27161afc0617b1162ce0f2
spice/habix_clkgen.spice           5cca9b5796a1c98260c235ca6336a6e5
spice/habix_comparator.spice       e4610d41fedb5db23d872c2fa7c792e3
spice/habix_comparator_nmos.spice  6ea92fe69c27d06dca38039efef61ae4
spice/habix_ladder.spice           352d109412f734709d735568dbe4ab38
spice/habix_preamp.spice           83178fd3e30ea13ee7e9209fc3243997
spice/habix_slice.spice            4af2fbfe0c8fb872a3e698222b8f34fd
spice/habix_slice_nmos.spice       293f99936bcb827acd44550f4bd1ceed
spice/habix_srlatch.spice          415ba9ccc752dcf8483ddc89b690fb86
spice/habix_top.spice              e0816d34f7acc6a8a55612239317be9d
=================================  ================================
