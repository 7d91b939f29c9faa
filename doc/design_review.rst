===========================
Habix design review results
===========================

The architecture was reviewed against the requirements before design work,
and again later. Each finding below is a concrete failing case. The table gives the failing case,
its severity, the fix taken and the test or run that covers it. Findings 12 and
13 come from the second review.

=====  ========  ===========================================  ===========================================  =============================================
No.    Severity  Failing case                                 Fix                                          Covered by
=====  ========  ===========================================  ===========================================  =============================================
1      blocking  Channel charge of the input pairs follows    Compensation devices on both inputs, the     kickback row at 0.55, 0.80 and 1.05 V at
                 VIN, so a 2.4 um2 nMOS pair leaves 5 fC to   pMOS pair kept for the drain swing, 0.7 fC   every corner; one-slice sweep (make
                 6 fC a slice at the range ends, 40 mV in     a slice budget.                              kick-sweep), Habix datasheet, Section 5.2.
                 all.
2      serious   At 1.62 V and -40 C the pMOS pair is off at  L of 1 um for the nMOS pair, thresholds      decision_time at taps 1, 4 and 7 at
                 tap 7 and the nMOS pair has about 0.1 V of   read first (doc/failures.rst, section 1),    ss_cold; ramp at ss_cold.
                 overdrive at tap 1.                          lvt pMOS in stage 2N, injection paths for
                                                              the low taps.
3      serious   Offset at the low taps follows the pMOS      Offset budgeted by path and tap.             offset_tap1, offset_tap4, offset_tap7. Tap 1
                 pair, about 12 mV of sigma for a pair                                                     is 12 mV at tt in the first cut, as found.
                 sized for charge.
4      serious   Injection paths gated by RP1 and FP1 of one  Each path gated across the sides (RP1 with   decision bench with and without the paths and
                 side open alike on both sides and draw no    FN1, RN1 with FP1).                          at seven widths (make injection-compare,
                 differential charge.                                                                      make injection-sweep; Habix injection paths,
                                                                                                           Section 1). The paths slow tap 1 at 1 mV.
5      serious   A single trip point with 2 mV of memory      Trip found for each polarity under the same  decision bench, which fails when a decision
                 leaves -1 mV of overdrive at trip + 1 mV.    history; memory kept under 0.3 mV.           does not flip after its history. It caught
                                                                                                           1.1 mV of hysteresis (doc/failures.rst 2.1).
6      serious   The kickback bench read the settling of a    One transient for each level from its own    kickback bench.
                 level change as kick.                        operating point, cycles 3 to 8 judged.
7      minor     Power levels of 0.58 V and 1.02 V never      VIN steps between 0.55 and 1.05 V 1 ns       power bench, whose measurement fails unless
                 toggle THERM0 and THERM6.                    after each rising edge.                      every bit toggled (tests/test_power.py).
8      serious   The encoder misses setup at ss_n40C_1v60     Slice designed to 1.5 ns, THERM input        flow rows: 0.6376 ns of setup slack at
                 by about 0.66 ns.                            delay 1.6 ns, count synthesised for delay.   ss_n40C_1v60 after routing (flow bench).
9      serious   SR latch and output inverter take 0.45 ns    Decision time timed from CK at the slice,    decision bench.
                 at ss, and the clock driver adds 0.44 ns.    SR latch budgeted at 0.45 ns.
10     serious   Power lines too small, 0.92 mW before        Power re-budgeted to 881 uW.                 power row at tt. 1.09 mW in the first cut.
                 compensation.
11     minor     At ff_hot the 50 ohm drop at taps 1 and 7    Lines set to 2.7 and 3.6 mV.                 transitions row at ff_hot.
                 is 2.6 mV.
12     serious   Clock-edge compensation cannot cancel the    Each compensation device split, two thirds   kickback row: 33.7 mV at ss_cold with the
                 channel charge that arrives as the drains    on CK or CKB and one third on the same       split in place (the first cut's make test).
                 swing; about 4 fC a slice is left at         side's stage 2 output. Carried into          The devices were later removed (review of
                 ss_cold and 0.55 V.                          finding 15.                                  the first cut, item 2).
13     serious   The latch tails wait for RP and RN, so at    A tail device driven by the inverted FP1 or  decision_time at ss_cold: 1.66 ns at tap 1.
                 ss_cold and tap 1 the pMOS path cannot       FN1 of the same decision beside each RP or   A comparator-only run at ss_cold, tap 1 and
                 start regeneration, 2.3 ns against 2.0 ns.   RN device.                                   1 mV gave 1.35 ns with these devices and
                                                                                                           1.72 ns without them, in a scratch run on
                                                                                                           a copy that is not kept in the project.
=====  ========  ===========================================  ===========================================  =============================================

Findings 14 to 18 come from the review of the revised plan, after the first
cut had been measured. The table gives each with the run that now covers it.

=====  ========  ===========================================  ===========================================  =============================================
No.    Severity  Failing case                                 Fix                                          Covered by
=====  ========  ===========================================  ===========================================  =============================================
14     serious   A pair's sigma carries the square root of    Offset broken down by device before          offset_tap1, offset_tap4, offset_tap7 rows;
                 2 over the kit's per-device figure, so the   resizing, and the pair's share bought back   the breakdown table in doc/offset.rst
                 pMOS lvt pair alone gives 7.0 mV at tap 1.   with stage 2 and latch area.                 (make offset-breakdown).
15     blocking  Compensation sized to the residual cannot    Three means measured at three corners,       kickback row; one-slice sweep at tt, ss_cold
                 flatten a residual that is linear in VIN,    each recorded with its cost to the other     and ff_hot; doc/attempts/kickback.rst.
                 and the balance point moves about 0.5 V      rows.                                        Still missed and listed.
                 between ss_cold and ff_hot.
16     serious   A compensation node that switches with the   Attempt A1 released full-area compensation   one-slice sweep at three corners; A1 made the
                 tails empties early in its edge while the    from the inverted tail nodes.                kick worse at tt and ff_hot, with its peak at
                 input channel fills late in its own.                                                      the reset edge (doc/attempts/kickback.rst).
17     serious   Noise through the pMOS path at tap 1 and     Noise bench rebuilt at the integration       noise row at tt, ss_cold and ff_hot, each
                 ff_hot: 1.34 mV against 1 mV.                operating point, each path estimated at      path printed with its held and transient
                                                              every corner.                                currents and the formula estimate.
18     serious   Full-area compensation breaks the power      Compensation devices removed; power split    power row at tt; make power-split.
                 row.                                         by block from a kept run.
=====  ========  ===========================================  ===========================================  =============================================

Items R1 to R7 come from a review of the first cut as it landed, made by
reading its netlists and benches and by scratch runs on a copy. The table
gives each with its repair and the run that covers it.

=====  ===========================================  ===========================================  =============================================
No.    Failing case                                 Repair                                       Covered by
=====  ===========================================  ===========================================  =============================================
R1     The tail nodes TN and TP float in reset.     TN pulled to VDD on CK low (xm39) and TP     one-slice sweep at three corners
       TP fell from 1.87 V to 1.29 V over the       pulled to VSS on CKB high (xm48), in         (doc/attempts/kickback.rst, section 1);
       reset half cycle at tt and 0.55 V, so the    habix_comparator and in the same stage of    kickback_ratio row, which now compares like
       pMOS channel was partly formed before the    habix_comparator_nmos.                       with like.
       edge by an amount that follows VIN.
R2     The compensation devices act at the clock    Removed from both comparators. The kick at   kick_sweep at tt (10.78 mV without, 10.70 mV
       edge, before the input channels form, and    0.55 V and tt moved from 10.70 mV to         with); power row at tt (0.975 mW without);
       cost about 115 uW of clock power.            10.78 mV.                                    doc/attempts/kickback.rst, attempt A1.
R3     The noise bench held CK and CKB at           Rebuilt at the integration operating point   noise row at tt, ss_cold and ff_hot.
       mid-level, which left the precharge and      with the integrating node held through an
       reset devices partly on and the pair at a    inductor. It prints the held current beside
       weak current.                                the transient mean and stays a .noise
                                                    estimate.
R4     Offset at taps 1 and 7 is far above what     Offset broken down by device sensitivity     offset rows; doc/offset.rst
       the deciding pair alone gives.               (make offset-breakdown) before resizing.     (make offset-breakdown).
R5     Power was 1.093 mW, split only in a          Power split by block from a kept run (make   power row at tt; make power-split.
       scratch run.                                 power-split), compensation devices removed
                                                    and the clock driver resized.
R6     Not run: the kick sweep at ss_cold and       All run.                                     doc/attempts/kickback.rst; doc/crossings.rst;
       ff_hot, the crossings, decision time with                                                 doc/injection.rst.
       and without the injection paths, the
       injection pulse tuned at ss_cold.
R7     Finding 12 gave 20 mV at ss_cold where the   Finding 12 now gives the first cut's         this table.
       README and signoff/pending gave 34 mV.       33.7 mV with the run that made it.
=====  ===========================================  ===========================================  =============================================

The pMOS input pair departs from the plan, which kept it pfet_01v8_lvt because
pfet_01v8 at 1 um length has a threshold near the gate drive at tap 1. At
0.15 um the threshold is 0.90 V at ss and -40 C (Habix design notes and
failures, Section 1), which leaves about 0.1 V of drive at tap 1 and 1.62 V,
as the nMOS pair has there. The decision bench at ss_cold gives 1.27 ns on the
schematic with it. The change keeps the topology and had no fresh review.

The pMOS tail xm13 (4/0.15 um) was sized when the pair was 2.4 um of lvt
device, with the note that it stays well above the pair's current. After the
pair became 14 um of regular device this was checked on the extracted slice at
tap 1 with a scratch probe of the decision testbench. At ss_cold TP rises to
within 50 mV of VDD while RP1 rises, so the pair sets the current there; at tt
TP sits about 0.2 V and at ff_hot about 0.4 V below VDD, so at those corners
the tail shares the limit. The note beside xm13 now says so. The nMOS tail xm3
holds TN within about 50 mV of VSS at tap 7 at tt and ff_hot, as its note
says.

Findings 19 to 22 come from the review of revision 3, which puts a static
preamplifier in front of each comparator. The table gives each with the run
that covers it.

=====  ========  ===========================================  ===========================================  =============================================
No.    Severity  Failing case                                 Fix                                          Covered by
=====  ========  ===========================================  ===========================================  =============================================
19     serious   A preamplifier at about 12 uA cannot reach   Time constant set from the budgets: at most  preamp bench, preamp_tau_tt and
                 a 0.4 ns time constant once its own load     1.0 ns at tt and 1.5 ns at ss_cold, load     preamp_tau_ss_cold rows (0.69 and 0.76 ns);
                 gates are counted, and with VIN stepping     gates counted. The power bench steps VIN     power bench, whose measurement fails unless
                 1 ns after CK slice 1 may stay on the wrong  0.41 ns after CK at the slices, right after  every THERM and CODE bit toggled; ramp at
                 side, so THERM0 would not toggle.            the comparators' integration.                every corner. It caught slice 1 (Habix
                                                                                                           design notes and failures, Section 5.3).
20     serious   Diode loads set the comparator's common      Common mode stated at each corner (0.69,     preamp bench, cm figures at every corner;
                 mode to VDD - Vsg(load), about 0.75 V at     0.95 and 1.19 V at tap 1). The comparator's  decision_time at ss_cold (1.000 ns);
                 ss_cold, so every slice's nMOS pair has      pMOS pair is lvt, so it carries the          one-slice kick sweep at three corners
                 revision 2's tap 1 drive there, and the      decision at ss_cold, and the kick on the     (Habix kickback design record, Section 9).
                 pMOS pair cancels at one corner only.        preamplifier outputs is budgeted as
                                                              uncancelled.
21     serious   A comparator shrunk to 1/A^2 of its area     Comparator sized for its own sigma of        offset_tap1, offset_tap4, offset_tap7 at
                 keeps its referred offset near 5 mV, and     2.5 mV x A_min, a quarter to a fifth of      -40, 27 and 85 C (6.09 mV at worst);
                 the root sum reaches 6.6 to 7.0 mV.          revision 2's area.                           offset breakdown at taps 1, 4 and 7 (Habix
                                                                                                           comparator offset, Section 5).
22     serious   The wiring line of the power table was a     Switched wiring held to 35 fF a slice, no    power row at tt (0.822 mW); wiring estimate
                 third of the measured rate, 4.5 uW per fF    net over 8 fF, and the schematic held to     run (make wiring), which places the 35 fF on
                 a slice.                                     0.65 mW.                                     a copy of the slice: 0.967 mW at tt and
                                                                                                           1.198 ns at ss_cold.
=====  ========  ===========================================  ===========================================  =============================================

Items R8 to R10 come from a review of revision 2 as it landed, made by reading
its configuration, netlists, benches and open items and by scratch runs on a
copy. The table gives each with its repair and the run that covers it.

=====  ===========================================  ===========================================  =============================================
No.    Failing case                                 Repair                                       Covered by
=====  ===========================================  ===========================================  =============================================
R8     The open item on the drawn slice's decision  The slice configuration lists habix_slice    signoff run signoff/habix_slice.toml, whose
       time blamed the sign-off tool. Its rule is   alone, and the decision testbench includes   decision_time/schematic item is measured.
       that a row on a block whose layout is        the ladder, clock driver and bias block      The drawn slice's own item stays open until
       missing is not measured, and the             schematics, which signoff inlines where a    the slice is drawn.
       configuration listed the ladder and the      cell is not listed.
       clock driver with empty layout keys.
R9     The revision 2 drawing was a row placer      Drawing taken out of the build. Every row    signoff/pending lists the slice
       with a metal3 channel router. Its 322 fF of  simulates the revision 3 schematic, and the  configuration's drc, lvs, pex and
       wiring doubled the power and lost the        slice configuration's layout key is empty.   decision_time items, the layout picture and
       decision at ss_cold.                                                                      fault_layout_finger until the slice is
                                                                                                 drawn again.
R10    The datasheet's schematic figures came from  Every schematic figure now comes from CI's   README and datasheet tables, each naming
       scratch runs that were not kept, and two of  own run, which holds the schematic.          the run that made it.
       them missed where the extracted ones met.
=====  ===========================================  ===========================================  =============================================
