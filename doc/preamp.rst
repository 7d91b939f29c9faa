====================================
Habix preamplifier and bias block
====================================

1. Design
=========

Each comparator slice starts with habix_preamp, a static differential pair
that drives the inputs of habix_comparator. The pair is nfet_01v8_lvt, its
tail is an nfet_01v8 mirrored from the bias line, and its loads are
pfet_01v8_lvt diodes with a narrower cross-coupled pfet_01v8_lvt pair beside
them. OUTN is the drain of the INP device, so OUTP rises with INP. The
preamplifier is always on, so the device whose gate is VIN sits at a fixed
operating point and nothing on VIN switches.

One habix_bias block serves the seven slices. A res_high_po resistor from VDD
feeds a diode-connected nfet_01v8 at a third of a tail's width, and a
cap_mim_m3_1 capacitor decouples the bias line at the block. The reference has
no loop, so it needs no start-up circuit. Its current follows VDD, temperature
and the resistor corner.

The ports of the two blocks are listed below.

==============  ===================================  ==============================================
Block           Port                                 Function
==============  ===================================  ==============================================
habix_preamp    vdd, vss                             supply
habix_preamp    inp, inn                             VIN and the ladder tap
habix_preamp    bias                                 tail gate, from habix_bias
habix_preamp    outp, outn                           to the comparator's inp and inn (ap and an)
habix_bias      vdd, vss                             supply
habix_bias      bias                                 bias line to the seven tails
==============  ===================================  ==============================================

2. Operating point
==================

The diode loads set the comparator's input common mode to VDD less the
source-gate voltage of a load, so it is the same at every tap but moves with
the corner. The comparator must integrate and decide at each of these levels.
The table gives the mean of OUTP and OUTN with both inputs at the tap.

=========  ========  ========  ========
Corner     Tap 1     Tap 4     Tap 7
=========  ========  ========  ========
ss_cold    0.821 V   0.799 V   0.793 V
tt         1.142 V   1.127 V   1.121 V
ff_hot     1.442 V   1.428 V   1.421 V
=========  ========  ========  ========

The bias current and the tail currents follow. The tail current falls at
tap 1, where the tail node is lowest (Section 3). Power is that of the bias
block and seven preamplifiers, with the taps between 1, 4 and 7 taken as the
mean of those three.

=========  ============  =============  =============  =============  ==========
Corner     Bias branch   Tail, tap 1    Tail, tap 4    Tail, tap 7    Power
=========  ============  =============  =============  =============  ==========
ss_cold    3.47 uA       7.35 uA        9.23 uA        9.79 uA        105 uW
tt         4.61 uA       11.35 uA       12.71 uA       13.34 uA       165 uW
ff_hot     5.99 uA       15.50 uA       16.83 uA       17.57 uA       242 uW
=========  ============  =============  =============  =============  ==========

Every figure in Sections 2, 3 and 5 is from the schematic, made by
``signoff sim signoff/habix.toml preamp --corner C`` into build/helper_a/final/C,
with habix_comparator as it stood on the same day as the load.

3. Input type and headroom
==========================

The tail node sits one gate-source voltage below the tap. At tap 1
(0.6125 V) and ss_cold little is left, because nfet_01v8_lvt has its highest
threshold there and a short lvt device loses its low threshold. The
thresholds below are BSIM operating-point values at 0.55 V gate and 0.6 V drain
for a 4 um wide device (scratch deck build/helper_a/vth.sp, run by
``signoff sim build/helper_a/char.toml vth --corner C`` into
build/helper_a/vth_C).

=========  ========  =========  ========  ========
Corner     L 0.5     L 0.65     L 1       L 2
=========  ========  =========  ========  ========
tt         0.518 V   0.503 V    0.485 V   0.459 V
ss_cold    0.600 V   0.584 V    0.565 V   0.537 V
ff_hot     0.444 V   0.430 V    0.412 V   0.389 V
=========  ========  =========  ========  ========

The input devices therefore use L of 1 um and a W/L of 8, so they run in weak
inversion, and the tail is 60 um wide at 0.5 um, so its own saturation voltage
drops to about 38 mV at ss_cold. Headroom is the tail node less the tail
device's BSIM vdsat. It is positive at every corner and tap, and smallest at
tap 1 and ss_cold.

=========  ==========================  ==========================
Corner     Tap 1: tail node, headroom  Tap 7: tail node, headroom
=========  ==========================  ==========================
ss_cold    42.5 mV, 4.9 mV             349.9 mV, 312.2 mV
tt         80.2 mV, 29.7 mV            393.2 mV, 342.7 mV
ff_hot     110.8 mV, 47.9 mV           426.0 mV, 363.0 mV
=========  ==========================  ==========================

The first cut (tail w=4 l=2 in strong inversion, input w=4 l=1) left its tail
node at tap 1 at 79 mV against 177 mV of vdsat at tt, and at 42 mV against
126 mV at ss_cold (scratch runs build/helper_a/trials/base_C). Even the present sizes lose a quarter of the tail current at tap 1 and
ss_cold against tap 7, because a weakly inverted tail at 2 U_T still conducts
less than in full saturation. A pMOS input does worse at its own end of the
range. At tap 7 and 1.62 V it has 0.63 V of source-gate voltage before any tail
headroom, which is the threshold of pfet_01v8_lvt at ss_cold, and
pfet_01v8_lvt needs 15 um2 a device for the same pair sigma. One nMOS type and
one slice are kept.

4. Device sizes
===============

The sizes and the reason for each are listed below. Mismatch sigmas use the
kit's coefficients for a pair (nfet_01v8_lvt 5.456 mV um, pfet_01v8_lvt
10.89 mV um, each times the square root of 2).

=========  ==============  ===============  ==================================================
Device     Type            W / L (um)       Reason
=========  ==============  ===============  ==================================================
xm1, xm2   nfet_01v8_lvt   8 / 1            2.7 mV pair sigma, weak inversion for tap 1
xm3        nfet_01v8       60 / 0.5         three bias diodes, vdsat under the tap 1 tail node
xm4, xm5   pfet_01v8_lvt   2.4 / 0.8        common mode near 0.8 V at ss_cold, time constant
xm6, xm7   pfet_01v8_lvt   0.6 / 0.8        a quarter of the diodes, gain near 3.8
xr1        res_high_po     0.35 / 266       about 270 kohm, 4.6 uA at tt
xm1 bias   nfet_01v8       20 / 0.5         a third of a tail at the same length
xc1 bias   cap_mim_m3_1    20 / 20          about 0.8 pF on the bias line
=========  ==============  ===============  ==================================================

5. Performance
==============

The table gives the worst of taps 1, 4 and 7 at each corner, without
mismatch. The time constant is that of the differential output over the
differential gate voltage, with the comparator held in reset. The input
capacitance is that of one preamplifier on the VIN node at 1 MHz, against
35 fF a preamplifier, so that seven stay under 250 fF.

=========================  ==========  ==========  ==========
Figure                     ss_cold     tt          ff_hot
=========================  ==========  ==========  ==========
Gain (tap 1)               3.37        3.83        4.17
Time constant (tap 1)      0.98 ns     0.92 ns     0.87 ns
Input capacitance (tap 1)  34.3 fF     31.8 fF     31.5 fF
Hysteresis                 < 1e-9 mV   < 1e-9 mV   < 1e-9 mV
=========================  ==========  ==========  ==========

With mismatch, 30 fixed-seed samples at tt and at ss_cold, in the sample
folders of the same run folders, give the figures below. The trip point is the input at
which the preamplifier's differential output crosses zero, so its sigma is the
preamplifier's own offset, without the comparator's.

===========================  ====================  ====================
Figure                       tt, 27 C              ss_cold
===========================  ====================  ====================
Trip point sigma, tap 1      6.3 mV                7.1 mV
Trip point sigma, tap 4      5.5 mV                6.0 mV
Trip point sigma, tap 7      4.5 mV                5.0 mV
Time constant, worst sample  0.99 ns               1.10 ns
Gain, least sample           3.67                  3.15
Headroom, least sample       25.1 mV               1.1 mV
Hysteresis, worst sample     4e-5 mV               5e-5 mV
===========================  ====================  ====================

The hysteresis stays at the sweep's numerical floor in every sample, so the
cross-coupled load never latches.

6. Offset against time constant
===============================

The loads set most of the preamplifier's offset. At a fixed output common mode
their share referred to the input falls only with the square root of their
gate area, and the cross-coupled pair does not change it. Their gates are also
the larger part of the output capacitance, so every square micrometre spent on
matching adds to the time constant. At about 12 uA a slice the two limits
cannot both be held at the planned 1.5 mV load share. The measured points at tt
are listed below. The final row is from build/helper_a/final/tt. The other
three are scratch runs (build/helper_a/nocomp_tt, build/helper_a/v6_tt and
build/helper_a/v6_nocomp) of an earlier cut with a 42 um tail and 4.3 uA in the
bias branch, which is about 3% slower, and in the runs without a comparator
its three instances were left out of a copy of the bench.

=================================  ===================  =================
Loads (diode and cross pair)       Comparator load      Time constant
=================================  ===================  =================
2.4 / 0.8 and 0.6 / 0.8 (final)    habix_comparator     0.92 ns
2.4 / 0.8 and 0.6 / 0.8            none                 0.56 ns
3.8 / 1.25 and 0.95 / 1.25         habix_comparator     1.64 ns
3.8 / 1.25 and 0.95 / 1.25         none                 1.23 ns
=================================  ===================  =================

A scratch copy with loads of 3.2 / 1.0 and 0.5 / 1.0 (build/helper_a/alt, and
build/helper_a/alt_mc for 30 samples at tt on the same seeds) shows the other
side of the trade. It holds 0.90 ns at tt and 0.94 ns at ss_cold, and its
trip point sigma falls to 5.6, 5.1 and 4.0 mV at taps 1, 4 and 7, but its gain
drops to 3.20 at tt and 2.79 at ss_cold, so the comparator's share grows by
a fifth.

The final loads hold the time constant with the present comparator and leave
about 4.8 mV of load sigma at the input, which makes the preamplifier's own
sigma 4.5 to 6.3 mV at tt. The offset rows include the comparator's share on
top of that. Any capacitance taken off the preamplifier outputs by a smaller
comparator can be spent on larger loads at the same time constant.

7. Testbench
============

bench/preamp.sp holds one habix_bias, habix_clkgen with CLK held low through
50 ohm, and three preamplifiers at taps 1, 4 and 7, each driving a
habix_comparator and its habix_srlatch. VIN comes through 1 kohm into 1 pF and
the tap through 500 ohm into 2.4 pF. The comparators stay in reset, which is
the phase in which a preamplifier settles after VIN moves on the falling edge.
The bench runs an operating point, an AC sweep, and for each tap a DC sweep of
VIN up and then down through the tap in 0.25 mV steps over 40 mV each side.
The worst-of-taps figures are printed only when every gain, corner frequency,
capacitance and trip point was found.

The project rows in signoff/habix.toml judge the bench as follows.

==========================  =======================  ==============  ================
Row                         Figure                   Limit           Corners
==========================  =======================  ==============  ================
preamp_tau_tt               preamp.tau_ns            at most 1.0 ns  tt
preamp_tau_ss_cold          preamp.tau_ns            at most 1.5 ns  ss_cold
preamp_headroom             preamp.headroom_mv       at least 0 mV   all three
preamp_gain                 preamp.gain              at least 3.0    all three
preamp_hysteresis           preamp.hysteresis_mv     at most 0.1 mV  all three
preamp_hysteresis_mismatch  preamp.hysteresis_mv     at most 0.1 mV  tt, 30 samples
==========================  =======================  ==============  ================

A headroom of 0 mV means the tail device is exactly at its BSIM saturation
voltage. The gain limit keeps the comparator's own offset, divided by the
gain, within its share of the offset budget. A latching load would show a
hysteresis of at least one sweep step (0.25 mV), so 0.1 mV separates the two
cases.
