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
gain divides the offset and noise of the dynamic comparator behind it.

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

4. Electrical characteristics
=============================

The macro is judged by ``signoff run signoff/habix.toml``, which ``make test``
calls. The table gives every locked row and the project's own rows with the
limit and the figures at the three corners. Every figure comes from CI's run
on a clean clone of commit e35f4f2, whose netlists are those of commit
61f3723. Schematic figures simulate every analog block as transistors
with estimated wire loads between the blocks. The revision 3 slice is not
drawn yet, so no figure is extracted. The offset rows are 30 fixed-seed
mismatch samples at tt at each of -40, 27 and 85 C, given in that order. Model
figures come from the model benches of the same run, whose parameters are
simulated on the schematic at the same corner. The logic rows run once, in
Icarus and in the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 14 12 12 10

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - function_tt, function: ramp samples with a wrong, falling or missing code
     - 0
     - schematic
     - 0
     - 0
     - 0
     - met
   * - transitions: worst transition error, 128-step ramp
     - 0.3 LSB
     - schematic
     - 0.0625
     - 0.0625
     - 0.0625
     - met
   * - kickback: peak on VIN, seven slices firing (mV)
     - 5 mV
     - schematic
     - 2.39
     - 3.15
     - 3.10
     - met
   * - power from VDD, REFP and REFN at 200 MS/s (mW)
     - 1 mW
     - schematic
     - 0.822
     -
     -
     - met
   * - decision_time at 1 mV overdrive, CK to slice output (ns)
     - 2.0 ns
     - schematic
     - 0.578
     - 1.000
     - 0.406
     - met
   * - noise, input-referred, estimate from .noise (mV rms)
     - 1 mV
     - schematic
     - 0.524
     - 0.434
     - 0.581
     - met
   * - offset_tap1 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic
     - 5.83 / 5.93 / 6.09
     -
     -
     - met
   * - offset_tap4 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic
     - 4.03 / 4.39 / 4.63
     -
     -
     - met
   * - offset_tap7 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - schematic
     - 3.62 / 4.02 / 4.25
     -
     -
     - met
   * - kickback_ratio, stretch: nMOS-only slice over Habix slice
     - at least 4
     - schematic
     - 3.30
     -
     -
     - missed
   * - model_agreement: worst gap between the model's and the transistors' levels
     - 0.1 LSB
     - model
     - 0.0625
     -
     -
     - met
   * - model_levels (project row): model from the ladder and slice runs alone, against the ideal levels
     - 0.3 LSB
     - model
     - 0.0625
     -
     -
     - met
   * - sndr, stretch: sine SNDR, 10 mismatch samples (dB)
     - at least 18 dB
     - model
     - 19.01 to 19.56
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
13 percent. The slice's own configuration, ``signoff run
signoff/habix_slice.toml``, lists the slice alone and includes the schematics
of the ladder, the clock driver and the bias block in its decision testbench.
Its schematic item meets the decision time row, and the drawn slice's row is
open until the slice is drawn (Section 7).

4.1 Preamplifier and bias block
-------------------------------

The table gives the preamplifier bench's figures, each the worst or least of
taps 1, 4 and 7, from the same CI run. Habix preamplifier and bias block, the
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

The table splits the power at tt by supply (``make power-split``, scratch runs
build/power and build/power_split on the same netlist, 0.822 mW in all).

==========================  ==========
Block                       Power
==========================  ==========
Clock driver                169.2 uW
Bias block                  8.3 uW
Seven slices                538.9 uW
Encoder and CODE loads      74.8 uW
Ladder, REFP and REFN       30.4 uW
==========================  ==========

5. Typical curves
=================

The curves below are drawn by doc/plots/curves.py from the run folders that
``make curves`` writes, on the netlist of commit 61f3723. Every run holds the
schematic of every block. The kick and decision sweeps run at tt, ss_cold and
ff_hot, and the model bench at tt.

5.1 Transfer curve and code density
-----------------------------------

The behavioural model in habix/model.py takes each comparator's trip point as
its ladder tap plus its offset, its noise and the kick that the whole circuit
puts on VIN at its level, passes VIN through each slice's preamplifier pole,
and holds a slice's last answer when its decision would end after the half
cycle. The model bench makes every block run at tt on the schematic and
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
bench's own step run is 0.84, 0.78 and 0.76 ns. Both ramps have 128 steps of
3.9 mV, so every level and every gap is a whole number of steps.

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
     - -0.053
     - 0.469
     - 616.41
     - 616.41
     - 0
   * - 2
     - 676.5
     - -0.050
     - 0.313
     - 675.00
     - 678.91
     - 0.06256
   * - 3
     - 738.3
     - -0.047
     - 0.156
     - 737.50
     - 737.50
     - 0
   * - 4
     - 800.0
     - -0.044
     - 0.078
     - 800.00
     - 800.00
     - 0
   * - 5
     - 861.7
     - -0.048
     - 0.000
     - 862.50
     - 862.50
     - 0
   * - 6
     - 923.5
     - -0.052
     - 0.000
     - 925.00
     - 925.00
     - 0
   * - 7
     - 985.2
     - -0.058
     - 0.078
     - 983.59
     - 987.50
     - 0.06256

Each of the ten mismatch samples of model_sndr simulates the seven trip points
under that sample's mismatch, with its own kick and decision runs, and the
samples give 19.01 to 19.56 dB of sine SNDR in CI's run. An ideal 3-bit quantizer gives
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
     - 0.107
     - 0.100
     - 0.099
     - 0.098
     - 0.098
     - 0.098
     - 0.098
     - 0.098
     - 0.098
     - 0.099
     - 0.100
   * - ss_cold
     - 0.085
     - 0.058
     - 0.054
     - 0.053
     - 0.052
     - 0.052
     - 0.052
     - 0.053
     - 0.054
     - 0.056
     - 0.061
   * - ff_hot
     - 0.143
     - 0.139
     - 0.138
     - 0.137
     - 0.137
     - 0.137
     - 0.137
     - 0.137
     - 0.137
     - 0.137
     - 0.138

The static preamplifier holds the VIN device at a fixed operating point, so
the kick is nearly flat in VIN. What reaches VIN is the swing of that device's
drain, which the comparator kicks, through its gate-drain capacitance. The
worst, 0.143 mV at ff_hot, is under the budget of 0.5 mV a slice. With seven
slices driven hard to one side the whole circuit kicks more, 2.4 to 3.1 mV
(Section 4), and the Habix kickback design record, Section 9, gives the
designs measured on the way.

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
     - 0.639
     - 0.611
     - 0.580
     - 0.552
     - 0.530
     - 0.511
   * - ss_cold
     - 1.417
     - 1.165
     - 1.006
     - 0.937
     - 0.900
     - 0.827
   * - ff_hot
     - 0.432
     - 0.417
     - 0.406
     - 0.395
     - 0.382
     - 0.370

At 1 mV the sweep gives the decision row's figures within 6 ps. The
preamplifier's gain multiplies the overdrive that the comparator sees, so even
at 0.1 mV the slowest corner decides in 1.42 ns, well inside the half cycle.

5.4 Slice layout
----------------

The revision 3 slice is not drawn yet. The revision 2 drawing, a row placer
with metal3 channels whose 322 fF of switched wiring doubled the power and lost
the decision at ss_cold, was taken out of the build and is kept only in the
project's history. A copy of the schematic slice with the drawing's wiring
budget, 35 fF on its switching nets and no net over 8 fF, takes 0.967 mW at tt
and decides in 1.198 ns at ss_cold (``make wiring``, scratch runs on the same
netlist; Habix corner crossings, Section 2).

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
list. Every binding row is met on the schematic at its corners. The items below
stay open.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Item
     - Best figure
     - Reason
   * - habix_slice decision_time, drawn
     - 1.000 ns at ss_cold on the schematic (decision_time/schematic, met)
     - The row is judged on the extracted slice, and the revision 3 slice is not
       drawn yet. Its DRC, LVS and extraction, the layout picture and the
       planted finger fault, which must fail LVS, wait for the same drawing.
   * - kickback_ratio, stretch
     - 3.30 at tt on the schematic, against at least 4
     - The pMOS pair takes out about 60 percent of the kick on the
       preamplifier outputs (48 to 56 mV against 129 to 134 mV for the
       nMOS-only slice). A wider pair raised the whole circuit's kick on VIN
       at 1.05 V and ss_cold (Habix kickback design record, Section 9).

The ladder, the clock driver, the bias block and the top level are simulated
as schematics with estimated wire loads.
