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
                 6 fC a slice at the range ends, 40 mV in     a slice budget.                              kick-sweep), README section 5. Still missed.
                 all.
2      serious   At 1.62 V and -40 C the pMOS pair is off at  L of 1 um for the nMOS pair, thresholds     decision_time at taps 1, 4 and 7 at
                 tap 7 and the nMOS pair has about 0.1 V of   read first (doc/failures.rst, section 1),    ss_cold; ramp at ss_cold.
                 overdrive at tap 1.                          lvt pMOS in stage 2N, injection paths for
                                                              the low taps.
3      serious   Offset at the low taps follows the pMOS      Offset budgeted by path and tap.             offset_tap1, offset_tap4, offset_tap7. Tap 1
                 pair, about 12 mV of sigma for a pair                                                     is 12 mV at tt in the first cut, as found.
                 sized for charge.
4      serious   Injection paths gated by RP1 and FP1 of one  Each path gated across the sides (RP1 with   decision bench; not yet run with and without
                 side open alike on both sides and draw no    FN1, RN1 with FP1).                          the paths.
                 differential charge.
5      serious   A single trip point with 2 mV of memory      Trip found for each polarity under the same  decision bench, which fails when a decision
                 leaves -1 mV of overdrive at trip + 1 mV.    history; memory kept under 0.3 mV.           does not flip after its history. It caught
                                                                                                           1.1 mV of hysteresis (doc/failures.rst 2.1).
6      serious   The kickback bench read the settling of a    One transient for each level from its own    kickback bench.
                 level change as kick.                        operating point, cycles 3 to 8 judged.
7      minor     Power levels of 0.58 V and 1.02 V never      VIN steps between 0.55 and 1.05 V 1 ns       power bench, whose measurement fails unless
                 toggle THERM0 and THERM6.                    after each rising edge.                      every bit toggled (tests/test_power.py).
8      serious   The encoder misses setup at ss_n40C_1v60     Slice designed to 1.5 ns, THERM input        make sta: +0.265 ns of setup slack; flow rows
                 by about 0.66 ns.                            delay 1.6 ns, count synthesised for delay.   still pending.
9      serious   SR latch and output inverter take 0.45 ns    Decision time timed from CK at the slice,    decision bench.
                 at ss, and the clock driver adds 0.44 ns.    SR latch budgeted at 0.45 ns.
10     serious   Power lines too small, 0.92 mW before        Power re-budgeted to 881 uW.                 power row at tt. 1.09 mW in the first cut.
                 compensation.
11     minor     At ff_hot the 50 ohm drop at taps 1 and 7    Lines set to 2.7 and 3.6 mV.                 transitions row at ff_hot.
                 is 2.6 mV.
12     serious   Clock-edge compensation cannot cancel the    Each compensation device split, two thirds   kickback row at ss_cold, 0.55 V: 20 mV with
                 channel charge that arrives as the drains    on CK or CKB and one third on the same       the split in place. Still missed and listed.
                 swing; about 4 fC a slice is left at         side's stage 2 output.
                 ss_cold and 0.55 V.
13     serious   The latch tails wait for RP and RN, so at    A tail device driven by the inverted FP1 or  decision_time at ss_cold: 1.66 ns at tap 1.
                 ss_cold and tap 1 the pMOS path cannot       FN1 of the same decision beside each RP or   A comparator-only run at ss_cold, tap 1 and
                 start regeneration, 2.3 ns against 2.0 ns.   RN device.                                   1 mV gave 1.35 ns with these devices and
                                                                                                           1.72 ns without them, in a scratch run on
                                                                                                           a copy that is not kept in the project.
=====  ========  ===========================================  ===========================================  =============================================
