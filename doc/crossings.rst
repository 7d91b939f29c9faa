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
of this section were made outside CI on the schematic, while the
preamplifier and the comparator were still being resized, all on the netlist
of Section 2.6. Each table names its command and run folder. ``RUNS`` sets the
folder under which the make targets write (``build`` unless given).

2.1 One-slice kick against VIN
------------------------------

The kick sweep holds one slice on its own 1 kOhm and 1 pF input, with the
clock driver and the bias block, and steps VIN from 0.55 V to 1.05 V in 50 mV
steps. The figure is the peak on the input node against its level before CK,
worst over cycles 3 to 8. Table 2.1 gives it at the three sign-off corners,
from ``make kick-sweep RUNS=build/helper_c`` (one ``signoff sim
signoff/habix.toml kick_sweep --corner CORNER --samples 0`` a corner, run
folders ``build/helper_c/kick_sweep/CORNER``).

Table 2.1. Kick of one slice on VIN (mV), schematic

=======  =====  =======  ======
VIN (V)  tt     ss_cold  ff_hot
=======  =====  =======  ======
0.55     0.137  0.090    0.197
0.60     0.133  0.076    0.195
0.65     0.132  0.073    0.195
0.70     0.132  0.073    0.194
0.75     0.132  0.073    0.194
0.80     0.132  0.073    0.194
0.85     0.132  0.073    0.195
0.90     0.133  0.073    0.195
0.95     0.133  0.074    0.195
1.00     0.134  0.074    0.195
1.05     0.134  0.075    0.196
=======  =====  =======  ======

Every level meets the budget of 0.5 mV a slice by a factor of 2.5 or more,
and ff_hot is the worst corner. The kick moves by less than 20 uV across the
range above 0.6 V, as a fixed operating point of the input device leads one to
expect. It rises at 0.55 V, most at ss_cold, where the input pair's common
mode is lowest and its tail has the least headroom.

2.2 Bias line decoupling
------------------------

The bias block's decoupling capacitor (xc1, cap_mim_m3_1 of 20 x 20 um) was
removed from a copy of the project made by ``bench/design/variant.py FOLDER
--cell habix_bias --remove xc1``, and the kick sweep was repeated on the copy
(``make kick-decoupling RUNS=build/helper_c``, run folders
``build/helper_c/variants/no_decoupling/build/kick_sweep/CORNER``). Table 2.2
sets the worst level of each sweep beside that of Table 2.1.

Table 2.2. Worst kick of one slice on VIN (mV), with and without decoupling, schematic

====================  =====  =======  ======
Bias line             tt     ss_cold  ff_hot
====================  =====  =======  ======
decoupled (xc1)       0.137  0.090    0.197
without xc1           0.137  0.090    0.197
====================  =====  =======  ======

Without the capacitor the kick of one slice moves by less than 1 uV at every
corner. The whole circuit, where seven tails share the line, was run at tt in
the copy and in the project (``signoff sim signoff/habix.toml kickback --corner
tt --samples 0``, run folders
``build/helper_c/variants/no_decoupling/build/kickback_tt`` and
``build/helper_c/corners/kickback_tt``). It gave 2.081 mV without the capacitor
and 2.083 mV with it, against the 5 mV limit. On this netlist the decoupling
therefore buys nothing measurable on VIN. This agrees with Habix
architecture, Section 3, where the kick on VIN comes from the swing of the
preamplifier outputs through the input devices' gate-drain overlap.

2.3 Corner crossings of the preamplifier and the decision
---------------------------------------------------------

The crossings of Section 1 were repeated on the preamplifier bench and the
decision bench (``make crossings RUNS=build/helper_c``, run folders
``build/helper_c/crossings/BENCH_CROSSING``). Every run leaves the mismatch
samples out (``--samples 0``). The three sign-off corners come from
``signoff sim signoff/habix.toml BENCH --corner CORNER --samples 0`` on the same
netlist (run folders ``build/helper_c/corners/BENCH_CORNER``). Table 2.3 gives
the worst tap of each figure: the longest time constant and decision time,
and the least gain, tail headroom and tail current. The common mode is that of
the preamplifier outputs at tap 1.

Table 2.3. Preamplifier and decision at the crossings and the sign-off corners, schematic

======================  ===========  ===========  ==============  ==============  ======  =======  ======
Figure                  ff_1v62_hot  ss_1v62_hot  ss_cold_rc_low  ff_hot_rc_high  tt      ss_cold  ff_hot
======================  ===========  ===========  ==============  ==============  ======  =======  ======
time constant (ns)      1.026        1.090        0.869           1.019           0.918   0.979    0.870
gain, least             4.029        3.423        3.464           4.019           3.830   3.374    4.166
tail headroom (mV)      61.981       37.788       -4.195          65.065          29.734  4.862    47.941
current (uA)            11.971       9.247        8.935           11.922          11.353  7.350    15.497
common mode, tap 1 (V)  1.122        0.984        0.802           1.482           1.142   0.821    1.442
decision time (ns)      0.564        0.842        1.061           0.409           0.553   0.991    0.410
======================  ===========  ===========  ==============  ==============  ======  =======  ======

The decision time meets the 2.0 ns limit everywhere, and the slowest case is
ss_cold_rc_low at 1.061 ns, where the low passives raise the bias current but
leave tap 1's tail 4 mV short of saturation. The preamplifier's time constant
stays within the 1.5 ns allowed at ss_cold at every crossing and meets 1.0 ns
at tt, but three crossings reach 1.02 to 1.09 ns. The tail's headroom at
tap 1 is the figure that the crossings move most. It falls from 30 mV at tt to
5 mV at ss_cold and below zero at ss_cold_rc_low, so at tap 1 the tail leaves
saturation at the slow corners.

2.4 Wiring estimate
-------------------

The drawn slice is budgeted 35 fF of wiring on its switching nets, with no net
above 8 fF. To learn its cost before the drawing exists, a copy of the project
was given that wiring as capacitors to VSS on the nets that a compact drawing
would load (``bench/design/wiring.py FOLDER``, ``make wiring
RUNS=build/helper_c``). The static nets get none: VDD, VSS, the inputs, BIAS,
the preamplifier outputs (ap, an) and the preamplifier's tail. Table 2.4 lists
the share of each net. CK and CKB cross the whole comparator to nine and six
gates, so they take the largest share. The comparator outputs run to the SR
latch at the end of the row. The stage nets join two or three devices in one
row, and the latch's inner nets are mostly abutted diffusion.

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

Table 2.5 sets the copy beside the netlist without the estimate. The power
comes from the power bench at tt (``signoff sim signoff/habix.toml power
--corner tt --samples 0``) and the decision time from the decision bench at
ss_cold, run in the copy (run folders
``build/helper_c/variants/wiring/build/power`` and ``.../build/decision``) and
in the project (``build/helper_c/corners/power_tt`` and
``build/helper_c/corners/decision_ss_cold``).

Table 2.5. Cost of the estimated wiring, schematic

=============================  =======  ==========  ==========
Figure                         Without  With 35 fF  Difference
=============================  =======  ==========  ==========
Power at tt (mW)               0.952    1.097       +0.145
Decision time at ss_cold (ns)  0.991    1.211       +0.220
=============================  =======  ==========  ==========

The power bench gave no figure on either netlist, because THERM0 (and with it
CODE0) never fell. Slice 1's preamplifier does not recover within the cycle
from VIN at 1.05 V to VIN at 0.55 V, and it still reads VIN above tap 1 at
the next edge (Section 2.5). The power in the table is therefore the average
over the bench's window from the run's own power.txt, taken without the
toggle check, with the same two bits idle in both runs. The difference is the
wiring's cost, 145 uW against the 160 uW of the budget (4.1 uW per fF a slice).
The decision time at ss_cold rises by 0.22 ns to 1.211 ns, inside the 1.5 ns
target of the drawn slice.

2.5 Power bench input step
--------------------------

The power bench steps VIN between 0.55 V and 1.05 V every cycle. The step
must come after the comparators have integrated, and early enough that the
1 kOhm DAC node and each preamplifier settle before the next edge. CK reaches
the slices 0.244 ns after CLK at tt (scratch run of the power bench with the
slice clock saved, ``build/helper_c/power_ck2``), so VIN now steps at 1.65 ns,
mid edge, 0.65 ns after CLK and 0.41 ns after CK at the slices.

On the netlist of Section 2.6 every THERM and CODE bit toggles at tt but
THERM0 and CODE0. Table 2.6 gives slice 1 at 21.2 ns, just before CK reaches it at 21.244 ns,
after VIN has come down from 1.05 V.

Table 2.6. Slice 1 at 21.2 ns, before the CK edge, tt, schematic

============================  =========
Node                          Voltage
============================  =========
VIN at the slice (vin_1)      0.562 V
Tap 1 at the slice (tap1_s)   0.614 V
Preamplifier output ap        1.398 V
Preamplifier output an        1.184 V
Preamplifier tail             0.071 V
============================  =========

The preamplifier still reads VIN above tap 1, 52 mV after VIN crossed below
it. With both inputs near 0.6 V its tail keeps about 70 mV, and ap, which sat
near VDD while VIN was high, is discharged slowly. A step 0.15 ns earlier gave
the same result (``build/helper_c/power_early``, earlier netlist), so the step
time is not the cause. The power bench keeps failing until the preamplifier
recovers from full scale within the cycle at tap 1.

2.6 Netlist state
-----------------

Every run of this section was made on the netlist with these checksums
(``md5sum spice/*.spice``), read before the first run. While the runs were
made, spice/habix_comparator.spice changed in its comments alone, and the
netlist that signoff assembled for each run (cells.spice in its folder) holds
the same comparator throughout.

=================================  ================================
File                               MD5
=================================  ================================
spice/habix_bias.spice             7814f8527b27161afc0617b1162ce0f2
spice/habix_clkgen.spice           46b10afab6ce0a6f6dfb998a8506b143
spice/habix_comparator.spice       dcf516d083971df57fb17e260a05e5e3
spice/habix_comparator_nmos.spice  d852008e702dfe5d4da68f856c0796d7
spice/habix_encoder.spice          6cddba9a7fa42ef2fd3eb6efec9829f6
spice/habix_ladder.spice           352d109412f734709d735568dbe4ab38
spice/habix_preamp.spice           43708990dfe3f36e5fb96db059ab683f
spice/habix_slice.spice            4af2fbfe0c8fb872a3e698222b8f34fd
spice/habix_slice_nmos.spice       293f99936bcb827acd44550f4bd1ceed
spice/habix_srlatch.spice          415ba9ccc752dcf8483ddc89b690fb86
spice/habix_top.spice              e0816d34f7acc6a8a55612239317be9d
=================================  ================================
