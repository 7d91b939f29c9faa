===============================
Habix design notes and failures
===============================

1. Input device thresholds
==========================

The thresholds of the input devices were read from single-device operating
points before sizing. Each device sat at 0.8 V of drain-source voltage with its
source on its rail. The table gives the BSIM threshold and a constant-current
threshold at 100 nA x W/L, from ``signoff sim signoff/habix.toml thresholds``
(bench/design/thresholds.sp) at tt and ss_cold.

=========================================  ==========  ==========  ==========  ==========
Device                                     BSIM, tt    BSIM, ss    100 nA, tt  100 nA, ss
                                           27 C        -40 C       27 C        -40 C
=========================================  ==========  ==========  ==========  ==========
nfet_01v8_lvt, W 2.4 um, L 1 um            0.488 V     0.569 V     0.434 V     0.510 V
nfet_01v8_lvt, W 2.4 um, L 0.15 um         0.552 V     0.688 V
pfet_01v8_lvt, W 2.4 um, L 2 um            0.419 V     0.643 V     0.445 V     0.659 V
pfet_01v8, W 2.4 um, L 0.15 um             0.680 V     0.901 V
=========================================  ==========  ==========  ==========  ==========

At ss, 1.62 V and -40 C, the long nMOS pair has about 0.10 V of overdrive at
tap 1 (0.6125 V) by the constant-current threshold, and the short device would
have none. The pMOS pair has 0.63 V of source-gate voltage at tap 7 against
0.66 V of threshold, so it is off there. Both ends are as the design review
expected.

2. Failures met in the first cut
================================

Each failure below was met in a run of the first-cut circuit. Runs are
``signoff sim signoff/habix.toml BENCH --corner CORNER`` unless named otherwise.

2.1 Hysteresis from the SR latch load
-------------------------------------

The decision bench at tt stopped with two decisions at tap 7 that did not flip
one cycle after a history 1 mV on the other side. A comparator-only deck with a
trip-point bisection after a 5 mV history gave trip points of -0.57 mV and
+0.56 mV with the SR latch on OUTP and OUTN, and 0.003 mV with equal 3 fF loads.
That deck was a scratch run and is not kept in the project.
The NAND inputs load the latch nodes by the state that the SR latch holds, and
at tap 7 the latch nodes fall together by about 0.9 V before they part, so the
small load difference becomes a differential signal. Two equal inverters were
placed between the latch nodes and each output. They are in the same state at
the start of every decision, and the same run then gave 0.003 mV either way.
The decision bench now finds equal rising and falling trip points, within its
20 uV step, at every tap and corner.

2.2 Floating latch tails
------------------------

SP and SN float in reset and kept 0.3 mV each of the last decision at tap 7,
seen as node voltages just before the next edge after opposite histories. An
equalising pMOS on CK was added. It did not change the trip points of 2.1 by
more than the 20 uV bisection step, so the SR latch load was the cause there.

2.3 Input settling in the decision bench
----------------------------------------

Through 1 kohm into 1 pF, a 4 mV step on the CLK falling edge still leaves
0.46 mV 2.5 ns later. With the 2 mV history of the decision bench, that left
0.3 mV of margin for the history decision to flip, and taps 1 and 7 failed at
tt. The slice benches now drive the input through 250 ohm into 1 pF, which
settles to 10 uV within the half cycle. The macro benches keep 1 kohm.

2.4 Transient step failure in the ramp
--------------------------------------

After the output buffers of 2.1 were added, the tt ramp stopped at 51 ns with
"Timestep too small". Every simulation now runs with method=gear, set once in
the configuration, and the ramp completes at every corner.

2.5 Encoder setup at ss_n40C_1v60
---------------------------------

The first mapping of the ones count used xor3 and maj3 cells and had -0.62 ns
of setup slack at ss_n40C_1v60 with THERM arriving 1.6 ns after the clock.
xor3, xnor3 and maj3 were left out of the mapping, and the same OpenSTA run gave
+0.265 ns of setup and +0.267 ns of hold slack. These figures come from the
synthesised netlist with an ideal clock and no wiring, run by ``make sta``.

2.6 Duplicate time stamps in the written waveforms
--------------------------------------------------

The first tt ramp ran to its end, but the ramp measurement refused the
waveform file because two rows carried the same time. ngspice's wrdata prints
times to eight digits, and the simulator's own steps near an edge were finer.
Every bench now linearises its saved vectors onto a fixed step before it writes
them, and the measurement still refuses a time that does not increase.

2.7 Loser dip in the comparator latch
-------------------------------------

At tap 7 the losing latch node falls to 0.83 V to 1.0 V before it recovers
(comparator-only runs at 1 mV, all three corners), about half the supply. The
output buffers of 2.1 now take that swing, not the SR latch. It is recorded
because a larger common-mode fall would reach the buffer threshold.

3. Failures met while closing the corners
=========================================

Each failure below was met after the first cut, while the corners, mismatch
and the drawn slice were closed. Runs named as scratch were made on copies of
the project that are not kept.

3.1 Kick broke the ramp at ff_hot
---------------------------------

With the tails held off in reset and the compensation devices removed, the
whole circuit kicked 102 mV at ff_hot and 0.55 V, and the ff_hot ramp gave two
code errors (code 0 never appeared). The pMOS lvt pair carried the charge,
because its threshold falls to about 0.3 V at ff_hot. The pair became a
regular-threshold pfet_01v8 at L 0.15 um. On a scratch copy with the pair at
14 um the ff_hot ramp gave 0 code errors and 0.125 LSB, and the whole-circuit
kick at ff_hot fell to the figure in doc/attempts/kickback.rst.

3.2 Regular pMOS pair raises the tap 4 offset
---------------------------------------------

The regular pMOS pair conducts well at tap 4, where the lvt pair had been
nearly silent in the breakdown, and its path brings stage 2P and its resets
into the tap 4 offset. On scratch copies tap 4 rose from 5.6 mV to 8.1 mV
sigma at 27 C (14 um pair) and to 9.3 mV (9.4 um pair). Stage 2P at
1.4/0.3 um instead of 1/0.2 um did not lower it (8.7 mV). The row stays
missed and listed.

3.3 Reset crowbar in stage 2
----------------------------

A wide regular-threshold xm6 (3/0.2 um) with a weak FP precharge (0.42/0.3 um)
raised each slice from 84 to 118 uW, because xm6 stayed on against xm8 while
FP rose slowly, and likewise xm16 against xm18. The FP precharge was kept at
0.6/0.15 um, xm8 and xm9 were lengthened to 0.5 um and xm18 and xm19 were
weakened, which brought a slice back to about 88 uW.

3.4 Higher-threshold stage 2N raises the tap 7 offset
-----------------------------------------------------

With xm6 and xm7 at 1.5/0.4 um, FP fell 1.6 V before RP moved, the nMOS pair
neared its linear region, and xm6's share of the tap 7 offset rose from 0.24
to 0.35 of its own sigma. The noise at ff_hot did not improve. The length was
held at 0.3 um.

3.5 Slower clock edge raises the kick
-------------------------------------

Halving the clock driver slowed the CK rise from 68 to 90 ps at tt and raised
the one-slice kick by about 0.9 mV between 0.85 and 1.0 V. The CK pull-up was
kept at 20 um, which costs 7 uW.

3.6 Memory in the drawn slice
-----------------------------

The extracted slice at ss_cold found trip points that differed by up to 8 mV
between the two polarities, so decisions 1 mV past the trip did not follow a
history 2 mV on the other side. A scratch probe on the extracted netlist read
the nodes at the end of reset after opposite decisions: SP and SN differed by
24 mV and LP and LN by 4.4 mV. SP and SN float near 0.95 V in reset, where the
regular pMOS equaliser is off at ss_cold, and the 0.5 um LP and LN precharge
did not finish under the drawn wiring. The equaliser became pfet_01v8_lvt
0.42/0.35 um and the precharge 0.84 um, after which the same probe read
0.25 mV and 0.05 mV.

3.7 Decision bench kept stale measures
--------------------------------------

Where an output never crossed in the timed decision, the failed measure left
the previous tap's crossing in place, so a reported delay could be another
decision's figure. Each crossing now starts negative before its measure, so a
missing crossing gives a negative delay, which the bench counts as a fault.

3.8 Make targets stopped on a missed row
----------------------------------------

``signoff sim`` exits 1 on a missed row, so ``make offset-breakdown`` printed
no report and ``make power-split`` no split. Both targets now go on to their
report, which fails by itself when its input is missing.

3.9 Offset breakdown reads low at tap 1
---------------------------------------

Before stage 2 and the latch were resized, the breakdown's root sum of squares
at tap 1 was 27 percent below the 30-sample figure, more than the spread of a
30-sample estimate. The breakdown moves thresholds only, so other mismatch
terms of the kit are not in it. It is used to rank devices, not to predict the
sampled figure.

3.10 Injection paths slow the decision at 1 mV
----------------------------------------------

At 1 mV the two sides part late, so both injection paths stay open for nearly
the same window and pull LP and LN down together. Tap 1 at ss_cold took
1.663 ns with the 0.5 um paths and 1.508 ns without them (Habix injection
paths, Section 1). The paths are kept, as the reference circuit has them, at
0.5 um, because 0.42 um raised the tap 1 offset.

3.11 Drawn slice too slow at ss_cold
------------------------------------

The first drawing of habix_slice, two device rows around one routing channel,
passed DRC and LVS but carried 358.6 fF of wiring, and its extraction did not
decide 1 mV at some tap at every corner. Its trip points at tt sat 3 to 10 mV
from the schematic's. Three stacked blocks with short channels cut the wiring
to 275 fF, and a tighter latch cluster with mirror-balanced tracks to 263 fF.
The extracted slice then decides within 2 ns at tt and ff_hot with trip points
within about 2 mV of the schematic's, but at ss_cold it still does not resolve
1 mV within the half cycle. In scratch runs on copies of an earlier
extraction, removing every wiring capacitor brought ss_cold back to the
schematic's figure, while scaling all wiring to a quarter did not. The latch
nodes, RP1 and RN1 cost the most. The next drawing needs the latch wired
locally with shared diffusion.

3.12 nMOS-only comparator out of step
-------------------------------------

Stage 2N and the latch were resized in habix_comparator but not in
habix_comparator_nmos, which must match it for the kickback_ratio row to
compare like with like. The nine devices were copied across. The stretch row
then gave 0.45 on the extracted slice and 0.61 on the schematic at tt.

3.13 Shields taken out of the latch channel
-------------------------------------------

To cut power, a drawing took the vss shields out of channels b and c, so the
latch nodes lay beside RP and RN on one side and FP1 on the other. On the
extraction the tap 4 offset rose from 5.8 to 6.9 mV to 9.7 to 12.2 mV, the
ramp at ss_cold gave 2 code errors and the transitions at ff_hot 0.375 LSB.
The cause was not broken down further. The shields were kept, and only the
track order of channel a, which holds no latch node, was changed (Habix power
record, P5 and P6).

3.14 Faster preamplifiers see more of the kick
----------------------------------------------

A drawing with shared drains in the pMOS quad, and a sizing for speed on top
of it, moved the transitions at tt and ss_cold from 0.25 to 0.3125 LSB, one
ramp step past the row. The errors grow with VIN, from -3.9 mV at the first
transition to +19.5 mV at the seventh at tt, as the kick on VIN does. VIN
settles through 1 kOhm into 1 pF with a 1 ns time constant, so a preamplifier
that integrates sooner after the edge sees more of the kick. Without the shared
drains and the doubled output chain the rest of the sizing gave 0.25, 0.25
and 0.125 LSB, and with channel a reordered for power 0.188, 0.188 and
0.125 LSB, which is the final design (Habix drawn slice decision time record,
Sections 5 and 6).

3.15 Planted fault patches out of step
--------------------------------------

The comment beside xm13 was rewritten and the layout script grew, so the
patches of fault_preamp_phase and fault_layout_finger no longer matched their
files exactly: patch applied the first with fuzz and the second with an
offset, and both faults were still caught only because of that. Both patches
were made again from the current files with the same change, and each now
applies exactly (``patch --dry-run -p1``).

4. Failures met with the model, the encoder flow and the curves
===============================================================

4.1 Stock adder map misses setup at the slow corner
---------------------------------------------------

With the flow's stock adder map and the maj3 and xor3 cells allowed, the routed
encoder missed setup at ss_n40C_1v60 by 1.81 ns (flow/run.sh on a scratch copy
with those settings restored). The full-adder chain of the ones count is
slower than the 3.4 ns left after THERM's 1.6 ns input delay. The count is left
to abc as plain gates, timed for half the period, with maj3, xor3 and xnor3
on the flow's don't-use list. The flow bench then gives 0.6376 ns of setup
slack at the slow corner.

4.2 Decision sweep saw no decision at ss_cold
---------------------------------------------

The first decision sweep put each history decision 2 mV on the other side of
the trip point of the polarity under test, as the decision testbench does, and
stopped 13.5 ns into the run. At ss_cold no trial at taps 1 and 4 flipped, even
30 mV past the trip point. Two causes were found. The rising trip point at
tap 1 lay 5.63 mV above the tap and the falling one 1.16 mV above it, so a
history 2 mV below the rising trip still answered high. The run also ended
2.1 ns after CK at the slice, before these decisions ended. Each timed trial
now puts its history 2 mV past the other polarity's trip point and runs to
16 ns, and every trial at every corner flips.

4.3 Kick averaged over the integration window
---------------------------------------------

The first model took the kick as the whole circuit's VIN averaged over each
slice's integration window, and it did not reproduce the transistors' levels.
With a clean input the slices trip 0.3 to 3.3 mV above their taps, while the
transistors' levels lie from 13 mV below that trip point at tap 1 to 14 mV
above it at tap 7, so the kick that acts on a decision is not its mean over
the window. The model bench
now runs the whole circuit on a staircase, one level a transition, plays each
slice's own end of the VIN wire back into the same trip search, and takes the
kick as the shift of the trip point. The gap is then one ramp step at most
(0.0625 LSB).

4.4 Trip search too narrow for the planted width fault
------------------------------------------------------

The model's decision search first spanned 40 mV on each side of its tap. With
one nMOS input device at twice its width, tap 7 trips more than 80 mV from its
tap, and the search ran against its edge. The trip and decision searches now
span 160 mV on each side, and a search that ends at its edge stops the bench
with an error.

4.5 Model SNDR samples timed out in CI
--------------------------------------

In a whole CI run the ten model_sndr samples ran beside the other benches.
Eight took about 9.6 minutes each, against 2.5 minutes for one sample alone,
and two stopped at the bench's 10 minute time-out, so the stretch row printed
no figure. The bench's time-out is now 25 minutes. The samples' work and the
row are unchanged.

5. Failures met with revision 3
===============================

5.1 First-cut preamplifier tail out of saturation
-------------------------------------------------

The first cut of habix_preamp had a 4/2 um tail in strong inversion and a 4/1 um
input pair. At tap 1 its tail node sat at 79 mV against 177 mV of vdsat at tt,
and at 42 mV against 126 mV at ss_cold. The input pair was made 8/1 um, in weak
inversion, and the tail a wide weakly inverted device (Habix preamplifier and
bias block, Section 3).

5.2 Decision bench void behind a slow preamplifier
--------------------------------------------------

With the first-cut preamplifier the decision bench reported that six decisions
did not flip one cycle after the history, at tt and ss_cold. The preamplifier's
time constant was 1.6 to 2.9 ns, so it had not followed the 4 mV history step
by the next edge. The preamplifier was resized for at most 1.0 ns at tt.

5.3 Slice 1 did not follow a full-scale step
---------------------------------------------

In the power bench THERM0 and CODE0 never toggled with the first sized
preamplifier (cross-coupled pair at a quarter of the diodes, tail at three
times the bias diode). VIN crosses tap 1 only about 2.2 ns before the next
edge, and the preamplifier, driven hard to one side, must first pull its high
output down by about 0.6 V. The cross-coupled load holds that side up, and the
comparator's reset edge kicks it higher still. A bleed current on the outputs
or a smaller cross-coupled pair made it toggle but cut the gain to 2.7 to 2.9.
A tail at 4.5 times the bias diode toggled with a gain of 4.0, at about 75 uW
more, but left the tail 6 mV short of its vdsat at tap 1 and ss_cold. The
cross-coupled pair was taken out instead and the diodes lengthened to W/L of
1.33, which gives a gain of 3.4 at tt and 3.1 at ss_cold with no extra current
(scratch runs on copies, Habix preamplifier and bias block, Section 6).

5.4 Regular pMOS pair off at the ss_cold common mode
----------------------------------------------------

Behind the preamplifier the comparator's inputs sit near 0.7 V at ss_cold, so
revision 2's pfet_01v8 pair, with a threshold near 1.09 V there, would be off
at 1.62 V. The pMOS pair is pfet_01v8_lvt, whose source-gate voltage then about
equals that of the preamplifier's own load.

5.5 nMOS-only comparator out of step again
------------------------------------------

The charge comparison of the two comparators first read 12.7 fC for the
nMOS-only comparator, because habix_comparator_nmos still held revision 2's
sizes. It was rebuilt from the resized stage 1N, stage 2N and latch before the
pMOS pair was sized, and then read 3.58 fC at tt.

5.6 Decision sweep history at large overdrive
---------------------------------------------

At 30 mV of overdrive the decision sweep stepped 34 mV into its history level,
which the preamplifier had not followed by the next edge, so the history
decision went the wrong way and the run gave no figure. Each trial now starts
2 mV from the trip point whatever the overdrive.

5.7 Design runs with sample rows started a simulation a sample
--------------------------------------------------------------

``signoff sim`` on the preamplifier bench, whose hysteresis row has 30 samples,
started one ngspice a sample at once. Every design-run command now passes
``--samples 0`` unless it means to run the samples.

5.8 Planted preamplifier-phase fault no longer broke the noise row
------------------------------------------------------------------

Behind the static preamplifier the nMOS path still decides at tt with the pMOS
tail on CK, so the noise row barely moved (0.478 to 0.480 mV at tt on a patched
copy). On the final netlist the patched copy gives no decision one cycle after
the history at ss_cold, where the pMOS path decides, but a run without a
figure is an error to signoff's fault check, not a row that went from pass to
fail, and a CI run aimed at decision_time failed its fault check for that
reason. The ramp and the kick at ss_cold stay met. The fault is aimed at power,
which the crowbar in reset raises from 0.822 to 1.001 mW at tt, only 0.9 uW
over the limit. The margin is thin but the run is deterministic, and the
drawn slice's wiring will add to both figures alike.

5.9 Kick grew as the preamplifier's common mode fell
----------------------------------------------------

Loads in strong inversion, chosen for the offset, put the preamplifier outputs
at about 0.97 V at tt and 0.69 V at ss_cold, and the whole circuit then kicked
VIN by 5.7, 8.2 and 5.7 mV at tt, ss_cold and ff_hot. Nearly all of it came at
1.05 V, on the CK falling edge. Every slice is then driven hard to one side,
and the drain of its VIN device sits low, close to the linear region, so the
comparator's reset edge on that drain reaches VIN through the device's
gate-drain capacitance. The pMOS pair, which now carries more charge than the
nMOS pair at the lower common mode, was cut from 6 to 3 um and its tail clamp
to VSS taken out, so TP no longer swings rail to rail under its gates. The
kick fell to 2.4, 3.1 and 3.1 mV (Habix kickback design record, Section 6).

5.10 Capacitors on the preamplifier outputs broke the decision
--------------------------------------------------------------

A 15 fF MIM capacitor on each preamplifier output halved the kick, but the
time constant rose to 1.52 ns at ss_cold, the decision bench found two
decisions that did not flip after the history at tt and ss_cold, and slice 1
stopped toggling in the power bench. The capacitors were not kept.

5.11 Comparator tail clamps taken out together
----------------------------------------------

Taking out both tail clamps (TN to VDD and TP to VSS in reset) saved 24 fJ a
decision but raised the offset sigma at 27 C to 8.92, 7.16 and 6.21 mV at taps
1, 4 and 7 on an earlier cut. With the input at a fixed common mode a floating
TN still settles to a level set by the nMOS pair's own mismatch. The TN clamp
stays, and only the TP clamp was later taken out (Section 5.9).

5.12 Model took the comparator's own noise
-------------------------------------------

After the noise testbench was rebuilt, the model bench still read the deciding
path's figure at the comparator's input, 0.93 to 0.97 mV at tt, in place of the
input-referred total of the preamplifier and the comparator divided by the
gain, 0.45 to 0.52 mV. The model then carried about twice the noise. It now
reads the total at each tap, and its tests hold a log with both figures.

6. Rows missed by revision 2
============================

The drawn revision 2 slice missed four rows on its extraction: kickback
(62.4 mV at ff_hot), power (2.336 mW at tt), decision_time (no decision at
ss_cold) and offset_tap1 (7.39 mV at 85 C). The kick was the net channel charge
of switched pairs on VIN, linear in VIN, and the power and the decision time
were lost mostly to 220 fF a slice of switched wiring (Habix kickback design
record, Habix power record). Revision 3 puts a static preamplifier in front of
a shrunk comparator to close them. Its schematic figures are in the Habix
datasheet, Section 4, and its drawing is the next step.

7. Drawing the revision 3 slice
===============================

7.1 Latch nodes on neighbouring tracks stalled the latch
--------------------------------------------------------

In the first drawings LP and LN ran on neighbouring metal1 tracks in the latch
channel, and their cross-coupled drain and gate drops ran side by side on
metal2, 2.07 fF between the two nodes. Near the trip point both nodes fell
together to 0.77 V, both output buffers fired and the SR latch saw set and
reset at once, so four decisions at tt gave no result. The latch nodes now
sit on tracks apart and every gate drop is poly, which left 0.33 fF (Habix
revision 3 drawing record, Sections 4 and 7).

7.2 Shared nets on one side made offset
---------------------------------------

The stage 1N tail, the TN clamp and the clock lane first sat on one side of the
mirror axis, and FP and FN differed by 0.22 fF, which moved the tap 4 trip
point by up to 5.5 mV. Shared devices are now centred and the clock takes one
lane on the axis.

7.3 A lane's via left out where the net had a drain in the other channel
------------------------------------------------------------------------

The lane code added the metal1 to metal2 via only where the net had no metal2
pin at that x, but it looked in every row, so RP1's lane in the latch channel
found the pMOS pair's drain of the input channel at the same x and left its
via out. LVS split RP1 and RN1 in two. The check now looks only at the two rows
of the lane's own channel.

7.4 Planted faults that the drawing did not see
-----------------------------------------------

The preamplifier-phase and input-width faults patched the schematic only, and
every bench now simulates the drawn slice, so neither could act. Both now patch
the drawing and the netlist alike. The first drawn input-width patch left the
four new fingers' drains off the AN track, which only loaded INP and left
model_levels at 0.0625 LSB; the track now reaches them and the row fails at
0.5625 LSB. The phase fault raises power to 1.244 mW, but the drawn slice misses
power without it too, so it stays in signoff/pending.

7.5 Preamplifier outputs unequal in the drawing
-----------------------------------------------

With AN's track between INN and an empty track and AP's beside the load row,
the extraction gave AP 7.47 fF and AN 8.31 fF, 0.83 fF (10.6 percent) apart,
which is an offset and a memory term at the comparator's input. The tracks are
now ordered INP, AN, empty, AP, INN, so each sees a mirror image of the other's
neighbours, and they differ by 0.28 fF.

7.6 Shared rails tapped twice
-----------------------------

Rows back to back on one rail each drew their own tap, offset in x, so their
contacts overlapped and broke the licon and mcon spacing rules. One tap now
runs under each shared rail, over the union of the two rows.

