====================================
Habix preamplifier and bias block
====================================

1. Design
=========

Each comparator slice starts with habix_preamp, a static differential pair
that drives the inputs of habix_comparator. The pair is nfet_01v8_lvt, its
tail is an nfet_01v8 mirrored from the bias line, and its loads are
pfet_01v8_lvt diodes in strong inversion. OUTN is the drain of the INP device,
so OUTP rises with INP. The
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
The table gives the mean of OUTP and OUTN with both inputs at the tap and the
comparators in reset.

=========  ========  ========  ========
Corner     Tap 1     Tap 4     Tap 7
=========  ========  ========  ========
ss_cold    0.689 V   0.655 V   0.645 V
tt         0.945 V   0.922 V   0.912 V
ff_hot     1.187 V   1.166 V   1.155 V
=========  ========  ========  ========

The bias current and the tail currents follow. The tail current falls at
tap 1, where the tail node is lowest (Section 3). Power is that of the bias
block and seven preamplifiers, with the taps between 1, 4 and 7 taken as the
mean of those three.

=========  ============  =============  =============  =============  ==========
Corner     Bias branch   Tail, tap 1    Tail, tap 4    Tail, tap 7    Power
=========  ============  =============  =============  =============  ==========
ss_cold    3.47 uA       7.29 uA        9.23 uA        9.78 uA        105 uW
tt         4.61 uA       11.32 uA       12.70 uA       13.33 uA       165 uW
ff_hot     5.99 uA       15.46 uA       16.82 uA       17.56 uA       242 uW
=========  ============  =============  =============  =============  ==========

Every figure in Sections 2, 3 and 5 is from the schematic, from the preamp
bench of CI's run (``signoff run signoff/habix.toml``), repeated by
``signoff sim signoff/habix.toml preamp --corner C --samples 0`` on the same
netlist.

3. Input type and headroom
==========================

The tail node sits one gate-source voltage below the tap. At tap 1
(0.6125 V) and ss_cold little is left, because nfet_01v8_lvt has its highest
threshold there and a short lvt device loses its low threshold. The
thresholds below are BSIM operating-point values at 0.55 V gate and 0.6 V drain
for a 4 um wide device (a scratch deck of single devices, run with
``signoff sim`` at each corner).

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
ss_cold    41.6 mV, 3.9 mV             348.3 mV, 310.6 mV
tt         78.7 mV, 28.3 mV            391.3 mV, 340.8 mV
ff_hot     109.0 mV, 46.1 mV           423.8 mV, 360.9 mV
=========  ==========================  ==========================

The first cut (tail w=4 l=2 in strong inversion, input w=4 l=1) left its tail
node at tap 1 at 79 mV against 177 mV of vdsat at tt, and at 42 mV against
126 mV at ss_cold (scratch runs). Even the present sizes lose a quarter of the tail current at tap 1 and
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
xm4, xm5   pfet_01v8_lvt   2 / 1.5          strong inversion, so gm_load / gm_in stays low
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
Gain (tap 1)               3.12        3.57        3.81
Time constant (tap 1)      0.76 ns     0.69 ns     0.63 ns
Input capacitance (tap 1)  34.6 fF     31.9 fF     31.4 fF
Hysteresis                 < 1e-9 mV   < 1e-9 mV   < 1e-9 mV
=========================  ==========  ==========  ==========

The loads are plain diodes, so the DC transfer has no hysteresis, and the
hysteresis figure is the sweep's numerical floor.

6. Loads, offset, recovery and kick
===================================

The loads set most of the preamplifier's offset, and four limits pull their
size in different directions. Their share of the offset, referred to the
input, is their own sigma times gm_load / gm_in, so it falls with their area
and with a lower gm/I. Their gates are most of the output capacitance, so area
costs time constant. The common mode, VDD less a load's source-gate voltage,
falls as the loads go deeper into strong inversion, and a low common mode
leaves the VIN device's drain close to its linear region when the slice is
driven hard, which raised the kick on VIN (Habix kickback design record,
Section 9). And after a full-scale step the preamplifier must bring its far
output back within about 2 ns at tap 1, which a cross-coupled load prevented
(Habix design notes and failures, Section 5.3).

The first sized loads were pfet_01v8_lvt diodes of 2.4/0.8 um with a
cross-coupled pair of 0.6/0.8 um beside them. They gave a gain of 3.4 to 4.2
and a time constant of 0.87 to 0.98 ns, but about 4.8 mV of load sigma at the
input (offset_tap1 8.0 mV on the slice) and no recovery from a full-scale step
in the power bench. The table gives the states that followed, at tt unless
named, each from scratch runs on copies of the project.

=========================================  ==========  ======  ===========  ================================
Loads                                      Gain        Time    offset_tap1  Result
                                           (ss_cold)   const.  at 27 C
=========================================  ==========  ======  ===========  ================================
2.4/0.8 diodes, 0.6/0.8 cross pair         3.83        0.79    8.0 mV       slice 1 does not recover
(first sized)                              (3.37)      ns
As above, tail at 4.5 times the bias       4.00        0.65    8.45 mV      recovers; 75 uW more; tail 6 mV
diode                                      (3.51)      ns                   short of vdsat at ss_cold
As first, with a 1.8 uA bleed on each      3.13        0.92    not run      does not recover
output                                                 ns
No cross pair, 2.4/0.8 diodes              2.51        0.50    not run      recovers; gain too low
                                                       ns
No cross pair, 2/1.5 diodes (final)        3.57        0.69    6.0 mV       recovers
                                           (3.12)      ns
No cross pair, 2.4/1.2 diodes              not run     not     7.43 mV      gain 2.61 at ss_cold
                                           (2.61)      run
=========================================  ==========  ======  ===========  ================================

The final loads run at W/L of 1.33 in strong inversion. Their gm falls
against the input pair's, which raises the gain without a cross-coupled pair
and lowers their share of the offset, and with no positive feedback the far
output recovers from a full-scale step within the cycle. The common mode falls
to about 0.69 V at ss_cold, where the comparator's lvt pMOS pair decides.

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
==========================  =======================  ==============  ================

A headroom of 0 mV means the tail device is exactly at its BSIM saturation
voltage. The gain limit keeps the comparator's own offset, divided by the
gain, within its share of the offset budget. The hysteresis row holds the DC
transfer free of any latching. A latching load would show a hysteresis of at
least one sweep step (0.25 mV), so 0.1 mV separates the two cases. The loads
now hold no positive feedback, so the row was not run under mismatch.
