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
(``make crossings VIEW=--schematic``, and ``make crossings-ramp VIEW=--schematic``
for the ramp), with these configurations and options:

- ff_1v62_hot: ``signoff/habix.toml`` with ``--corner ff_hot --at vdd=1.62``
- ss_1v62_hot: ``signoff/habix.toml`` with ``--corner ss_cold --at temp=85``
- ss_cold_rc_low: ``bench/design/crossings.toml`` with ``--corner ss_cold_rc_low``
- ff_hot_rc_high: ``bench/design/crossings.toml`` with ``--corner ff_hot_rc_high``

The crossing configuration holds the two passive crossings as corners of its
own and no rows, and it is kept out of signoff/ so that CI never runs it. The
three sign-off corners are given beside the crossings for comparison, from
``signoff sim signoff/habix.toml BENCH --corner CORNER`` on the same netlist.

Every run was repeated after the sizing for the drawn slice (Habix drawn
slice decision time record, drawing D5), and the table gives those runs.

Table 1.1. Figures at the corner crossings, schematic of the final netlist

==============  ===============  ========  ========  ========  ==========  ======
Corner          Process, VDD,    Decision  Kick,     Kick,     Transition  Code
                temp, passives   time      one       whole     error       errors
                                 (ns)      slice     circuit   (LSB)
                                           (mV)      (mV)
==============  ===============  ========  ========  ========  ==========  ======
ff_1v62_hot     ff, 1.62 V,      0.652     6.60      39.8      0.375       0
                85 C, low
ss_1v62_hot     ss, 1.62 V,      0.992     6.86      42.6      0.375       0
                85 C, high
ss_cold_rc_low  ss, 1.62 V,      1.195     7.32      45.1      0.375       0
                -40 C, low
ff_hot_rc_high  ff, 1.98 V,      0.458     8.24      49.3      0.125       0
                85 C, high
tt              tt, 1.8 V,       0.641     6.17      37.3      0.375       0
                27 C, typical
ss_cold         ss, 1.62 V,      1.195     7.32      45.1      0.4375      0
                -40 C, high
ff_hot          ff, 1.98 V,      0.458     8.24      49.3      0.125       0
                85 C, low
==============  ===============  ========  ========  ========  ==========  ======

The three sign-off corners come from ``signoff sim signoff/habix.toml BENCH
--corner CORNER --schematic`` on the same netlist.

The decision time meets the specification's 2.0 ns at every crossing, and the
slowest crossing, ss_cold_rc_low, equals ss_cold. Every block
works at every crossing, and the ramp gives no code error anywhere.

The kick of one slice misses the 0.7 mV a slice budget at every crossing, and
the kick on the input node of the whole circuit misses the specification's
5 mV at every crossing, by 40 to 50 mV. Both are worst at ff_hot_rc_high, where
they equal ff_hot, at 0.55 V.

The ramp misses the specification's 0.3 LSB transition error at three
crossings and at tt and ss_cold. At each of them the worst transition is
transition 7, at 1.011 V (1.015 V at ss_cold) against 0.9875 V, where the nMOS pairs' charge pulls
VIN down during the decision. The fast crossing at 1.98 V meets it with
0.125 LSB. These misses are the transitions row of signoff/pending, and no
crossing adds a failure that the sign-off corners do not show.

Swapping the passives against the transistors moves no figure by more than
2 ps, 0.01 mV or one 3.9 mV step of the ramp. The ladder holds the only
resistors and capacitors of the kit in these benches.

An earlier run of the same benches, on the netlist with the lvt pMOS pair,
stopped working at ff_hot_rc_high and at ff_hot (2 code errors, kick of
102 mV). That failure led to the regular-threshold pair (Habix design notes and
failures, Section 3.1).
