=======================
Habix comparator offset
=======================

1. Offset breakdown
===================

The offset of habix_comparator is broken down by device at the common modes of
taps 1, 4 and 7. For each MOS device a copy of the comparator is made with a
5 mV DC source in series with that device's gate, and the offset bench's
12-step trip search is run on the copy at tt and 27 C, without mismatch. The
trip shift divided by 5 mV is the device's gain to the input. Its share is the
gain times the threshold sigma that the PDK coefficient gives the device (Avt
over the square root of W x L), and the shares are added as a root sum of
squares (rss). The input devices are run at -5 mV too, and their gains agree
with the +5 mV runs within 0.004 at every tap, so the trip search is linear
over that range.

All figures are from the schematic. The breakdown and the 30-sample figure
beside it come from one command:

.. code-block:: sh

   make offset-breakdown

It runs ``signoff sim bench/design/breakdown.toml breakdown --corner tt``,
then the offset bench with 30 fixed-seed samples at 27 C, then
``python3 -m habix.breakdown report``.

1.1 Before sizing
-----------------

The table below is the comparator as it stood once the clock-driven
compensation devices were removed, with the resized clock driver of Section 3,
from the steps of ``make offset-breakdown``.
Devices with a share under 0.3 mV at every tap are summed under "others", and
the gain and share columns are in V/V and mV.

==========  ==========================  ======  ==============  ==============  ==============
Device      Model, W/L (um)             Sigma   Tap 1           Tap 4           Tap 7
                                        (mV)    gain   share    gain   share    gain   share
==========  ==========================  ======  ==============  ==============  ==============
xm12        pfet_01v8_lvt, 2.4/2        5.0     +1.031   5.13   -0.008   0.04   -0.008   0.04
xm11        pfet_01v8_lvt, 2.4/2        5.0     -1.020   5.07   +0.016   0.08   +0.012   0.06
xm2         nfet_01v8_lvt, 2.4/1        3.5     -0.020   0.07   +1.023   3.60   +1.016   3.58
xm1         nfet_01v8_lvt, 2.4/1        3.5     +0.020   0.07   -1.016   3.58   -1.012   3.56
xm7         pfet_01v8_lvt, 1/0.35       18.4    +0.000   0.00   -0.109   2.01   -0.148   2.73
xm6         pfet_01v8_lvt, 1/0.35       18.4    -0.004   0.07   +0.109   2.01   +0.148   2.73
xm17        nfet_01v8_lvt, 1/0.15       14.1    -0.184   2.59   +0.000   0.00   +0.000   0.00
xm16        nfet_01v8_lvt, 1/0.15       14.1    +0.180   2.53   +0.000   0.00   +0.000   0.00
xm15        nfet_01v8, 0.42/0.15        13.4    -0.125   1.67   +0.000   0.00   +0.000   0.00
xm14        nfet_01v8, 0.42/0.15        13.4    +0.121   1.62   +0.000   0.00   -0.004   0.05
xm33        nfet_01v8, 1/0.15           8.7     +0.000   0.00   +0.051   0.44   +0.105   0.91
xm25        nfet_01v8, 1/0.15           8.7     -0.043   0.37   -0.043   0.37   -0.105   0.91
xm28        nfet_01v8, 1/0.15           8.7     +0.000   0.00   -0.051   0.44   -0.105   0.91
xm24        nfet_01v8, 1/0.15           8.7     +0.039   0.34   +0.043   0.37   +0.102   0.88
xm5         pfet_01v8, 0.6/0.15         19.5    +0.000   0.00   -0.027   0.53   -0.039   0.76
xm4         pfet_01v8, 0.6/0.15         19.5    +0.000   0.00   +0.027   0.53   +0.039   0.76
xm21        pfet_01v8, 1/0.15           15.1    -0.035   0.53   +0.000   0.00   +0.000   0.00
xm23        pfet_01v8, 1/0.15           15.1    +0.035   0.53   +0.000   0.00   +0.000   0.00
xm29        nfet_01v8, 0.5/0.15         12.3    -0.035   0.43   +0.000   0.00   +0.000   0.00
xm31        nfet_01v8, 0.5/0.15         12.3    +0.031   0.38   +0.000   0.00   +0.000   0.00
others                                                   0.35            0.11            0.14
rss                                                      8.47            5.93            6.70
30 samples                                              10.74            6.61            6.92
==========  ==========================  ======  ==============  ==============  ==============

The nominal trip points were -3.99, -0.65 and +1.83 mV. One path decides at
each tap. At tap 1 the pMOS pair has a gain of 1.03 and the nMOS pair 0.02, and
at taps 4 and 7 it is the other way round, so neither pair's sigma is averaged
with the other's. Past the input pairs, the offset sits in the stage 2 device
of the deciding path (xm16 and xm17 at tap 1, xm6 and xm7 at taps 4 and 7), in
the RP1 and RN1 resets at tap 1, and in the latch nMOS at tap 7. The output
buffers, the SR latch and the pMOS half of the latch add under 0.1 mV each.

At tap 1 the 30-sample figure is 27% above the rss, which is more than the
spread of a 30-sample estimate (about 13%). The breakdown moves thresholds
only, and the PDK's mismatch model varies more than that, so the rss is a lower
bound.

1.2 After sizing
----------------

The table below is the comparator of Section 2. The breakdown is from
``signoff sim bench/design/breakdown.toml breakdown --corner tt`` and the
30-sample figure from the 27 C run of the offset row in Section 4.

==========  ==========================  ======  ==============  ==============  ==============
Device      Model, W/L (um)             Sigma   Tap 1           Tap 4           Tap 7
                                        (mV)    gain   share    gain   share    gain   share
==========  ==========================  ======  ==============  ==============  ==============
xm12        pfet_01v8_lvt, 2.4/2        5.0     +1.016   5.05   -0.008   0.04   -0.004   0.02
xm11        pfet_01v8_lvt, 2.4/2        5.0     -1.008   5.01   +0.016   0.08   +0.016   0.08
xm2         nfet_01v8_lvt, 2.4/1        3.5     -0.004   0.01   +1.016   3.58   +1.020   3.59
xm1         nfet_01v8_lvt, 2.4/1        3.5     +0.004   0.01   -1.012   3.56   -1.012   3.56
xm6         pfet_01v8, 2.5/0.3          6.8     +0.000   0.00   +0.109   0.74   +0.234   1.58
xm7         pfet_01v8, 2.5/0.3          6.8     +0.000   0.00   -0.109   0.74   -0.230   1.56
xm15        nfet_01v8, 0.42/0.3         9.5     -0.121   1.14   +0.000   0.00   +0.004   0.04
xm14        nfet_01v8, 0.42/0.3         9.5     +0.117   1.11   +0.000   0.00   +0.000   0.00
xm17        nfet_01v8, 1/0.2            7.5     -0.145   1.08   +0.000   0.00   +0.000   0.00
xm16        nfet_01v8, 1/0.2            7.5     +0.141   1.06   +0.000   0.00   +0.000   0.00
xm29        nfet_01v8, 0.5/0.15         12.3    -0.066   0.81   +0.000   0.00   +0.000   0.00
xm31        nfet_01v8, 0.5/0.15         12.3    +0.062   0.77   +0.000   0.00   +0.000   0.00
xm24        nfet_01v8, 1.2/0.2          6.9     +0.043   0.29   +0.027   0.19   +0.082   0.56
xm25        nfet_01v8, 1.2/0.2          6.9     -0.047   0.32   -0.027   0.19   -0.078   0.54
xm33        nfet_01v8, 1.2/0.2          6.9     +0.000   0.00   +0.027   0.19   +0.066   0.45
xm28        nfet_01v8, 1.2/0.2          6.9     +0.000   0.00   -0.027   0.19   -0.063   0.43
xm21        pfet_01v8, 1/0.15           15.1    -0.023   0.35   +0.000   0.00   +0.000   0.00
others                                                   0.43            0.00            0.16
rss                                                      7.56            5.17            5.62
30 samples                                               8.36            5.58            5.73
==========  ==========================  ======  ==============  ==============  ==============

The nominal trip points are -3.47, -0.75 and +1.26 mV. Past the input pairs
the rss at tap 7 fell from 4.4 to 2.4 mV and at tap 4 from 3.1 to 1.1 mV, so
the nMOS pair now holds 81% of the variance at tap 7 and 95% at tap 4. At tap 1
the rest fell from 4.4 to 2.6 mV, but the pMOS pair alone still gives 7.1 mV,
because it decides there without the nMOS pair. Tap 1 cannot meet 7 mV by
stage 2 and latch sizing alone. It needs a larger pMOS pair or an nMOS path
that shares the tap 1 decision.

2. Sizing
=========

The input pairs, their tails and tail resets, and the injection paths were not
changed. Every other device was sized from the breakdown of Section 1.1, and
the reset and precharge devices also for power. The table lists each change.

============  ==========================  ==========================  ==========================================
Device        Before                      After                       Reason
============  ==========================  ==========================  ==========================================
xm6, xm7      pfet_01v8_lvt, 1/0.35       pfet_01v8, 2.5/0.3          share at taps 4 and 7; the higher
                                                                      threshold lets FP swing further
xm8, xm9      nfet_01v8, 0.42/0.15        nfet_01v8, 0.42/0.5         current through xm6 in reset
xm14, xm15    nfet_01v8, 0.42/0.15        nfet_01v8, 0.42/0.3         share at tap 1
xm16, xm17    nfet_01v8_lvt, 1/0.15       nfet_01v8, 1/0.2            share at tap 1; RP1 swings further
xm18, xm19    pfet_01v8, 0.6/0.15         pfet_01v8, 0.42/0.3         current through xm16 in reset
xm24, xm25    nfet_01v8, 1/0.15           nfet_01v8, 1.2/0.2          share at tap 7
xm28, xm33    nfet_01v8, 1/0.15           nfet_01v8, 1.2/0.2          share at tap 7
xm36, xm37    pfet_01v8, 0.84/0.15        pfet_01v8, 0.5/0.15         clock load
============  ==========================  ==========================  ==========================================

Note that a higher threshold in stage 2N is not free at tap 7. With xm6 and xm7
at 1.5/0.4 FP fell 1.6 V before RP moved at ff_hot, the nMOS pair neared its
linear region, and the gain of xm6 at tap 7 rose to 0.35, against 0.24 at
1.2/0.2. The length was therefore held at 0.3 um.

3. Clock driver
===============

The clock driver's chains were sized for the slices' compensation devices,
which loaded CK and CKB heavily. One slice now loads CK with 7.9 fF and CKB
with 10.2 fF (a scratch run with ideal clock edges), so the macro's CK carries
about 100 fF with its wiring. The chains were scaled down to about 60% (output stages 5.5/20 um on CK and 5.2/11 um on
CKB, nMOS/pMOS), which cut the driver from 275 uW to 225 uW at tt (``make
power-split`` before and after). A first cut with a 16 um CK pull-up was about
7 uW lower in a scratch run, but its slower rising CK edge raised the one-slice
kick on VIN by about 0.9 mV between 0.85 V and 1 V. CK rises in under 100 ps
and CKB falls within 14 ps of it at tt and ss_cold, in scratch runs of the
whole macro.

4. Results
==========

Every figure below is from the schematic, run with the command given. The
offset rows are 30 fixed-seed samples at tt.

===================================  =========  ================================  ===============================================================
Row                                  Limit      Figure                            Command
===================================  =========  ================================  ===============================================================
offset_tap1, -40 / 27 / 85 C         7 mV       7.99 / 8.36 / 8.59 mV, missed     ``signoff sim signoff/habix.toml offset --corner tt --samples 30 -j 2``
offset_tap4, -40 / 27 / 85 C         7 mV       5.45 / 5.58 / 5.75 mV             as above
offset_tap7, -40 / 27 / 85 C         7 mV       5.73 / 5.73 / 5.78 mV             as above
decision_time at ss_cold             2.0 ns     1.87 ns (tap 1), 1.08 ns (tap 4)  ``signoff sim signoff/habix.toml decision --corner ss_cold``
noise at tt / ss_cold / ff_hot       1 mV       0.87 / 0.63 / 1.03 mV, missed     ``signoff sim signoff/habix.toml noise --corner CORNER``
power at tt                          1 mW       0.950 mW                          ``make power-split``
one-slice kick at 0.55 / 0.85 /      none       10.77 / 3.22 / 6.11 mV            ``signoff sim signoff/habix.toml kick_sweep --corner tt``
1.05 V at tt
===================================  =========  ================================  ===============================================================

Before the sizing, on the same clock driver, the offset was 10.74, 6.61 and
6.92 mV at 27 C (Section 1.1), the decision time at ss_cold 1.67 ns at tap 1,
and the noise at ff_hot 1.26 mV. The sizing costs 0.2 ns at tap 1, where the
pMOS path decides through stage 2P and the latch. The power was 0.975 mW on
the previous clock driver.

The power splits as follows at tt, from the same command.

======================  ========
Block                   Power
======================  ========
clock driver            225 uW
seven slices            613 uW
encoder and CODE loads  81 uW
ladder, REFP and REFN   31 uW
======================  ========

The noise at ff_hot is set by the nMOS path at tap 7, which integrates for
only 0.20 ns, so the band of the .noise estimate reaches 2.5 GHz. Nearly all of
it is the channel noise of the input pair. More charge on FP and FN lowers it,
at about 9 uW for each fF on both nodes in the macro, and a higher trip point
in stage 2N raises the tap 7 offset (Section 2).

1.3 With the regular-threshold pMOS pair
----------------------------------------

The pMOS pair was then replaced by pfet_01v8 at 14/0.15 um, to cut the kick
that broke the ramp at ff_hot (Habix design notes and failures, Section 3.1),
and the latch precharge and tail equaliser were changed against the memory of
the drawn slice. The table below is that netlist on the schematic. The
breakdown is from ``signoff sim bench/design/breakdown.toml breakdown --corner
tt`` and the 30-sample figure from ``signoff sim signoff/habix.toml offset
--corner tt --samples 30 --schematic`` at 27 C, both run on a scratch copy of
that netlist. Devices with a share under 0.3 mV at every tap are summed
under "others".

==========  ==========================  ======  ==============  ==============  ==============
Device      Model, W/L (um)             Sigma   Tap 1           Tap 4           Tap 7
                                        (mV)    gain   share    gain   share    gain   share
==========  ==========================  ======  ==============  ==============  ==============
xm12        pfet_01v8, 14/0.15          4.0     +1.008   4.07   +1.012   4.09   +0.121   0.49
xm11        pfet_01v8, 14/0.15          4.0     -1.008   4.07   -1.008   4.07   -0.121   0.49
xm2         nfet_01v8_lvt, 2.4/1        3.5     -0.004   0.01   -0.004   0.01   +0.891   3.14
xm1         nfet_01v8_lvt, 2.4/1        3.5     +0.004   0.01   +0.012   0.04   -0.867   3.05
xm7         pfet_01v8, 2.5/0.3          6.8     +0.000   0.00   +0.000   0.00   -0.203   1.37
xm6         pfet_01v8, 2.5/0.3          6.8     +0.000   0.00   +0.000   0.00   +0.199   1.35
xm16        nfet_01v8, 1/0.2            7.5     +0.137   1.03   +0.129   0.97   +0.000   0.00
xm17        nfet_01v8, 1/0.2            7.5     -0.137   1.03   -0.125   0.94   +0.000   0.00
xm29        nfet_01v8, 0.5/0.15         12.3    -0.055   0.67   -0.051   0.62   -0.027   0.34
xm31        nfet_01v8, 0.5/0.15         12.3    +0.055   0.67   +0.051   0.62   +0.023   0.29
xm24        nfet_01v8, 1.2/0.2          6.9     +0.066   0.46   +0.047   0.32   +0.062   0.43
xm25        nfet_01v8, 1.2/0.2          6.9     -0.066   0.46   -0.047   0.32   -0.062   0.43
others                                                   0.79            0.52            0.57
rss                                                      6.10            6.03            4.92
30 samples                                               8.28            7.93            5.67
==========  ==========================  ======  ==============  ==============  ==============

The nominal trip points are -0.79, +0.07 and +1.55 mV. The regular pMOS pair
now decides alone at tap 4 as well as at tap 1, which is why tap 4 rose above
7 mV. Past the pair, the rest at taps 1 and 4 is 2.0 and 1.8 mV rss. The 30-sample figures at taps 1 and 4 are 36 and 31 percent above
the rss, more than the lvt pair showed, so the kit's mismatch model gives the
short regular pMOS device more variation than its threshold coefficient alone.
On the drawn slice the same rows give 10.3, 6.3 and 6.0 mV at 27 C
(``signoff run signoff/habix.toml``), so the extraction moves tap 1 up and
tap 4 down, which has not yet been broken down.

1.4 Sized for the drawn slice
-----------------------------

Stage 2N, stage 2P, the FP1B inverters' pMOS, the latch pair and its pMOS
path tails were then widened for the drawn slice's wiring (Habix drawn slice
decision time record, drawing D5). The breakdown below is from ``make
offset-breakdown`` run on a scratch copy of the final netlist (schematic, tt,
27 C); the 30-sample figures are from ``signoff sim signoff/habix.toml offset
--corner tt --samples 30 --schematic`` on the same copy.

==========  ==========================  ======  ==============  ==============  ==============
Device      Model, W/L (um)             Sigma   Tap 1           Tap 4           Tap 7
                                        (mV)    gain   share    gain   share    gain   share
==========  ==========================  ======  ==============  ==============  ==============
xm11        pfet_01v8, 14/0.15          4.0     -1.008   4.07   -1.008   4.07   -0.020   0.08
xm12        pfet_01v8, 14/0.15          4.0     +1.004   4.06   +1.008   4.07   +0.020   0.08
xm1         nfet_01v8_lvt, 2.4/1        3.5     +0.004   0.01   +0.008   0.03   -0.980   3.45
xm2         nfet_01v8_lvt, 2.4/1        3.5     -0.004   0.01   -0.008   0.03   +0.988   3.48
xm6         pfet_01v8, 3.75/0.2         6.8     +0.000   0.00   +0.000   0.00   +0.164   1.11
xm7         pfet_01v8, 3.75/0.2         6.8     +0.000   0.00   +0.000   0.00   -0.164   1.11
xm16        nfet_01v8, 2/0.15           6.1     +0.156   0.96   +0.156   0.96   +0.000   0.00
xm17        nfet_01v8, 2/0.15           6.1     -0.160   0.98   -0.156   0.96   +0.000   0.00
rss                                                      6.00            5.96            5.21
30 samples                                               6.98            6.81            5.51
==========  ==========================  ======  ==============  ==============  ==============

The pMOS pair still decides alone at taps 1 and 4, and the rest of the
comparator adds 1.7 mV rss at tap 1 against 2.0 mV before. The 30-sample
figures at 27 C are 16 and 14 percent above the rss at taps 1 and 4, against
36 and 31 percent in Section 1.3, so the sizing removed most of what the
breakdown does not see. On the drawn slice the offset rows give 6.69 / 7.005 /
7.39 mV at tap 1, 5.27 / 5.50 / 5.90 mV at tap 4 and 6.24 / 5.52 / 3.38 mV at
tap 7 at -40 / 27 / 85 C (``signoff run signoff/habix.toml``).

5. Revision 3
=============

In revision 3 the comparator sits behind the static preamplifier, so its
inputs are the preamplifier outputs (AP and AN), held at a common mode that is
fixed at a corner but moves between corners. Its offset reaches the input
divided by the preamplifier's gain, so the comparator was shrunk and the
breakdown now covers the preamplifier's devices as well.

Sections 5.1 to 5.4 describe the first sizing of the revision 3 comparator,
behind the first sized preamplifier (cross-coupled load, gain 3.4 to 4.3,
output common mode 0.82 to 1.44 V). Both changed afterwards, for the
preamplifier's recovery from a full-scale step and for the kick, and Section
5.5 gives the breakdown of the final design.

5.1 Operating point
-------------------

The table below gives the preamplifier output common mode at each corner and
the drive of each comparator pair 0.1 ns after CK, at the tap 4 common mode.
The common mode is from ``signoff sim signoff/habix.toml noise --corner
CORNER``. The drive and the comparator's own delay from CK to OUTN come from a
scratch deck that holds the comparator alone at 1.144, 0.811 and 1.450 V
with 3.5 mV between its inputs (scratch run folders final_CORNER, not kept). The nMOS drive
is the gate-source voltage less the BSIM threshold. The pMOS figure is its
source-gate voltage with the tail fully on, against the magnitude of its BSIM
threshold.

=========  =====================  ===========  ====================  ===========
Corner     Common mode, taps      nMOS pair    pMOS pair, VDD - CM   CK to OUTN
           1 / 4 / 7 (V)          drive (V)    against Vth (V)       (ns)
=========  =====================  ===========  ====================  ===========
tt         1.142 / 1.127 / 1.121  0.42         0.66 against 0.49     0.35
ss_cold    0.821 / 0.799 / 0.793  0.12         0.81 against 0.81     0.65
ff_hot     1.442 / 1.428 / 1.421  0.75         0.53 against 0.26     0.25
=========  =====================  ===========  ====================  ===========

The comparator integrates and decides at the ss_cold common mode. The nMOS
pair has only 0.12 V of drive there, and the pfet_01v8_lvt pair sits at its
threshold, yet the nMOS path still integrates in 0.35 to 0.40 ns and the pMOS
path in 0.59 to 0.64 ns (noise bench, ss_cold). A regular pfet_01v8 pair,
with a threshold near 1.09 V at ss and -40 C, would be off there, which is why
the pair is now pfet_01v8_lvt.

5.2 Sizing
----------

The nMOS pair was sized for an own sigma near 10 mV, which the preamplifier's
gain divides to under 3 mV. The pMOS pair was then sized to return the nMOS
pair's channel charge at the tt common mode. Its drive there is about 0.17 V
against the nMOS pair's 0.42 V, so it needs about eight times the nMOS pair's
area. The table gives the charge drawn from one input in the first 1.5 ns
after CK at 1.14 V and tt, against that of habix_comparator_nmos, for each
pMOS width tried at L 0.5 um (scratch runs comp_pW, not kept).

====================  ======================
pMOS pair W/L (um)    Net charge (fC)
====================  ======================
none (nMOS only)      3.58
2/0.5                 2.51
4.2/0.5               1.67
6/0.5                 1.20
9/0.5                 0.47
10/0.5 (kept)         0.33
====================  ======================

At the other corners the cancellation is not tuned. With the pair at 10/0.5 um
the net charge is 0.50 of 2.06 fC at ss_cold and -0.26 of 5.09 fC at ff_hot,
each at that corner's common mode. The kick on AP and AN is therefore budgeted
as uncancelled across corners.

Every other device was shrunk to about half its revision 2 area or to minimum
width, with the lengths kept. The table lists the changes.

============  ==================================  ==================================
Device        Revision 2                          Revision 3
============  ==================================  ==================================
xm1, xm2      nfet_01v8_lvt, 2.4/1                nfet_01v8_lvt, 1.2/0.5
xm3           nfet_01v8, 2/0.15                   nfet_01v8, 1/0.15
xm4, xm5      pfet_01v8, 0.6/0.15                 pfet_01v8, 0.42/0.15
xm6, xm7      pfet_01v8, 3.75/0.2                 pfet_01v8, 1.5/0.2
xm11, xm12    pfet_01v8, 14/0.15                  pfet_01v8_lvt, 10/0.5
xm13          pfet_01v8, 4/0.15                   pfet_01v8, 2/0.15
xm16, xm17    nfet_01v8, 2/0.15                   nfet_01v8, 1/0.2
xm21, xm23    pfet_01v8, 2/0.15                   pfet_01v8, 1/0.15
xm24, xm25    nfet_01v8, 2.4/0.2                  nfet_01v8, 1.2/0.2
xm26, xm27    pfet_01v8, 0.84/0.15                pfet_01v8, 0.6/0.15
xm28, xm33    nfet_01v8, 1.2/0.2                  nfet_01v8, 0.6/0.2
xm34, xm35    nfet_01v8, 2/0.15                   nfet_01v8, 1/0.15
xm36, xm37    pfet_01v8, 0.84/0.15                pfet_01v8, 0.6/0.15
xm29 to xm32  nfet_01v8, 0.5/0.15                 nfet_01v8, 0.42/0.15
============  ==================================  ==================================

The injection paths were tuned again at ss_cold, on the comparator alone at
its ss_cold common mode with 3.5 mV between its inputs. At 0.42, 0.8 and
1.2 um the comparator decided in 0.645, 0.650 and 0.655 ns and took 238, 250
and 264 fJ, so the paths stay at minimum width.

One slice now loads CK with 6.4 fF and CKB with 8.0 fF, taken as the charge
that the clock delivers on its edge divided by VDD (tt). The decision and
offset benches model the slices that they leave out with that load, and the
clock driver's chains were scaled to 0.85 for it. Into an estimate of the
macro's load (86 fF on CK and 84 fF on CKB) the driver holds CK and CKB
within 8 ps of each other at tt, ss_cold and ff_hot, with 20 to 80 percent
edges of 43 to 71 ps, and takes 195 uW at tt against 208 uW before.

5.3 Offset breakdown
--------------------

The breakdown now moves the gate of every device of habix_preamp (instance
xpre) as well as of habix_comparator (xcomp). The table below is from
``signoff sim bench/design/breakdown.toml breakdown --corner tt``
(scratch run bd2, not kept, schematic, tt, 27 C), with the 30-sample figures at 27 C
from the offset run of Section 5.4. Devices with a share under 0.3 mV at every
tap are summed under "others", and the gain and share columns are in V/V and
mV.

============  ===============================  ======  ==============  ==============  ==============
Device        Model, W/L (um)                  Sigma   Tap 1           Tap 4           Tap 7
                                               (mV)    gain   share    gain   share    gain   share
============  ===============================  ======  ==============  ==============  ==============
xpre.xm4      pfet_01v8_lvt, 2.4/0.8              7.9  -0.332   2.61   -0.324   2.55   -0.316   2.49
xpre.xm5      pfet_01v8_lvt, 2.4/0.8              7.9  +0.332   2.61   +0.324   2.55   +0.320   2.52
xpre.xm2      nfet_01v8_lvt, 8/1                  1.9  +1.000   1.93   +1.000   1.93   +1.000   1.93
xpre.xm1      nfet_01v8_lvt, 8/1                  1.9  -1.000   1.93   -1.000   1.93   -1.000   1.93
xcomp.xm1     nfet_01v8_lvt, 1.2/0.5              7.0  -0.273   1.93   -0.270   1.90   -0.266   1.87
xcomp.xm2     nfet_01v8_lvt, 1.2/0.5              7.0  +0.273   1.93   +0.270   1.90   +0.266   1.87
xpre.xm6      pfet_01v8_lvt, 0.6/0.8             15.7  -0.082   1.29   -0.082   1.29   -0.078   1.23
xpre.xm7      pfet_01v8_lvt, 0.6/0.8             15.7  +0.082   1.29   +0.078   1.23   +0.078   1.23
xcomp.xm7     pfet_01v8, 1.5/0.2                 10.7  -0.078   0.84   -0.074   0.79   -0.070   0.75
xcomp.xm6     pfet_01v8, 1.5/0.2                 10.7  +0.074   0.79   +0.070   0.75   +0.070   0.75
xcomp.xm28    nfet_01v8, 0.6/0.2                  9.7  -0.039   0.38   -0.035   0.34   -0.035   0.34
xcomp.xm25    nfet_01v8, 1.2/0.2                  6.9  -0.055   0.37   -0.055   0.37   -0.051   0.35
xcomp.xm24    nfet_01v8, 1.2/0.2                  6.9  +0.055   0.37   +0.051   0.35   +0.051   0.35
xcomp.xm33    nfet_01v8, 0.6/0.2                  9.7  +0.035   0.34   +0.035   0.34   +0.035   0.34
others                                                          0.13            0.16            0.15
rss                                                             5.80            5.70            5.62
30 samples                                                      8.03            5.81            5.24
============  ===============================  ======  ==============  ==============  ==============

The nominal trip points are +0.24, +0.21 and +0.19 mV. At tt the nMOS path
decides at every tap, with a gain of 0.27 from the comparator's nMOS pair to
the input, which is the inverse of the preamplifier's gain. The comparator's
pMOS pair has a gain under 0.01, so its area buys kick cancellation, not
offset. The input devices were run at -5 mV too, and their gains agree with
the +5 mV runs within 0.004.

The preamplifier holds 4.94 mV of the 5.80 mV rss at tap 1, most of it in its
diode loads (xm4 and xm5, 3.69 mV together). The comparator adds 3.05 mV,
2.73 mV of it in its nMOS pair, against the 2.5 mV line of the offset budget.
At taps 4 and 7 the 30-sample figures lie within 8 percent of the rss. At
tap 1 the figure is 38 percent above it. A scratch run that swapped the input
levels of slices 1 and 4 moved the excess with slice 1's mismatch draws (Habix
tap 1 offset record, Section 3), so it is not a property of the tap 1
operating point.

5.4 Results
-----------

The table gives every row of the comparator's block at the three corners, on
the schematic, with the preamplifier as it stood during the runs. Each figure
comes from ``signoff sim signoff/habix.toml BENCH --corner CORNER``, and the
offset rows from ``signoff sim signoff/habix.toml offset --corner tt --samples
30 --at temp=-40,27,85 -j 2`` (scratch run off3, not kept).

==============================  =========  ======================================  ==============
Row                             Limit      tt / ss_cold / ff_hot                   Run
==============================  =========  ======================================  ==============
decision_time                   2.0 ns     0.553 / 0.991 / 0.410 ns                dec_final
noise                           1 mV       0.478 / 0.418 / 0.541 mV                noise_final
kickback                        5 mV       2.08 / 1.58 / 3.05 mV                   kick_final
offset_tap1, -40 / 27 / 85 C    7 mV       8.11 / 8.03 / 8.29 mV, missed           off3
offset_tap4, -40 / 27 / 85 C    7 mV       5.78 / 5.81 / 6.10 mV                   off3
offset_tap7, -40 / 27 / 85 C    7 mV       4.84 / 5.24 / 5.85 mV                   off3
==============================  =========  ======================================  ==============

The noise bench splits each tap's figure into the preamplifier's part over
1/(4 tau) and the comparator's part divided by the gain. The table gives
tap 1, which is the worst tap at ss_cold and ff_hot and 0.004 mV below tap 4
at tt.

=========  ======  =========  ===================  ==================
Corner     Gain    tau (ns)   Preamplifier (mV)    Comparator (mV)
=========  ======  =========  ===================  ==================
tt         3.83    0.92       0.391                0.267
ss_cold    3.37    0.98       0.364                0.205
ff_hot     4.17    0.87       0.435                0.321
=========  ======  =========  ===================  ==================

The comparator alone takes 329 fJ a decision at tt (238 fJ at ss_cold and
448 fJ at ff_hot), measured on its own supply over one cycle at the tt common
mode with 3.5 mV between its inputs. That is 183 fC a decision, or 37 uA at
200 MHz, and 461 uW for seven comparators against the 210 uW line of the power
budget. About 70 fJ of it is the pMOS pair that the kick cancellation at tt
asks for (258 fJ with the pair at 2/0.5 um). The whole circuit drew 0.952 mW at
tt in the power bench's waveform (scratch run power_final, not kept), but the bench
gives no figure, because THERM0 did not toggle between 21 and 61 ns.

5.5 Final design
----------------

The final preamplifier has plain pfet_01v8_lvt diode loads of 2/1.5 um and no
cross-coupled pair, and the final comparator has a 3/0.5 um lvt pMOS pair and
no TP clamp (Habix design notes and failures, Sections 5.3 and 5.9). The
breakdown was run again on that netlist (``make offset-breakdown``, commit
61f3723, schematic, tt, 27 C), and the table gives each tap's largest shares
in mV with the root sum of squares of every device beside the 30-sample sigma
of the same run.

=================================  ========  ========  ========
Device                             Tap 1     Tap 4     Tap 7
=================================  ========  ========  ========
Preamplifier pair xm1, xm2         1.93      1.93      1.93
  (each)
Preamplifier diodes xm4, xm5       1.72      1.67      1.65
  (each)
Comparator nMOS pair xm1, xm2      1.68      1.54      1.49
  (each)
Comparator pMOS pair xm11, xm12    0.42      0.52      0.56
  (each)
Stage 2N xm6, xm7 (each)           0.38      0.33      0.33
rss of every device                4.45      4.31      4.26
30 samples                         5.93      4.39      4.02
=================================  ========  ========  ========

The preamplifier's pair and its diodes hold about 38 and 30 percent of the
variance at every tap, and the comparator's nMOS pair, divided by the gain,
about 25 to 28 percent. At tap 1 the pair takes 2.73 mV, the diodes 2.43 mV
and the comparator's nMOS pair 2.37 mV, against the plan's lines of 4, 1.5 and
2.5 mV, so the loads hold more than their line and the pair less, and the
total of 4.45 mV stays under the plan's 4.9 mV. The comparator's
nMOS path decides at tt at every tap, so its pMOS pair adds little. The
30-sample figure at tap 1 is 33 percent above its rss and those at taps 4 and
7 within 6 percent. Each slice of the offset bench draws its own mismatch, and
Section 5.3 showed that slice 1's draws, not the tap 1 operating point, carry
the excess. The offset rows in CI's run are 5.83 / 5.93 / 6.09 mV at tap 1,
4.03 / 4.39 / 4.63 mV at tap 4 and 3.62 / 4.02 / 4.25 mV at tap 7, at -40, 27
and 85 C.

