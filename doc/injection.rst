=====================
Habix injection paths
=====================

1. Injection paths
==================

The latch of each comparator has two pulsed injection paths, xm29 to xm32 of
habix_comparator. Each path is two nfet_01v8 devices in series from a latch
node to VSS. The path on LP is gated by RP1 and FN1 and the path on LN by RN1
and FP1, so a path conducts from the rise of its own side's stage 1P output
until the fall of the other side's stage 2P output. The side that leads keeps
its path open longer by twice the skew between the sides, and that path pulls
its latch node down. The four devices are kept at one width, and the width is
tuned at ss_cold, where the decision is slowest.

Every figure in this section is from the schematic of the netlist of its
time, with the lvt pMOS input pair and before the later sizing of stage 2,
the latch and the drawn slice. The tables were not run again on the final
netlist. Decision times come from
the decision bench, which times the slice output from CK at 1 mV past each
trip point, after one decision 2 mV on the other side. Trip points are given
against the ideal tap voltage, without mismatch. Runs with other path widths or
without the paths were made on scratch copies of the project under
build/injection, in which bench/design/variant.py edited only xm29 to xm32 of
the comparator netlist. The copies are not kept in the project.

1.1 Decision time with and without the paths
--------------------------------------------

Table 1.1 compares the comparator with its 0.5 um paths against a copy with the
four path devices removed. It was made by
``python3 bench/design/injection.py compare`` (``make injection-compare``), which runs
``signoff sim signoff/habix.toml decision --corner tt`` and ``--corner ss_cold``
in the project and in the copy.

Table 1.1. Decision time (ns) and trip point (mV) with and without the paths

================  ==========  ==========  ==========  ==========
Figure            tt,         tt,         ss_cold,    ss_cold,
                  with        without     with        without
================  ==========  ==========  ==========  ==========
tap 1, rising     0.828       0.774       1.663       1.508
tap 1, falling    0.774       0.719       1.565       1.410
tap 4, rising     0.630       0.625       0.894       0.883
tap 4, falling    0.577       0.572       0.799       0.787
tap 7, rising     0.562       0.554       0.891       0.872
tap 7, falling    0.508       0.501       0.797       0.778
trip 1, rising    -1.77       -2.22       1.75        1.55
trip 1, falling   -1.77       -2.22       1.71        1.55
trip 4, either    -0.75       -0.77       1.22        1.22
trip 7, rising    -0.60       -0.60       1.01        1.01
trip 7, falling   -0.60       -0.60       1.03        1.03
================  ==========  ==========  ==========  ==========

The paths slow every decision at 1 mV. At tap 1 they add about 55 ps at tt and
155 ps at ss_cold, and at taps 4 and 7 they add 5 ps to 19 ps. They also move
the trip point at tap 1 by 0.45 mV at tt and by up to 0.2 mV at ss_cold.
Finding 4 of the design review (Habix design review results) led to the gating
across the sides, but at 1 mV the sides part only late in the decision, so both
paths are open for nearly the same window and pull LP and LN down together. A
scratch run on two copies, with a probe deck that is not kept in the project,
held slice 1 at ss_cold 1 mV past its rising trip point and read the latch
nodes. With the paths, LP and LN had parted by 100 mV 1.185 ns after CK, at a
common level of 1.37 V. Without them they parted by 100 mV 1.040 ns after CK,
at 1.46 V. The paths pull both latch nodes about 90 mV further down and delay
their parting by 145 ps, so their common-mode pull costs more than their
differential pull gives.

1.2 Path width at ss_cold
-------------------------

Table 1.2 gives the decision time at ss_cold, the worse of the two
polarities at each tap, for seven path widths. It was made by
``python3 bench/design/injection.py sweep --widths 0.42 0.5 0.7 1 1.5 2 3``
(``make injection-sweep``), which runs ``signoff sim signoff/habix.toml decision --corner ss_cold`` in one
scratch copy for each width. The 0.5 um copy gives the project's figures of
Table 1.1 exactly.

Table 1.2. Decision time (ns) and trip point (mV) at ss_cold against path width

========  ======  ======  ======  ===========  ===========  ===========  ===========
W (um)    tap 1   tap 4   tap 7   trip 1,      trip 1,      trip 7,      trip 7,
                                  rising       falling      rising       falling
========  ======  ======  ======  ===========  ===========  ===========  ===========
0.42      1.637   0.892   0.888   1.71         1.67         1.01         1.03
0.5       1.663   0.894   0.891   1.75         1.71         1.01         1.03
0.7       1.726   0.898   0.898   1.85         1.77         1.01         1.03
1         1.804   0.904   0.908   1.98         1.81         1.01         1.03
1.5       1.915   0.915   0.926   2.28         1.77         1.01         1.03
2         1.969   0.925   0.946   2.61         1.46         0.99         1.03
3         1.883   0.946   0.981   2.12         2.00         0.99         1.03
========  ======  ======  ======  ===========  ===========  ===========  ===========

The worst decision time is at tap 1 for every width, and it is shortest at
0.42 um, the least width of nfet_01v8. It grows with width up to 2 um, and taps
4 and 7 grow with width throughout. At 1.5 um and 2 um the rising and falling
trip points at tap 1 part by 0.51 mV and 1.15 mV, which is memory of the
previous decision carried through the wider paths, and the 2 um paths come
within 31 ps of the 2.0 ns limit.

1.3 The narrowest paths at the sign-off corners
-----------------------------------------------

Table 1.3 gives the 0.42 um paths beside the 0.5 um paths at tt and ff_hot,
from the same sweep command, which runs
``signoff sim signoff/habix.toml decision --corner tt`` and ``--corner ff_hot``
in the 0.42 um copy and in the project.

Table 1.3. Decision time (ns) and trip point (mV) with 0.42 um and 0.5 um paths.
Where two trip points are given, they are the rising and the falling one.

================  ==========  ==========  ==========  ==========  ==========
Figure            ss_cold,    tt,         tt,         ff_hot,     ff_hot,
                  0.42 um     0.42 um     0.5 um      0.42 um     0.5 um
================  ==========  ==========  ==========  ==========  ==========
tap 1, rising     1.637       0.818       0.828       0.570       0.573
tap 1, falling    1.538       0.764       0.774       0.528       0.530
tap 4, rising     0.892       0.629       0.630       0.496       0.496
tap 4, falling    0.797       0.576       0.577       0.454       0.454
tap 7, rising     0.888       0.561       0.562       0.442       0.442
tap 7, falling    0.794       0.507       0.508       0.400       0.400
trip 1            1.71/1.67   -1.85       -1.77       -5.32       -5.24
trip 4            1.22        -0.75       -0.75       -2.94       -2.94
trip 7            1.01/1.03   -0.60       -0.60       -3.10       -3.10
================  ==========  ==========  ==========  ==========  ==========

The narrower paths are faster or equal at every tap and corner. The trip point
at tap 1 moves by 0.08 mV at tt and ff_hot and by 0.04 mV at ss_cold.

1.4 Offset and kick
-------------------

The 0.42 um paths were checked at tt against the 0.5 um paths for offset at
tap 1 and for the kick of one slice. Offset is the sigma of 30 fixed-seed
mismatch samples of the offset bench, from
``signoff sim signoff/habix.toml offset --corner tt --samples 30 -j 2``, with
``--out build/off_product`` in the project and ``--out build/off_0p42`` in the
0.42 um copy. Both runs draw the same samples, so the difference comes from the
path width alone. Table 1.4 gives the result.

Table 1.4. Offset sigma at tap 1 (mV), 30 samples at tt

==========  ==========  ==========
Temp        0.5 um      0.42 um
==========  ==========  ==========
-40 C       9.84        9.90
27 C        10.68       10.80
85 C        10.25       10.44
==========  ==========  ==========

The narrower paths raise the sigma at tap 1 by 0.06 mV to 0.19 mV, as their
own mismatch, which grows as their area falls, would lead one to expect. Taps 4
and 7 moved by less than 0.01 mV. Every tap 1 figure misses the specification's
7 mV.

Table 1.5 gives the peak kick of one slice on its own input node against VIN,
from ``signoff sim signoff/habix.toml kick_sweep --corner tt``, with
``--out build/ks_product`` in the project and ``--out build/ks_0p42`` in the
0.42 um copy.

Table 1.5. Kick of one slice (mV) at tt against VIN

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
W (um)   0.55   0.60   0.65   0.70   0.75   0.80   0.85   0.90   0.95   1.00   1.05
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
0.5      10.78  8.96   7.33   5.88   4.75   3.82   3.00   3.31   3.95   5.05   6.43
0.42     10.79  8.98   7.35   5.90   4.78   3.84   3.03   3.31   3.95   5.05   6.43
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The narrower paths raise the kick by up to 0.03 mV from 0.55 V to 0.85 V and
leave it within 0.003 mV above that.

1.5 Result
----------

The paths stay at 0.5 um. The 0.42 um paths decide 26 ps sooner at ss_cold and
tap 1, but they raise the offset at tap 1, a row that already misses, and the
kick a little. No width tried lets the paths shorten the decision at 1 mV. Without
them the slice decides in 1.508 ns at ss_cold and tap 1, against 1.663 ns with
them, and both meet the 2.0 ns limit. The paths are part of the specified
comparator, so they are kept, and their gating is left as an open design
question.
