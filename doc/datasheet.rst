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
calls. The table gives every locked row with its limit and its figures at the
three corners. Extracted figures simulate the drawn slice with its extracted
capacitance beside the schematics of the ladder, the clock driver and the
encoder, and come from ``make test`` on a clean clone of this commit. Schematic
figures come from scratch runs of ``signoff sim signoff/habix.toml BENCH
--corner CORNER --schematic`` on the same circuit, whose devices and
connections are unchanged since commit 7e1b4b9. The scratch runs are not kept. The offset rows are 30 fixed-seed mismatch
samples at tt at each of -40, 27 and 85 C, given in that order. Model figures
come from the model benches of the same run, whose parameters are simulated on
the extracted slice at the same corner. The logic rows run once, in Icarus and
in the stock OpenROAD flow.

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
     - extracted
     - 0
     - 0
     - 0
     - met
   * -
     -
     - schematic
     - 0
     - 0
     - 0
     - met
   * - transitions: worst transition error, 128-step ramp
     - 0.3 LSB
     - extracted
     - 0.1875
     - 0.1875
     - 0.125
     - met
   * -
     -
     - schematic
     - 0.375
     - 0.4375
     - 0.125
     - missed
   * - kickback: peak on VIN, seven slices firing (mV)
     - 5 mV
     - extracted
     - 41.7
     - 33.4
     - 62.4
     - missed
   * -
     -
     - schematic
     - 37.3
     - 45.1
     - 49.3
     - missed
   * - power from VDD, REFP and REFN at 200 MS/s (mW)
     - 1 mW
     - extracted
     - 2.336
     -
     -
     - missed
   * -
     -
     - schematic
     - 1.197
     -
     -
     - missed
   * - decision_time at 1 mV overdrive, CK to slice output (ns)
     - 2.0 ns
     - extracted
     - 1.472
     - no decision
     - 0.997
     - missed
   * -
     -
     - schematic
     - 0.641
     - 1.195
     - 0.458
     - met
   * - noise, input-referred, estimate from .noise (mV rms)
     - 1 mV
     - schematic
     - 0.87
     - 0.67
     - 0.47
     - met
   * - offset_tap1 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - extracted
     - 6.69 / 7.005 / 7.39
     -
     -
     - missed
   * -
     -
     - schematic
     - 7.04 / 6.98 / 7.18
     -
     -
     - missed
   * - offset_tap4 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - extracted
     - 5.27 / 5.50 / 5.90
     -
     -
     - met
   * -
     -
     - schematic
     - 6.53 / 6.81 / 7.01
     -
     -
     - missed
   * - offset_tap7 sigma at -40 / 27 / 85 C (mV)
     - 7 mV
     - extracted
     - 6.24 / 5.52 / 3.38
     -
     -
     - met
   * -
     -
     - schematic
     - 5.64 / 5.51 / 4.93
     -
     -
     - met
   * - kickback_ratio, stretch: nMOS-only slice over Habix slice
     - at least 4
     - extracted
     - 0.43
     -
     -
     - missed
   * -
     -
     - schematic
     - 0.61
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
     - 0.125
     -
     -
     - met
   * - sndr, stretch: sine SNDR, 10 mismatch samples (dB)
     - at least 18 dB
     - model
     - 18.97 to 19.77
     -
     -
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

The noise row measures the comparator's own schematic by design, so it has one
view. A 30-sample sigma has a spread of its own of about 13 percent, and a
sample does not keep its mismatch from one drawing to the next, so
offset_tap1's 7.005 and 7.39 mV lie within that spread of 7 mV
(doc/attempts/offset_tap1.rst). The slice's own configuration,
``signoff run signoff/habix_slice.toml``, passes DRC, LVS and extraction of the
drawn slice and catches its planted finger fault by LVS. Its decision time row
is open, and Section 7 gives the reason.

5. Typical curves
=================

The curves below are drawn by doc/plots/curves.py from the run folders that
``make curves`` writes. Every run holds the extracted slice with the
schematics of the clock driver and the ladder. The kick and decision sweeps run
at tt, ss_cold and ff_hot, and the model bench at tt.

5.1 Transfer curve and code density
-----------------------------------

The behavioural model in habix/model.py takes each comparator's trip point as
its ladder tap plus its offset, its noise and the kick that the whole circuit
puts on VIN at its level, and holds a slice's last answer when its decision
would end after the half cycle. The model bench makes every block run at tt on
the extracted slice and compares the model with a whole-circuit ramp on
transistors in the same run. The run is ``signoff sim signoff/habix.toml model
--corner tt``, in build/curves/model.

.. image:: transfer.png

.. image:: code_density.png

The table gives the model's parameters from that run and its seven transition
levels beside the transistors'. Offset is the slice's trip point with a clean
input less its tap, and kick is the shift of the trip point when the slice sees
the whole circuit's VIN waveform at its level. Noise is 0.33 mV rms at taps 1
and 4 and 0.87 mV rms at tap 7. Both ramps have 128 steps of 3.9 mV, so every
level and every gap is a whole number of steps.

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
     - 3.27
     - 12.97
     - 604.69
     - 604.69
     - 0
   * - 2
     - 676.5
     - 3.03
     - 11.02
     - 667.19
     - 667.19
     - 0
   * - 3
     - 738.3
     - 3.09
     - 8.52
     - 733.59
     - 733.59
     - 0
   * - 4
     - 800.0
     - 3.01
     - 4.92
     - 800.00
     - 796.09
     - 0.0625
   * - 5
     - 861.7
     - 2.76
     - 0.55
     - 862.50
     - 862.50
     - 0
   * - 6
     - 923.5
     - 1.27
     - -5.55
     - 932.81
     - 928.91
     - 0.0625
   * - 7
     - 985.2
     - 0.32
     - -11.41
     - 995.31
     - 999.22
     - 0.0625

Each of the ten mismatch samples of model_sndr simulates the seven trip points
under that sample's mismatch, with its own kick and decision runs, and the
samples give 18.97 to 19.77 dB of sine SNDR. An ideal 3-bit quantizer gives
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
     - 7.28
     - 6.40
     - 5.45
     - 4.36
     - 3.42
     - 3.03
     - 2.99
     - 3.41
     - 3.84
     - 4.27
     - 4.70
   * - ss_cold
     - 3.12
     - 2.40
     - 1.65
     - 1.54
     - 2.02
     - 2.49
     - 2.94
     - 3.38
     - 3.85
     - 4.53
     - 5.21
   * - ff_hot
     - 10.73
     - 9.85
     - 8.90
     - 7.88
     - 6.87
     - 6.07
     - 5.68
     - 4.93
     - 4.02
     - 4.48
     - 4.93

The kick follows the net channel charge of the two input pairs, which is linear
in VIN and cancels at one VIN only. The smallest kick lies near 0.85 V at tt,
0.70 V at ss_cold and 0.95 V at ff_hot. The budget is 0.7 mV a slice.
doc/attempts/kickback.rst records the four designs that were measured against
it.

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
     - 1.640
     - 1.561
     - 1.472
     - 1.387
     - 1.297
     - 1.237
   * - ss_cold
     - 3.523
     - 3.019
     - 2.647
     - 2.500
     - 2.470
     - 2.435
   * - ff_hot
     - 1.068
     - 1.035
     - 0.997
     - 0.958
     - 0.916
     - 0.883

At 1 mV the sweep gives the decision row's figures at tt and ff_hot. At
ss_cold the worst decision takes 2.4 ns even at 30 mV, nearly the whole half
cycle, and 2.65 ns at 1 mV. The decision testbench stops 2.1 ns after CK there,
so it sees no decision. The output still flips in this sweep, and the ramp at
ss_cold has no code error, but the decision_time row is missed.

5.4 Slice layout
----------------

The drawn habix_slice is 51.70 x 50.75 um. The picture is drawn from the GDS
that ``make layout`` writes, by ``make plot-layout``.

.. image:: habix_slice_layout.png

6. Changes from the reference circuit
=====================================

The comparator keeps the six parts of the reference circuit: the nMOS and pMOS
preamplifiers, their second stages, the latch and the injection paths. The
changes below were made for this process and this use, and each is marked in
spice/habix_comparator.spice.

The table gives each change with its reason.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - Tail nodes pulled off in reset, TN to VDD on CK low and TP to VSS on CKB high
     - A floating tail drifts through the reset half cycle by an amount that follows VIN, which leaves part of the input channel formed before the edge.
   * - pMOS input pair of regular-threshold pfet_01v8 at L = 0.15 um, 14 um wide
     - About a third of the lvt pair's channel charge on VIN for a smaller offset. The lvt pair's charge at ff_hot (102 mV on VIN) broke the ramp there.
   * - No kickback compensation devices
     - Devices on the clock edges lowered the kick by under 1 percent and cost about 115 uW of clock power. Full-area devices released by the tail nodes made it worse (doc/attempts/kickback.rst).
   * - Injection paths gated across the sides (RP1 with FN1, RN1 with FP1)
     - A path gated by two nodes of one side opens for the same time on both sides and draws no differential charge.
   * - Latch tails driven by the inverted FP1 and FN1 beside those driven by RP and RN
     - The pMOS path can start regeneration at the low taps, where the nMOS pair is weak.
   * - Two inverters between each latch node and its output
     - The SR latch loads its inputs by the state it holds, which gave 1.1 mV of hysteresis at tap 7.
   * - An lvt equaliser between the latch tails in reset
     - The floating tails sit near 0.95 V in reset, where a regular pMOS is off at ss_cold, and the drawn slice then kept 24 mV of the last decision.
   * - nfet_01v8_lvt input pair at L = 1 um, regular pfet_01v8 in stage 2N at 3.75/0.2 um
     - Headroom at 1.62 V and -40 C for the input pair. Stage 2N trips later than an lvt stage would, which gives the nMOS preamplifier more gain against the latch offset. At 0.2 um rather than 0.3 um, with the same area, it trips soon enough that tap 1's offset fell from 10.3 to 8.0 mV at 27 C on the extracted slice, in a scratch run on a copy with that change alone.
   * - Stage 2P, the latch pair and the pMOS path tails wider than the schematic alone needs
     - The drawn slice's wiring slows the decision at ss_cold; the wider devices win back 0.1 to 0.3 ns there in a scratch probe of the extracted slice, and 0.12 ns at tt in ``signoff run signoff/habix.toml``, though ss_cold still misses (doc/attempts/decision_extracted.rst).

7. Open items
=============

Every open item stands in signoff/pending with its reason, and CI prints that
list. The missed rows below had three or more recorded design attempts, except
the kickback_ratio stretch row, and each is printed as unmet with its best
figure.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Item
     - Best figure
     - Reason
   * - kickback
     - 33.4 mV at ss_cold, 41.7 mV at tt, extracted, against 5 mV
     - The kick of one slice is the net channel charge of its two input pairs,
       linear in VIN, and leaves 6.1 to 8.3 mV a slice against a budget of
       0.7 mV, with a floor near 3 mV from the skew between the pairs. Four
       designs are recorded in doc/attempts/kickback.rst.
   * - power
     - 2.336 mW at tt, extracted, against 1 mW
     - The circuit alone takes 1.197 mW on the schematic, and the drawn slice
       adds about 220 fF a slice of switched wiring. Five changes are recorded
       in doc/attempts/power.rst.
   * - decision_time
     - 2.65 ns at 1 mV at ss_cold in the decision sweep (Section 5.3), against
       2.0 ns; 1.472 ns at tt and 0.997 ns at ff_hot
     - At ss_cold the pMOS pair has about 0.1 V of drive at tap 1, the nMOS
       path is slow at tap 4 and the SR latch chain takes 0.6 to 1.0 ns. Five
       drawings are recorded in doc/attempts/decision_extracted.rst.
   * - offset_tap1
     - 7.39 mV sigma at 85 C, extracted, against 7 mV
     - The pMOS pair alone gives 5.7 mV from the kit's matching coefficient.
       Eight designs are recorded in doc/attempts/offset_tap1.rst.
   * - habix_slice decision_time
     - as decision_time above
     - The slice's own configuration keeps the clock driver and the ladder as
       schematics, with an empty layout key, as the plan for the drawn slice
       intends, but signoff reports that they have no layout and measures
       nothing. The row is open with a reason that starts with 'tool:', and
       the same run's item on the drawn slice with their schematics stands in.
   * - kickback_ratio, stretch
     - 0.43 at tt, extracted, against at least 4
     - The ratio is 0.43 at 0.55 V, 1.80 at 0.80 V and 2.02 at 1.05 V. At the
       low end of the range the pMOS pair carries the most channel charge, and
       the two pairs cancel at one VIN only (Section 5.2). The row has no
       design attempts of its own, and the four kickback designs did not
       record it.

The ladder, the clock driver and the top level are simulated as schematics
with estimated wire loads. Only the comparator slice is drawn.
