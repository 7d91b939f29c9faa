============================
Habix tap 1 offset record
============================

The offset_tap1 row asks for at most 7 mV of offset sigma at tap 1 over 30
fixed-seed samples at -40, 27 and 85 C. At tap 1 the pMOS preamplifier decides
alone (gain 1.0 in every breakdown of doc/offset.rst), so the pMOS pair's own
sigma reaches the input whole. Four designs were measured, each against the
first cut's 10.9 / 12.0 / 11.2 mV.

Every figure is the 30-sample sigma at -40 / 27 / 85 C from
``signoff sim signoff/habix.toml offset --corner tt --samples 30``, on the
schematic unless said otherwise, run on scratch copies of the project for
attempts O2 and O3.

1. Attempts
===========

The table gives each design with its tap 1 figure and what it did to the
other rows.

====  ==========================================  ====================  ==========================================
No.   Change                                      Tap 1 (mV)            Cost to other rows
====  ==========================================  ====================  ==========================================
O1    Stage 2, its resets, the latch and the      7.99 / 8.36 / 8.59    decision time at ss_cold 1.67 to 1.87 ns;
      clock driver sized from the breakdown,                            taps 4 and 7 met (5.58, 5.73 mV at 27 C);
      pMOS lvt pair 2.4/2 um kept                                       power 0.950 mW; the ff_hot ramp had
                                                                        failed with 2 code errors from the kick
                                                                        just before, with the same input pairs
O2    pMOS pair as pfet_01v8 9.4/0.15 um on O1    8.24 / 8.47 / 9.02    tap 4 rose to 9.01 / 9.33 / 9.72 mV and
                                                                        tap 7 to 8.18 mV at 85 C; ff_hot ramp
                                                                        mended; power 0.960 mW
O3    O2 with stage 2P at 1.4/0.3 um instead of   8.57 / 8.95 / 9.53    tap 4 8.19 / 8.70 / 9.30 mV; decision at
      1/0.2 um                                                          ss_cold 1.23 ns
O4    pMOS pair as pfet_01v8 14/0.15 um on O1,    7.82 / 8.28 / 8.80    tap 4 7.31 / 7.93 / 8.51 mV; power
      with the latch precharge and equaliser                            1.058 mW; decision at ss_cold 1.27 ns;
      changed for the drawn slice (final)                               on the drawn slice tap 1 is 9.15 / 10.28
                                                                        / 11.80 mV and tap 4 is met
====  ==========================================  ====================  ==========================================

2. Analysis
===========

In O4 the pMOS pair holds 89 percent of the breakdown's variance at tap 1, and
the 30-sample figure is 36 percent above the breakdown's rss, so the kit's
mismatch model gives the short regular pMOS device more than its threshold
coefficient. A pair large enough for 5 mV from the coefficient alone, about
2.8 um2 a device (18.8 um at 0.15 um), was run only for its kick, on a scratch
copy: it kicked 11.7 mV a slice at ff_hot and 0.55 V against 8.3 mV for O4, which the kickback and
transition rows cannot afford. The remaining means is an nMOS path that shares
the tap 1 decision, which the nMOS pair's 0.1 V of overdrive at tap 1 and
ss_cold does not allow in this architecture. The row stays in signoff/pending
with the drawn slice's 11.8 mV, and the drawn slice's extra 1.5 to 3 mV is
still to be broken down on the extraction.
