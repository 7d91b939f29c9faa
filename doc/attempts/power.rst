=====================
Habix power record
=====================

The power row asks for at most 1 mW into VDD, REFP and REFN at tt, 1.8 V,
27 C and 200 MS/s, with every THERM and CODE bit toggling. The row is judged at
tt alone. Figures come from the power bench (``signoff sim signoff/habix.toml
power --corner tt``), split by block with ``make power-split`` where given.

1. Changes
==========

The table gives each change that moved the power, in order, with what it cost
other rows.

====  ==========================================  ===========  ==========================================
No.   Change                                      Power        Cost to other rows
====  ==========================================  ===========  ==========================================
P1    Clock-driven compensation devices removed   1.15 to      kick at 0.55 V and tt 10.70 to 10.78 mV
      (schematic)                                 0.975 mW
P2    Clock driver resized for the lighter load,  0.950 mW     decision time at ss_cold 1.67 to 1.87 ns,
      stage 2 resets lengthened against the                    with the stage 2 and latch sizing that came
      reset crowbar (schematic)                                with it; clock 225 uW, slices 613 uW,
                                                               encoder 81 uW, ladder 31 uW
P3    pMOS pair as pfet_01v8 14/0.15 um and the   1.058 mW     mends the ff_hot ramp (Habix design notes
      wider latch precharge (schematic)                        and failures, Section 3.1) and the drawn
                                                               slice's memory (Section 3.6)
P4    Drawn slice extracted, drawing D3           2.28 mW      none; the same wiring is the decision time
                                                               miss at ss_cold
====  ==========================================  ===========  ==========================================

2. Analysis
===========

P1 and P2 brought the schematic under 1 mW, and P3 spent that margin to mend
two failures that matter more. On the extraction the wiring of the drawn
slice, about 263 fF a slice with most of it on nodes that swing rail to rail
every cycle, adds about 1.2 mW across seven slices. Only P1 and P2 were aimed
at power, so the row has fewer than three recorded attempts. The next attempt
is the same as the decision time's: a drawing with the latch and stage 2P
wired locally, which should cut most of that wiring. The row stays in
signoff/pending.
