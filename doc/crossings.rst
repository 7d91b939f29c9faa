======================
Habix corner crossings
======================

1. Corner crossings
===================

The sign-off corners pair slow transistors with the low supply, cold and high
passives (ss_cold), and fast transistors with the high supply, heat and low
passives (ff_hot). The specification's ranges also allow the four crossings
of Table 1.1, at which each block's shortest bench was run once, outside CI.
The decision bench exercises the slice with its clock driver and ladder, the
one-slice kick sweep the slice against VIN from 0.55 V to 1.05 V, and the
kickback bench the whole circuit. The ramp, the longest bench, was run last.
Every figure is from the schematic.

Each run is one ``signoff sim CONFIG BENCH OPTIONS --out build/crossings/BENCH_CORNER``
(``make crossings``, and ``make crossings-ramp`` for the ramp), with these
configurations and options:

- ff_1v62_hot: ``signoff/habix.toml`` with ``--corner ff_hot --at vdd=1.62``
- ss_1v62_hot: ``signoff/habix.toml`` with ``--corner ss_cold --at temp=85``
- ss_cold_rc_low: ``bench/design/crossings.toml`` with ``--corner ss_cold_rc_low``
- ff_hot_rc_high: ``bench/design/crossings.toml`` with ``--corner ff_hot_rc_high``

The crossing configuration holds the two passive crossings as corners of its
own and no rows, and it is kept out of signoff/ so that CI never runs it. The
three sign-off corners are given beside the crossings for comparison, from
``signoff sim signoff/habix.toml BENCH --corner CORNER`` on the same netlist.

Table 1.1. Figures at the corner crossings, schematic

==============  ===============  ========  ========  ========  ==========  ======
Corner          Process, VDD,    Decision  Kick,     Kick,     Transition  Code
                temp, passives   time      one       whole     error       errors
                                 (ns)      slice     circuit   (LSB)
                                           (mV)      (mV)
==============  ===============  ========  ========  ========  ==========  ======
ff_1v62_hot     ff, 1.62 V,      0.801     9.64      56.7      0.5000      0
                85 C, low
ss_1v62_hot     ss, 1.62 V,      1.266     8.06      48.4      0.4375      0
                85 C, high
ss_cold_rc_low  ss, 1.62 V,      1.668     8.92      54.5      0.5625      0
                -40 C, low
ff_hot_rc_high  ff, 1.98 V,      0.572     17.61     102.0     1.0625      2
                85 C, high
tt              tt, 1.8 V,       0.828     10.78     63.5      0.6250      0
                27 C, typical
ss_cold         ss, 1.62 V,      1.663     8.92      54.5      0.5625      0
                -40 C, high
ff_hot          ff, 1.98 V,      0.573     17.61     102.0     1.0625      2
                85 C, low
==============  ===============  ========  ========  ========  ==========  ======

The decision time meets the specification's 2.0 ns at every crossing. Its worst
is at tap 1 on the rising polarity throughout, and at ss_cold_rc_low it is
5 ps slower than at ss_cold. Like ss_cold, that crossing exceeds the slice's
1.5 ns timing target.

The kick of one slice misses the 0.7 mV a slice budget at every crossing, as it
does at every sign-off corner. It is worst at 0.55 V at the fast corners and at
1.05 V at the slow ones.

The kick on the input node of the whole circuit misses the specification's
5 mV at every crossing, by about 10 to 20 times. The worst is 102.0 mV at
ff_hot_rc_high and 0.55 V, the same as at ff_hot. Lowering the supply of the
fast corner to 1.62 V halves it (56.7 mV at 0.55 V), and heating the slow
corner moves its worst from 54.5 mV to 48.4 mV, both at 1.05 V.

The ramp misses the specification's 0.3 LSB transition error at every crossing
and at every sign-off corner. The worst transition lies at the end of the range
where the kick of the whole circuit is largest. At ff_1v62_hot it is transition
1, at 0.581 V against 0.6125 V, and at ss_1v62_hot and ss_cold_rc_low it is
transition 7, at 1.015 V and 1.023 V against 0.9875 V.

At ff_hot_rc_high the whole circuit stops working. Transitions 2 to 7 sit
16 mV to 66 mV low, transition 1 lies below the start of the ramp at 0.55 V, so
code 0 never appears, and the sample at 0.611 V reads code 2. That makes 2 code
errors against none allowed. The sign-off corner ff_hot gives
the same 2 code errors and 1.06 LSB, so the failure belongs to the fast
transistors at 1.98 V rather than to the crossing. It is not mended here.

Swapping the passives against the transistors moves no figure by more than
5 ps, 0.01 mV or one 3.9 mV step of the ramp. The ladder holds the only
resistors and capacitors of the kit in these benches.

