# Habix

Habix is a 3-bit flash quantizer macro on SKY130, the coarse stage of a flash-assisted SAR ADC. Seven comparator slices compare VIN with the taps of a res_high_po ladder on every rising edge of a 200 MHz clock. Each slice holds its decision in an SR latch, and a ones-counting encoder on sky130_fd_sc_hd registers the 3-bit code on the next rising edge. The comparator is the modified three-stage dynamic comparator of "Three-Stage Comparator and Its Modified Version, and the Edge-Race Comparator" (Section 3.0, Fig. 2), with complementary preamplifiers whose kickback cancels and pulsed injection paths in the latch.

The comparator slice is drawn and extracted, and the whole circuit converts without a code error at every corner on it. Several rows of the specification are still missed, chiefly kickback, power and the decision time of the drawn slice at ss_cold, and the behavioural model, the encoder flow and the drawings of the ladder, the clock driver and the top level are not built yet. signoff/pending lists every open item with its reason.

## 1. Block diagram

```
 REFP ─50Ω─┬──R──┬──R──┬─ ··· ─┬──R──┬── REFN ─50Ω─      habix_ladder: 8 x res_high_po_2p85,
           │   TAP7  TAP6      TAP1  │                    2.4 pF cap_mim_m3_1 from each tap to VSS
 VIN ─1kΩ─┬┴─────┼─────┼── ··· ─┼────┘
        1pF  [slice 7][slice 6] [slice 1]                habix_slice: habix_comparator + habix_srlatch
              │ THERM6 │ THERM5  │ THERM0
              └────────┴── ··· ──┴──► habix_encoder ──► CODE[2:0]   (ones count, 3 flip-flops)
 CLK ──► habix_clkgen ──► CK, CKB to the slices, CK to the encoder
```

## 2. Pins

The macro pins are listed below. Slice k compares VIN with TAPk and drives THERM[k-1].

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VIN | analog in | 0.55 V to 1.05 V, from 1 kΩ into the 1 pF DAC node |
| REFP, REFN | analog in | 1.05 V and 0.55 V, each through 50 Ω |
| CLK | in | 200 MHz, high is evaluation |
| RST_N | in | active-low asynchronous reset of the code register |
| THERM[6:0] | out | 1 when VIN is above the tap, held until the next decision |
| CODE[2:0] | out | ones count of THERM, registered on the next rising CLK edge |

## 3. Results

The table gives each row of the specification on the extracted slice beside the schematic. Extracted figures come from `make test` (`signoff run signoff/habix.toml`) on a clean clone of this commit, in which every bench that holds habix_slice simulates its drawn layout with extracted capacitance, and the clock driver, ladder and encoder stay schematics. Note that signoff 1.6c labels these runs "on the schematic" in its tables, while each run's cells.spice holds the extracted slice. Schematic figures come from `signoff sim signoff/habix.toml BENCH --corner CORNER --schematic` on the same netlist. Mismatch rows are 30 fixed-seed samples at the typical corner at each temperature. A 30-sample sigma has a spread of its own of about 13 percent, and a sample does not keep its mismatch from one drawing to the next, so offset_tap1's 7.005 and 7.39 mV do not differ from 7 mV by more than that spread (doc/attempts/offset_tap1.rst). signoff/pending lists every row that misses.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function: ramp code errors | 0 | extracted | 0 | 0 | 0 | met |
| | | schematic | 0 | 0 | 0 | met |
| transitions: worst transition error | 0.3 LSB | extracted | 0.1875 LSB | 0.1875 LSB | 0.125 LSB | met |
| | | schematic | 0.375 LSB | 0.4375 LSB | 0.125 LSB | missed |
| kickback: peak on VIN, seven slices | 5 mV | extracted | 41.7 mV | 33.4 mV | 62.4 mV | missed |
| | | schematic | 37.3 mV | 45.1 mV | 49.3 mV | missed |
| power at 200 MS/s (tt only) | 1 mW | extracted | 2.336 mW | | | missed |
| | | schematic | 1.197 mW | | | missed |
| decision_time at 1 mV, from CK at the slice | 2.0 ns | extracted | 1.472 ns | no decision | 0.997 ns | missed |
| | | schematic | 0.641 ns | 1.195 ns | 0.458 ns | met |
| noise, .noise estimate on the comparator schematic | 1 mV rms | both | 0.87 mV | 0.67 mV | 0.48 mV | met |
| offset_tap1 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 6.69 / 7.005 / 7.39 mV | | | missed |
| | | schematic | 7.04 / 6.98 / 7.18 mV | | | missed |
| offset_tap4 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 5.27 / 5.50 / 5.90 mV | | | met |
| | | schematic | 6.53 / 6.81 / 7.01 mV | | | missed |
| offset_tap7 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 6.24 / 5.52 / 3.38 mV | | | met |
| | | schematic | 5.64 / 5.51 / 4.93 mV | | | met |
| kickback_ratio, stretch (tt only) | at least 4 | extracted | 0.43 | | | missed |
| | | schematic | 0.61 | | | missed |
| model_agreement, sndr, encoder and flow rows | | | | | | not built |

The noise row measures the comparator's own schematic by design, so its figures are the same in both views. The drawn slice itself passes DRC, LVS and extraction in `signoff run signoff/habix_slice.toml`, and its planted finger fault fails LVS as it must. Its decision time row waits for drawings of the clock driver and the ladder. The same run judges the drawn slice with their schematics, and that item misses at ss_cold, as the macro's row does. The layout is shown below, drawn from the GDS by layout/plot_layout.py.

![habix_slice layout](doc/habix_slice_layout.png)

On a clean clone with an empty HOME, `.ci/run` (pytest and both configurations) took 553 s on 8 cores in the run made for this change.

The encoder's setup slack at ss_n40C_1v60 is +0.265 ns. This comes from OpenSTA on the synthesised netlist with THERM arriving 1.6 ns after the clock (`make sta`). It shows the timing is feasible and gates nothing.

## 4. Set-up and use

Two commands do the whole set-up from a clean clone. The first runs the main job, the whole circuit on a 128-step ramp at tt. The second runs the tests that CI runs: the pytest tests of the measurement code and `signoff run` on each configuration in signoff/.

```
make sim
make test
```

The project needs `signoff`, the project's sign-off tool, installed on PATH, with ngspice, Yosys (with read_slang) and OpenSTA, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Python packages (numpy, pytest) and any missing Debian tools, then calls `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

Other targets are `make sta` (OpenSTA on the synthesised encoder at ss_n40C_1v60) and `make kick-sweep` (one slice against VIN, `CORNER=tt` by default, `VIEW=--schematic` for the schematic of the drawn slice). `make crossings` runs the decision, one-slice kick and kickback benches once at each corner crossing, and `make crossings-ramp` adds the ramp. `make injection-compare` and `make injection-sweep` run the decision bench without the injection paths and with other path widths, on scratch copies under build/injection. None of these runs in CI, and their results are recorded in the sections Corner crossings and Injection paths of the documents in doc/.

## 5. Kickback of one slice against VIN

One habix_slice, with the clock driver, its input through 1 kΩ into 1 pF and its reference input 10 mV above the input through 500 Ω into 2.4 pF, gives the peak disturbance below on its own input node. Cycles 3 to 8 are judged against the level 20 ps before each CLK edge. The runs are `make kick-sweep CORNER=CORNER VIEW=--schematic`, on the schematic of the final netlist.

| VIN (V) | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | 5.09 | 4.20 | 3.21 | 2.79 | 3.22 | 3.65 | 4.07 | 4.48 | 4.89 | 5.35 | 6.17 |
| ss_cold (mV) | 1.87 | 1.66 | 2.09 | 2.56 | 2.99 | 3.42 | 3.94 | 4.84 | 5.70 | 6.52 | 7.32 |
| ff_hot (mV) | 8.24 | 7.29 | 6.32 | 5.35 | 4.40 | 3.45 | 3.71 | 4.18 | 4.62 | 5.06 | 5.47 |

The kick follows the net channel charge of the two input pairs, which is linear in VIN and balances at one VIN only, near 0.70 V at tt, below 0.60 V at ss_cold and near 0.80 V at ff_hot. The budget is 0.7 mV a slice. doc/attempts/kickback.rst records the four designs that were measured against it.

## 6. Changes from the reference circuit

The comparator keeps the six parts of the reference circuit: the nMOS and pMOS preamplifiers, their second stages, the latch and the injection paths. The changes below were made for this process and this use, and each is marked in spice/habix_comparator.spice.

| Change | Reason |
|---|---|
| Tail nodes pulled off in reset, TN to VDD on CK low and TP to VSS on CKB high | A floating tail drifts through the reset half cycle by an amount that follows VIN, which leaves part of the input channel formed before the edge. |
| pMOS input pair of regular-threshold pfet_01v8 at L = 0.15 um, 14 um wide | About a third of the lvt pair's channel charge on VIN for a smaller offset. The lvt pair's charge at ff_hot (102 mV on VIN) broke the ramp there. |
| No kickback compensation devices | Devices on the clock edges lowered the kick by under 1 percent and cost about 115 uW of clock power. Full-area devices released by the tail nodes made it worse (doc/attempts/kickback.rst). |
| Injection paths gated across the sides (RP1 with FN1, RN1 with FP1) | A path gated by two nodes of one side opens for the same time on both sides and draws no differential charge. |
| Latch tails driven by the inverted FP1 and FN1 beside those driven by RP and RN | The pMOS path can start regeneration at the low taps, where the nMOS pair is weak. |
| Two inverters between each latch node and its output | The SR latch loads its inputs by the state it holds, which gave 1.1 mV of hysteresis at tap 7. |
| An lvt equaliser between the latch tails in reset | The floating tails sit near 0.95 V in reset, where a regular pMOS is off at ss_cold, and the drawn slice then kept 24 mV of the last decision. |
| nfet_01v8_lvt input pair at L = 1 um, regular pfet_01v8 in stage 2N at 3.75/0.2 um | Headroom at 1.62 V and -40 C for the input pair. Stage 2N trips later than an lvt stage would, which gives the nMOS preamplifier more gain against the latch offset. At 0.2 um rather than 0.3 um, with the same area, it trips soon enough that tap 1's offset fell from 10.3 to 8.0 mV at 27 C on the extracted slice, in a scratch run on a copy with that change alone. |
| Stage 2P, the latch pair and the pMOS path tails wider than the schematic alone needs | The drawn slice's wiring slows the decision at ss_cold; the wider devices win back 0.1 to 0.3 ns there in a scratch probe of the extracted slice, and 0.12 ns at tt in `signoff run signoff/habix.toml`, though ss_cold still misses (doc/attempts/decision_extracted.rst). |

## 7. Files

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block; habix_encoder.spice is generated |
| rtl/, syn/ | encoder SystemVerilog, its Yosys script, netlist writer and STA script |
| bench/ | ngspice testbenches, one a row of the specification, and the ramp source writer; design runs outside CI in bench/design/ |
| habix/ | measurement code for the ramp, kickback and power benches, and the offset breakdown |
| tests/ | pytest tests of the measurement code, with their cases in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | klayout.db script that draws habix_slice, and the script that draws its picture |
| doc/ | design review table, design notes and failures, kickback attempts, offset breakdown, corner crossings, injection paths, layout picture |
