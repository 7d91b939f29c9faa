===============================
Habix 3-bit flash quantizer
===============================

1. Description
==============

Habix is a 3-bit flash quantizer macro on SKY130 for the coarse stage of a
flash-assisted SAR ADC. Seven comparator slices compare VIN with the seven taps
of a res_high_po ladder on every rising edge of a 200 MHz clock. Each slice
holds its decision in an SR latch, and a ones-counting encoder on
sky130_fd_sc_hd registers the 3-bit code on the next rising edge. The SAR's
capacitor array samples the same node as the quantizer, so the comparators are
built to keep their kick off VIN.

Each slice starts with a static differential preamplifier, habix_preamp,
whose tail one bias block, habix_bias, sets for all seven. VIN's devices sit
at a fixed operating point, so nothing on VIN switches, and the preamplifier's
gain divides the offset and noise of the dynamic comparator behind it. The
slice is drawn by a short klayout.db script, layout/habix_slice.py, and every
row that holds it is judged on its extraction.

The comparator is the modified three-stage dynamic comparator of "Three-Stage
Comparator and Its Modified Version, and the Edge-Race Comparator" (Section
3.0, Fig. 2). An nMOS and a pMOS preamplifier integrate at once from the
static preamplifier's outputs, so the pMOS pair's channel charge pushes those
outputs up while the nMOS pair's pulls them down. Pulsed injection paths in
the latch conduct only in the gap between the preamplifiers' rising and
falling nodes, and they speed up regeneration where one pair is weak.

1.1 Block diagram
-----------------

The diagram shows the signal path from the references and VIN to CODE.

::

   REFP -50R-+--R--+--R--+- ... -+--R--+-- REFN -50R-     habix_ladder: 8 x res_high_po_2p85,
             |   TAP7  TAP6     TAP1   |                   2.4 pF cap_mim_m3_1 on each tap
   VIN -1k-+-+-----+-----+-- ... -+----+
          1pF  [slice 7][slice 6] [slice 1]               habix_slice: habix_preamp + habix_comparator
                 | THERM6 | THERM5  | THERM0                           + habix_srlatch
                 +--------+-- ... --+--> habix_encoder --> CODE[2:0]   (ones count, 3 flip-flops)
   CLK --> habix_clkgen --> CK, CKB to the slices, CK to the encoder
   habix_bias --> BIAS to the seven preamplifier tails

1.2 Operation
-------------

The static preamplifiers follow VIN all the time, so a decision sees VIN as it
was about one preamplifier time constant before the edge. CLK high is
evaluation and CLK low is reset. On the rising edge both dynamic
preamplifiers integrate, stage 2 turns their outputs into the latch drive and
the latch decides. The SR latch takes the decision and holds it through the
reset half cycle, while every dynamic node of the comparator returns to its
rail. The encoder adds the seven THERM bits and its flip-flops capture the sum
on the next rising edge, so CODE follows VIN by one cycle.

The encoder counts ones and has no priority logic, so a bubble in THERM moves
CODE by one step at most. The ideal transition k lies at REFN + k x 62.5 mV,
from 0.6125 V to 0.9875 V.

2. Pins
=======

Slice k compares VIN with TAPk and drives THERM[k-1]. The macro pins are
listed below.

==========  ==========  ==========================================================
Pin         Direction   Function
==========  ==========  ==========================================================
VDD, VSS    supply      1.62 V to 1.98 V, one domain for the analog and the logic
VIN         analog in   0.55 V to 1.05 V, from 1 kOhm into the 1 pF DAC node
REFP        analog in   1.05 V through 50 Ohm
REFN        analog in   0.55 V through 50 Ohm
CLK         in          200 MHz, 50 ps edges, high is evaluation
RST_N       in          active-low asynchronous reset of the code register
THERM[6:0]  out         1 when VIN is above the tap, held until the next decision
CODE[2:0]   out         ones count of THERM, registered on the next rising CLK edge
==========  ==========  ==========================================================

3. Operating conditions
=======================

The macro is specified over the conditions below. Section 4 gives its figures
at three sign-off corners that span them: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low).

====================================  ==========================================
Condition                             Value
====================================  ==========================================
Supply VDD                            1.62 V to 1.98 V
Temperature                           -40 C to 85 C
VIN                                   0.55 V to 1.05 V, from 1 kOhm into 1 pF
REFP, REFN                            1.05 V and 0.55 V, each through 50 Ohm
Clock                                 200 MHz, 50 ps edges, 50 percent duty
Load on each THERM and CODE bit       10 fF
====================================  ==========================================

The bias block has no start-up circuit and settles slowly after VDD rises, so
THERM and CODE are wrong for many clock cycles after power-up or a supply
dropout. No wake-up time is specified.

4. Electrical characteristics
=============================

The macro is judged by ``signoff run signoff/habix.toml``, which ``make test``
calls. The table gives every locked row and the project's own rows with the
limit and the figures at the three corners, the schematic beside the drawn
slice. Schematic figures come from CI's run on a clean clone of commit
e35f4f2, whose netlists are those of commit 61f3723, with every analog block as
transistors and estimated wire loads between the blocks. Extracted figures
come from CI's run on a clean clone of commit bdffece, where every bench that
holds habix_slice simulates its extraction by Magic (capacitance only) and the
other blocks stay schematics. The noise bench measures the preamplifier and
the comparator from their schematics in both runs, with a slice only as the
clock driver's load, so the drawn slice's own noise is not measured (Section
7). The offset rows are 30 fixed-seed mismatch samples at tt at each of -40, 27
and 85 C, given in that order. Model figures come from the model benches of
the same runs, whose parameters are simulated at the same corner. The
preamplifier rows run on its own bench with schematics, and the logic rows run
once, in Icarus and in the stock OpenROAD flow; their figures did not change
between the two runs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 12 12 12 10

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - function_tt, function: ramp samples with a wrong, falling or missing code
     - 0
     - schematic, CI e35f4f2
     - 0
     - 0
     - 0
     - met
   * -
     -
     - extracted, CI bdbb175
     - 0
     - 0
     - 0
     - met
   * - transitions: worst transition error, 128-step ramp (LSB)
     - 0.3 LSB
     - schematic, CI e35f4f2
     - 0.0625
     - 0.0625
     - 0.0625
     - met
   * -
     -
     - extracted, CI bdbb175
     - 0.0625
     - 0.0625
     - 0.0625
     - met
   * - kickback: peak on VIN, seven slices firing (mV)
     - 5 mV
     - schematic, CI e35f4f2
     - 2.39
     - 3.15
     - 3.10
     - met
   * -
     -
     - extracted, CI bdbb175
     - 2.77
     - 1.89
     - 3.45
     - met
   * - power from VDD, REFP and REFN at 200 MS/s (mW)
     - 1 mW
     - schematic, CI e35f4f2
     - 0.822
     -
     -
     - met
   * -
     -
     - extracted, CI bdbb175
     - 1.210
     -
     -
     - missed
   * - decision_time at 1 mV overdrive, CK to slice output (ns)
     - 2.0 ns
     - schematic, CI e35f4f2
     - 0.578
     - 1.000
     - 0.406
     - met
   * -
     -
     - extracted, CI bdbb175
     - 0.969
     - one void decision
     - 0.682
     - missed at ss_cold
   * - noise, input-referred, estimate from .noise (mV rms)
     - 1 mV
     - schematic, CI e35f4f2
     - 0.524
     - 0.434
     - 0.581
     - met
   * -
     -
     - schematic preamplifier and comparator, CI bdbb175
     - 0.524
     - 0.434
     - 0.581
     - met
   * - offset_tap1 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic, CI e35f4f2
     - 5.83 / 5.93 / 6.09
     -
     -
     - met
   * -
     -
     - extracted, CI bdbb175
     - 3.85 / 3.69 / 3.75
     -
     -
     - met
   * - offset_tap4 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic, CI e35f4f2
     - 4.03 / 4.39 / 4.63
     -
     -
     - met
   * -
     -
     - extracted, CI bdbb175
     - 5.20 / 5.13 / 5.19
     -
     -
     - met
   * - offset_tap7 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic, CI e35f4f2
     - 3.62 / 4.02 / 4.25
     -
     -
     - met
   * -
     -
     - extracted, CI bdbb175
     - 4.87 / 5.11 / 5.47
     -
     -
     - met
   * - kickback_ratio, stretch: nMOS-only slice over Habix slice
     - at least 4
     - schematic, CI e35f4f2
     - 3.30
     -
     -
     - missed
   * -
     -
     - Habix slice extracted, nMOS-only slice schematic, CI bdbb175
     - 2.18
     -
     -
     - missed
   * - model_agreement: worst gap between the model's and the transistors' levels
     - 0.1 LSB
     - model, CI e35f4f2
     - 0.0625
     -
     -
     - met
   * -
     -
     - model, CI bdbb175
     - 0.0625
     -
     -
     - met
   * - model_levels (project row): model from the ladder and slice runs alone, against the ideal levels
     - 0.3 LSB
     - model, CI e35f4f2
     - 0.0625
     -
     -
     - met
   * -
     -
     - model, CI bdbb175
     - 0.0625
     -
     -
     - met
   * - sndr, stretch: sine SNDR, 10 mismatch samples (dB)
     - at least 18 dB
     - model, CI e35f4f2
     - 19.01 to 19.56
     -
     -
     - met
   * -
     -
     - model, CI bdbb175
     - 19.09 to 19.46
     -
     -
     - met
   * - preamp_tau_tt, preamp_tau_ss_cold (project rows): preamplifier time constant, worst tap (ns)
     - 1.0 ns, 1.5 ns
     - schematic
     - 0.692
     - 0.755
     -
     - met
   * - preamp_gain (project row): least tap
     - at least 3.0
     - schematic
     - 3.57
     - 3.12
     - 3.81
     - met
   * - preamp_headroom (project row): tail node above its vdsat, least tap (mV)
     - at least 0 mV
     - schematic
     - 28.3
     - 3.9
     - 46.1
     - met
   * - preamp_hysteresis (project row): worst tap (mV)
     - 0.1 mV
     - schematic
     - 1.2e-10
     - 6.6e-14
     - 6.6e-14
     - met
   * - encoder_bench: failing vectors of 2150 checks
     - 0
     - RTL
     - 0
     -
     -
     - met
   * - encoder_reset: CODE bits unknown after reset
     - 0
     - RTL
     - 0
     -
     -
     - met
   * - flow_violations: routing DRC and antenna
     - 0
     - flow
     - 0
     -
     -
     - met
   * - setup_slack_slow, hold_slack_slow: ss_n40C_1v60, 5 percent derate (ns)
     - 0 ns
     - flow
     - 0.6376, 0.4124
     -
     -
     - met
   * - setup_slack_fast, hold_slack_fast: ff_n40C_1v95, 5 percent derate (ns)
     - 0 ns
     - flow
     - 2.6157, 0.2065
     -
     -
     - met

The noise row is a .noise estimate: the static preamplifier by .noise at its
operating point, integrated over its output pole's noise bandwidth, plus the
comparator's own estimate at its integration operating point divided by the
preamplifier's gain. A 30-sample sigma has a spread of its own of about
13 percent. At ss_cold one decision of the decision testbench (tap 1 rising)
does not flip in the cycle after its history, so the row has no figure there;
the other five take 1.84 to 1.96 ns (scratch run on the same drawing, Habix
revision 3 drawing record, Section 7). The slice's own configuration,
``signoff run signoff/habix_slice.toml``, lists the slice alone with its
layout and includes the schematics of the ladder, the clock driver and the
bias block in its decision testbench. In CI's run on bdffece its drc, lvs and
pex passed, the planted finger fault failed lvs as it must, and its decision
time row gave the same figures as above.

4.1 Preamplifier and bias block
-------------------------------

The table gives the preamplifier bench's figures, each the worst or least of
taps 1, 4 and 7, from the schematic in CI's run on e35f4f2. The bench holds
the preamplifier and comparator schematics, and CI's run on bdffece gave the
same figures. Habix preamplifier and bias block, the
design note, gives the figures by tap.

============================================  ==========  ==========  ==========
Figure                                        ss_cold     tt          ff_hot
============================================  ==========  ==========  ==========
Gain                                          3.12        3.57        3.81
Time constant into the comparator             0.76 ns     0.69 ns     0.63 ns
Tail current, tap 1 to tap 7                  7.3-9.8 uA  11.3-13.3   15.5-17.6
                                                          uA          uA
Output common mode, tap 1                     0.689 V     0.945 V     1.187 V
Tail headroom above vdsat, tap 1              3.9 mV      28.3 mV     46.1 mV
Bias branch current                           3.47 uA     4.61 uA     5.99 uA
Seven preamplifiers and the bias block        105 uW      165 uW      242 uW
Input capacitance of one preamplifier         34.6 fF     31.9 fF     31.4 fF
============================================  ==========  ==========  ==========

The input capacitance is that of tap 1, the largest. Seven preamplifiers load
VIN with less than 7 x 34.6 fF, so under the 250 fF that keeps the DAC node's
time constant within 1.25 ns.

4.2 Power split
---------------

The table splits the schematic's power at tt by supply (``make power-split``,
scratch runs build/power and build/power_split on the netlist of commit
61f3723, 0.822 mW in all). The drawn slice's 1.210 mW (Section 4) was not
split.

==========================  ==========
Block                       Power
==========================  ==========
Clock driver                169.2 uW
Bias block                  8.3 uW
Seven slices                538.9 uW
Encoder and CODE loads      74.8 uW
Ladder, REFP and REFN       30.4 uW
==========================  ==========

4.3 Drawn slice
---------------

The slice measures 17.01 x 39.18 um (666 um2, 600 um2 budgeted). DRC finds no
error in the kit's KLayout deck or in Magic's rules, and netgen matches the
extraction with the schematic (``signoff run signoff/habix_slice.toml``).
Magic extracts 112.2 fF of wiring (habix_slice.wiring_fF), each capacitor once.
Of that, 73.5 fF touch the switching nets (every net but VDD, VSS, INP, INN,
BIAS, AP and AN) against a budget of 35 fF, and CK carries 8.99 fF against
8 fF a net (``make wiring-split``, scratch run on the drawing of commit
bdffece). The table gives each switching net's wiring, a capacitor between two
nets counting once to each.

========  ===========  ========  ===========  ========  ===========
Net       Wiring (fF)  Net       Wiring (fF)  Net       Wiring (fF)
========  ===========  ========  ===========  ========  ===========
CK        8.99         TP        3.45         LNB       1.93
LN        7.14         Q         3.42         LPB       1.92
LP        7.02         QB        3.33         OUTN      1.92
FP1       5.69         FP1B      3.04         DUMMY     0.84
FN1       5.38         SN        3.02         OUT       0.84
CKB       4.75         SP        2.97         RESET_X   0.08
RP1       4.67         FN1B      2.97         SET_X     0.08
TAIL      4.54         TN        2.88         JP        0.03
RN1       4.46         FN        2.53         JN        0.03
RN        4.42         FP        2.53
RP        4.36         OUTP      1.98
========  ===========  ========  ===========  ========  ===========

The static nets carry VSS 63.41, VDD 30.71, BIAS 4.97, INN 4.00 and INP
3.55 fF. AP and AN, the preamplifier outputs, carry 8.18 and 8.46 fF,
0.28 fF (3.3 percent) apart, because their tracks see mirror-image
neighbours. The Habix revision 3 drawing record gives the six drawings made,
what each changed and what it cost.

5. Typical curves
=================

The curves below are drawn by doc/plots/curves.py from the run folders that
``make curves`` writes, on the drawing of commit bdffece. Every run holds the
slice extracted from its drawing (capacitance only) and the schematic of every
other block. The kick and decision sweeps run at tt, ss_cold and ff_hot, and
the model bench at tt.

5.1 Transfer curve and code density
-----------------------------------

The behavioural model in habix/model.py takes each comparator's trip point as
its ladder tap plus its offset, its noise and the kick that the whole circuit
puts on VIN at its level, passes VIN through each slice's preamplifier pole,
and holds a slice's last answer when its decision would end after the half
cycle. The model bench makes every block run at tt, the slice extracted, and
compares the model with a whole-circuit ramp on transistors in the same run.
The run is ``signoff sim signoff/habix.toml model --corner tt``, in
build/curves/model.

.. image:: transfer.png

.. image:: code_density.png

The table gives the model's parameters from that run and its seven transition
levels beside the transistors'. Offset is the slice's trip point with a clean
input less its tap, and kick is the shift of the trip point when the slice sees
the whole circuit's VIN waveform at its level. Noise is 0.52, 0.50 and 0.50 mV
rms at taps 1, 4 and 7, and the preamplifier's time constant from the model
bench's own step run on the extracted slice is 1.17, 1.10 and 1.07 ns, above
the 1.0 ns that the preamplifier bench meets on the schematic, because the
drawing adds about 8 fF to each preamplifier output. Both ramps have 128 steps
of 3.9 mV, so every level and every gap is a whole number of steps.

.. list-table::
   :header-rows: 1

   * - Slice
     - Tap (mV)
     - Offset (mV)
     - Kick (mV)
     - Model level (mV)
     - Transistor level (mV)
     - Gap (LSB)
   * - 1
     - 614.8
     - -1.409
     - 0.469
     - 612.50
     - 612.50
     - 0
   * - 2
     - 676.5
     - -1.399
     - 0.313
     - 675.00
     - 675.00
     - 0
   * - 3
     - 738.3
     - -1.388
     - 0.157
     - 737.50
     - 737.50
     - 0
   * - 4
     - 800.0
     - -1.378
     - 0.078
     - 800.00
     - 800.00
     - 0
   * - 5
     - 861.7
     - -1.380
     - 0.000
     - 862.50
     - 862.50
     - 0
   * - 6
     - 923.5
     - -1.381
     - 0.000
     - 921.09
     - 925.00
     - 0.0625
   * - 7
     - 985.2
     - -1.384
     - 0.078
     - 983.59
     - 983.59
     - 0

Each of the ten mismatch samples of model_sndr simulates the seven trip points
under that sample's mismatch, with its own kick and decision runs, and the
samples give 19.09 to 19.46 dB of sine SNDR in CI's run on bdffece. An ideal 3-bit quantizer gives
19.52 dB on the same coherent full-scale sine of 4096 samples and 127 cycles,
a little below 6.02 N + 1.76 dB, because at 3 bits the error is neither uniform
nor apart from the signal.

5.2 Kick of one slice against VIN
---------------------------------

One habix_slice, with the clock driver, its input through 1 kOhm into 1 pF and
its reference input 10 mV above the input through 500 Ohm into 2.4 pF, gives
the peak disturbance below on its own input node. Cycles 3 to 8 are judged
against the level 20 ps before each CLK edge. The run is
``signoff sim signoff/habix.toml kick_sweep`` at the three corners, in
build/curves/kick.

.. image:: kick_vin.png

The figures of the plot are listed below in mV.

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - 0.55
     - 0.60
     - 0.65
     - 0.70
     - 0.75
     - 0.80
     - 0.85
     - 0.90
     - 0.95
     - 1.00
     - 1.05
   * - tt
     - 0.162
     - 0.149
     - 0.146
     - 0.144
     - 0.144
     - 0.143
     - 0.143
     - 0.143
     - 0.143
     - 0.142
     - 0.143
   * - ss_cold
     - 0.130
     - 0.099
     - 0.091
     - 0.088
     - 0.088
     - 0.087
     - 0.087
     - 0.087
     - 0.087
     - 0.088
     - 0.089
   * - ff_hot
     - 0.195
     - 0.188
     - 0.186
     - 0.185
     - 0.185
     - 0.184
     - 0.184
     - 0.183
     - 0.183
     - 0.183
     - 0.183

The static preamplifier holds the VIN device at a fixed operating point, so
the kick is nearly flat in VIN. What reaches VIN is the swing of that device's
drain, which the comparator kicks, through its gate-drain capacitance. The
worst, 0.195 mV at ff_hot, is under the budget of 0.5 mV a slice (0.143 mV on
the schematic in the run of commit 61f3723's netlist). With seven
slices driven hard to one side the whole circuit kicks more (Section 4), and the Habix kickback design record, Section 9, gives the
designs measured on the way.

The dashed lines give revision 2, whose comparator took VIN on its own input
pairs, as listed in the Habix datasheet, revision 2, Section 5.2. Those figures
are of its drawn slice with extracted capacitance. Its kick of 1.5 to 10.7 mV
is 29 to 86 times that of revision 3 at the same VIN and corner, so the axis is
logarithmic.

5.3 Decision time against overdrive
-----------------------------------

Three slices at taps 1, 4 and 7 share one clock driver, as in the decision
testbench. Each trip point is found for each polarity by a 12-step bisection
after a history decision 2 mV on the other side. Each timed trial then puts the
history 2 mV past the other polarity's trip point and the last decision the
overdrive past its own, and runs past the CK falling edge. The run is
``signoff sim signoff/habix.toml decision_sweep`` at the three corners, in
build/curves/decision. The plot gives the worst of the three taps and both
polarities, timed from CK at the slice to half VDD at the slice output.

.. image:: decision_overdrive.png

The worst figures of the plot are listed below in ns.

.. list-table::
   :header-rows: 1

   * - Overdrive (mV)
     - 0.1
     - 0.3
     - 1
     - 3
     - 10
     - 30
   * - tt
     - 1.248
     - 1.045
     - 0.977
     - 0.919
     - 0.870
     - 0.840
   * - ss_cold
     - 2.636
     - 2.324
     - 2.108
     - 1.999
     - 1.899
     - 1.681
   * - ff_hot
     - 0.838
     - 0.749
     - 0.685
     - 0.662
     - 0.630
     - 0.601

At 1 mV the sweep gives 0.977 ns at tt and 0.685 ns at ff_hot, and
2.108 ns at ss_cold, over the 2.0 ns limit. Its history differs from the
decision testbench's, which at ss_cold leaves one decision (tap 1 rising)
without a result and gives 1.84 to 1.96 ns for the other five (Section 7).
Below 1 mV the slowest corner needs up to 2.64 ns, beyond the half cycle.

5.4 Slice layout
----------------

The picture shows the drawn slice, 17.01 x 39.18 um (666 um2), drawn by
``make plot-layout`` from the GDS that ``make layout`` writes. From the bottom:
the preamplifier tail (16 fingers of 3.75 um on a poly comb), the input quad
(A B B A with a dummy at each end) over its tail bar, the diode loads (A B B
A), and three blocks of an nMOS and a pMOS row facing a channel of metal1
tracks: the input stages, the latch with stage 2P, and the buffers with the SR
latch and the output inverter. The comparator is mirrored about the vertical
axis, metal3 lanes carry the nets that pass from one channel to the next, and
VDD and VSS run up metal2 straps at the left and right edges.

.. image:: habix_slice_layout.png

6. Changes from the reference circuit
=====================================

The comparator keeps the six parts of the reference circuit: the nMOS and pMOS
preamplifiers, their second stages, the latch and the injection paths. Revision
3 puts a static preamplifier and one bias block in front of it and shrinks it
behind the preamplifier's gain. The changes below were made for this process
and this use, and each is marked in the netlists under spice/.

The table gives each change with its reason.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - A static preamplifier, habix_preamp, in front of each comparator: an nfet_01v8_lvt pair of 8/1 um with pfet_01v8_lvt diode loads, its tail mirrored from one bias block
     - A switched pair whose gate is VIN holds channel charge linear in VIN, with the same sign of slope for nMOS and pMOS, about 34 fC/V for both together, so the complementary pairs cancelled at one VIN only. Four recorded attempts left 6.1 to 8.3 mV a slice against a budget of 0.7 mV, and the whole circuit kicked 37 to 62 mV (Habix kickback design record, Sections 2 to 8). Behind a static preamplifier nothing on VIN switches, and the one-slice kick is 0.14 mV at worst (Section 9 of the same record).
   * - One bias block, habix_bias: a res_high_po resistor from VDD into a diode-connected nfet_01v8, decoupled by a 0.8 pF MIM capacitor
     - One plain reference for the seven tails, with no loop and so no start-up circuit. Its current follows VDD, temperature and the resistor corner, and every row is held at the low end (ss_cold).
   * - Comparator shrunk behind the preamplifier: nMOS pair 1.2/0.5 um, a quarter of revision 2's area
     - The preamplifier's gain of 3.1 to 3.8 divides the comparator's own offset and noise. The comparator is sized for its own sigma at about 2.5 mV times the gain, not for 1/A^2 of its area, and less area means less charge on the preamplifier outputs and less clock power.
   * - pMOS input pair of pfet_01v8_lvt, 3/0.5 um
     - The pair's gates sit at the preamplifier outputs' common mode, about 0.7 V at ss_cold, where a regular pfet_01v8 (threshold near 1.09 V) is off at 1.62 V. At that common mode the pMOS pair carries more charge than the nMOS pair, and 3 um holds the whole circuit's kick at 3.1 mV at ss_cold.
   * - TN pulled to VDD in reset, TP left to float
     - A floating TN settles to a level set by the nMOS pair's mismatch and raised the offset. TP pulled to VSS swung rail to rail under the pMOS pair's gates, and its reset edge reached VIN through the preamplifier, so it now falls only until the pair turns off.
   * - Injection paths gated across the sides (RP1 with FN1, RN1 with FP1)
     - A path gated by two nodes of one side opens for the same time on both sides and draws no differential charge.
   * - Latch tails driven by the inverted FP1 and FN1 beside those driven by RP and RN
     - The pMOS path can start regeneration where the nMOS pair is weak, which at ss_cold is every slice.
   * - Two inverters between each latch node and its output
     - The SR latch loads its inputs by the state it holds, which gave 1.1 mV of hysteresis at tap 7 in revision 2.
   * - An lvt equaliser between the latch tails in reset
     - The floating tails sit near 0.95 V in reset, where a regular pMOS is off at ss_cold, and the drawn revision 2 slice then kept 24 mV of the last decision.

7. Open items
=============

Every open item stands in signoff/pending with its reason, and CI prints that
list. On the extracted slice every binding row is met but power and the
decision time at ss_cold, and the drawing misses its wiring and area budgets.
The table gives the items that stay open.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Item
     - Best figure
     - Reason
   * - power
     - 1.210 mW at tt, extracted (0.822 mW on the schematic), against 1 mW
     - The drawing's switching nets carry 73.5 fF against the 35 fF that the
       power budget allows. Six drawings are recorded (Habix revision 3
       drawing record).
   * - decision_time, in both configurations
     - at ss_cold one void decision (tap 1 rising), the other five 1.84 to
       1.96 ns; 0.969 ns at tt and 0.682 ns at ff_hot, extracted
     - The comparator's own wiring doubles its decision time. Six drawings and
       the resizing probes of the same record took the void decisions at
       ss_cold from six to one.
   * - fault_preamp_phase
     - power 1.244 mW at tt on a patched copy of the drawn slice
     - Power fails without the fault too, so the fault can catch nothing
       until power passes. Every other row that it was run on stays met.
   * - wiring and area budgets
     - 73.5 fF on the switching nets (35 fF), CK 8.99 fF (8 fF), 666 um2
       (600 um2)
     - A channel between facing rows needs five to nine metal1 tracks. A
       drawing without channels, in the manner of a standard cell, is left
       open (Habix revision 3 drawing record, Section 9).
   * - preamplifier time constant, drawn
     - 1.07 to 1.17 ns at tt on the extracted slice (model bench), 0.69 ns on
       the schematic preamplifier bench
     - The drawing adds about 8 fF to each preamplifier output. The project
       rows are judged on the preamplifier bench and stay met.
   * - noise on the drawn slice
     - not measured; 0.581 mV at ff_hot from the schematic preamplifier and
       comparator
     - The noise testbench simulates habix_preamp and habix_comparator apart
       from the slice, so the extraction never enters the figure. A testbench
       on the extracted slice is not written yet.
   * - kickback_ratio, stretch
     - 3.30 at tt, both slices on the schematic (CI run of commit e35f4f2);
       2.18 at tt with the Habix slice extracted (CI run of commit bdffece)
     - The pMOS pair takes out about 60 percent of the kick on the
       preamplifier outputs (48 to 56 mV against 129 to 134 mV for the
       nMOS-only slice). A wider pair raised the whole circuit's kick on VIN
       at 1.05 V and ss_cold (Habix kickback design record, Section 9).

The ladder, the clock driver, the bias block and the top level are simulated
as schematics with estimated wire loads, and only the slice is drawn.
