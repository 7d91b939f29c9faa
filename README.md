# Habix

Habix is a 3-bit flash quantizer macro on SKY130, the coarse stage of a flash-assisted SAR ADC. Seven comparator slices compare VIN with the taps of a res_high_po ladder on every rising edge of a 200 MHz clock. Each slice holds its decision in an SR latch, and a ones-counting encoder on sky130_fd_sc_hd registers the 3-bit code on the next rising edge. The comparator is the modified three-stage dynamic comparator of "Three-Stage Comparator and Its Modified Version, and the Edge-Race Comparator" (Section 3.0, Fig. 2), with complementary preamplifiers whose kickback cancels and pulsed injection paths in the latch.

This is a first cut. The whole circuit works at the typical corner on transistors. Several rows of the specification are still missed, and the layout, the behavioural model and the encoder flow are not built yet. signoff/pending lists every open item with its reason.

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

The table gives the figures of the first cut. Every figure is from the schematic, because no layout is drawn yet. All of them were made by one `make test` run (`signoff run signoff/habix.toml`) on a clean clone of the circuit in this commit, and signoff/pending lists the rows that miss. Mismatch rows are 30 fixed-seed samples at the typical corner at each temperature.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function: ramp code errors | 0 | 0 | 0 | 0 | met |
| transitions: worst transition error | 0.3 LSB | 0.125 LSB | 0.0625 LSB | 0.3125 LSB | missed at ff_hot |
| kickback: peak on VIN, seven slices | 5 mV | 56.9 mV | 33.7 mV | 81.1 mV | missed |
| power at 200 MS/s (tt only) | 1 mW | 1.093 mW | | | missed |
| decision_time at 1 mV, from CK at the slice | 2.0 ns | 0.873 ns | 1.658 ns | 0.621 ns | met |
| noise, .noise estimate | 1 mV rms | 2.37 mV | 2.52 mV | 2.21 mV | missed |
| offset_tap1 sigma at -40 / 27 / 85 C (tt) | 7 mV | 10.9 / 12.0 / 11.2 mV | | | missed |
| offset_tap4 sigma at -40 / 27 / 85 C (tt) | 7 mV | 5.63 / 5.80 / 6.01 mV | | | met |
| offset_tap7 sigma at -40 / 27 / 85 C (tt) | 7 mV | 8.27 / 8.42 / 8.64 mV | | | missed |
| kickback_ratio, stretch (tt only) | at least 4 | 0.35 | | | missed |
| model_agreement, sndr, encoder and flow rows | | | | | not built |

The whole sign-off took 23 minutes on 8 cores. The encoder's setup slack at ss_n40C_1v60 is +0.265 ns. This comes from OpenSTA on the synthesised netlist with THERM arriving 1.6 ns after the clock (`make sta`). It shows the timing is feasible and gates nothing.

## 4. Set-up and use

Two commands do the whole set-up from a clean clone. The first runs the main job, the whole circuit on a 128-step ramp at tt. The second runs the tests that CI runs: the pytest tests of the measurement code and `signoff run` on each configuration in signoff/.

```
make sim
make test
```

The project needs `signoff`, the project's sign-off tool, installed on PATH, with ngspice, Yosys (with read_slang) and OpenSTA, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Python packages (numpy, pytest) and any missing Debian tools, then calls `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

Other targets are `make sta` (OpenSTA on the synthesised encoder at ss_n40C_1v60) and `make kick-sweep` (one slice against VIN, `CORNER=tt` by default). `make crossings` runs the decision, one-slice kick and kickback benches once at each corner crossing, and `make crossings-ramp` adds the ramp. `make injection-compare` and `make injection-sweep` run the decision bench without the injection paths and with other path widths, on scratch copies under build/injection. None of these runs in CI, and their results are recorded in the sections Corner crossings and Injection paths of the documents in doc/.

## 5. Kickback of one slice against VIN

One habix_slice, with the clock driver, its input through 1 kΩ into 1 pF and its reference input 10 mV above the input through 500 Ω into 2.4 pF, gives the peak disturbance below on its own input node. Cycles 3 to 8 are judged against the level 20 ps before each CLK edge. The run is `make kick-sweep` at tt on the schematic.

| VIN (V) | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| peak (mV) | 9.66 | 8.54 | 7.37 | 6.18 | 5.58 | 5.15 | 4.67 | 4.15 | 3.55 | 3.00 | 3.97 |

The kick is largest at the low end, where the pMOS pair and its compensation devices hold the most channel charge. It has not been run at ss_cold or ff_hot yet.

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
| nfet_01v8_lvt input pair at L = 1 um, regular pfet_01v8 in stage 2N at L = 0.3 um | Headroom at 1.62 V and -40 C for the input pair. Stage 2N trips later than an lvt stage would, which gives the nMOS preamplifier more gain against the latch offset. |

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
