# Habix

Habix is a 3-bit flash quantizer macro on SKY130, the coarse stage of a flash-assisted SAR ADC. Seven comparator slices compare VIN with the taps of a res_high_po ladder on every rising edge of a 200 MHz clock. Each slice holds its decision in an SR latch, and a ones-counting encoder on sky130_fd_sc_hd registers the 3-bit code on the next rising edge. The comparator is the modified three-stage dynamic comparator of "Three-Stage Comparator and Its Modified Version, and the Edge-Race Comparator" (Section 3.0, Fig. 2), with complementary preamplifiers whose kickback cancels and pulsed injection paths in the latch.

The comparator slice is drawn and extracted, and the whole circuit converts without a code error at every corner on it. The behavioural model, the encoder's own sign-off through Icarus and the stock OpenROAD flow, and the datasheet complete the specification. Several rows are still missed, chiefly kickback, power and the decision time of the drawn slice at ss_cold, each after three or more recorded attempts. doc/datasheet.rst is the datasheet, with pins, operating conditions, every row's figures, the typical curves and the open items, and signoff/pending lists every open item with its reason.

## 1. Block diagram

```
 REFP ─50Ω─┬──R──┬──R──┬─ ··· ─┬──R──┬── REFN ─50Ω─      habix_ladder: 8 x res_high_po_2p85,
           │   TAP7  TAP6      TAP1  │                    2.4 pF cap_mim_m3_1 from each tap to VSS
 VIN ─1kΩ─┬┴─────┼─────┼── ··· ─┼────┘
        1pF  [slice 7][slice 6] [slice 1]                habix_slice: habix_preamp + habix_comparator
              │ THERM6 │ THERM5  │ THERM0                             + habix_srlatch
              └────────┴── ··· ──┴──► habix_encoder ──► CODE[2:0]   (ones count, 3 flip-flops)
 CLK ──► habix_clkgen ──► CK, CKB to the slices, CK to the encoder
 habix_bias ──► BIAS to the seven preamplifier tails
```

## 2. Results

The table gives each row of the specification. Extracted figures come from `make test` (`signoff run signoff/habix.toml`) on a clean clone of this commit, in which every bench that holds habix_slice simulates its drawn layout with extracted capacitance, and the clock driver, ladder and encoder stay schematics. Note that signoff 1.6c labels these runs "on the schematic" in its tables, while each run's cells.spice holds the extracted slice. Schematic figures come from scratch runs of `signoff sim signoff/habix.toml BENCH --corner CORNER --schematic` on the same circuit, whose devices and connections are unchanged since commit 7e1b4b9, and model figures from the model benches of the same `make test`. Mismatch rows are 30 fixed-seed samples at tt at each temperature. Section 4 of the datasheet gives the sources and runs in full.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function: ramp code errors | 0 | extracted | 0 | 0 | 0 | met |
| transitions: worst transition error | 0.3 LSB | extracted | 0.1875 LSB | 0.1875 LSB | 0.125 LSB | met |
| kickback: peak on VIN, seven slices | 5 mV | extracted | 41.7 mV | 33.4 mV | 62.4 mV | missed |
| power at 200 MS/s (tt only) | 1 mW | extracted | 2.336 mW | | | missed |
| decision_time at 1 mV, from CK at the slice | 2.0 ns | extracted | 1.472 ns | no decision | 0.997 ns | missed |
| noise, .noise estimate on the comparator schematic | 1 mV rms | schematic | 0.87 mV | 0.67 mV | 0.47 mV | met |
| offset_tap1 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 6.69 / 7.005 / 7.39 mV | | | missed |
| offset_tap4 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 5.27 / 5.50 / 5.90 mV | | | met |
| offset_tap7 sigma at -40 / 27 / 85 C (tt) | 7 mV | extracted | 6.24 / 5.52 / 3.38 mV | | | met |
| kickback_ratio, stretch (tt only) | at least 4 | extracted | 0.43 | | | missed |
| model_agreement: model against transistor levels | 0.1 LSB | model | 0.0625 LSB | | | met |
| model_levels (project row): model from slice runs alone against ideal levels | 0.3 LSB | model | 0.125 LSB | | | met |
| sndr, stretch: sine SNDR over 10 mismatch samples | at least 18 dB | model | 18.97 to 19.77 dB | | | met |
| encoder_bench, encoder_reset: failing vectors, unknown bits | 0, 0 | RTL | 0, 0 | | | met |
| flow_violations | 0 | flow | 0 | | | met |
| setup and hold slack at ss_n40C_1v60, 5% derate | 0 ns | flow | 0.6376, 0.4124 ns | | | met |
| setup and hold slack at ff_n40C_1v95, 5% derate | 0 ns | flow | 2.6157, 0.2065 ns | | | met |

The drawn slice passes DRC, LVS and extraction in `signoff run signoff/habix_slice.toml`, and its planted finger fault fails LVS as it must. The planted faults of the macro fail their rows in `signoff run signoff/habix.toml`: the pMOS preamplifier's tail on the wrong phase fails noise, one nMOS input device drawn at twice its width fails model_levels, and THERM[6] left out of the ones count fails encoder_bench.

![habix_slice layout](doc/habix_slice_layout.png)

On a clean clone with an empty HOME, `.ci/run` (pytest and both configurations) took 1458 s and 1358 s on 8 cores in two runs made for this change. In the second, two model_sndr samples reached their time-out, which is now longer (doc/failures.rst, 4.5).

## 3. Set-up and use

Two commands do the whole set-up from a clean clone. The first runs the main job, the whole circuit on a 128-step ramp at tt. The second runs the tests that CI runs: the pytest tests of the measurement code and `signoff run` on each configuration in signoff/.

```
make sim
make test
```

The project needs `signoff`, the project's sign-off tool, installed on PATH, with ngspice, Yosys (with read_slang), OpenSTA, OpenROAD with its stock flow under FLOW_HOME, and Icarus Verilog, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and any missing Debian tools, then calls `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

`make curves` runs the design sweeps behind the datasheet's curves and draws them into doc/. Other targets are `make sta` (OpenSTA on the synthesised encoder at ss_n40C_1v60) and `make kick-sweep` (one slice against VIN, `CORNER=tt` by default, `VIEW=--schematic` for the schematic of the drawn slice). `make crossings` runs the decision, one-slice kick and kickback benches once at each corner crossing, and `make crossings-ramp` adds the ramp. `make injection-compare` and `make injection-sweep` run the decision bench without the injection paths and with other path widths, on scratch copies under build/injection. None of these runs in CI, and their results are recorded in the sections Corner crossings and Injection paths of the documents in doc/.

## 4. Files

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block; habix_encoder.spice is generated |
| rtl/, syn/ | encoder SystemVerilog, its Yosys script, netlist writer and STA script |
| flow/ | settings, constraints and script of the encoder's run through the stock OpenROAD flow |
| bench/ | ngspice testbenches, one a row of the specification, and the ramp source writer; the model's decks in bench/model/, the encoder's Icarus benches in bench/encoder/, design runs outside CI in bench/design/ |
| habix/ | the behavioural model and its benches, measurement code for the ramp, kickback, power and flow benches, and the offset breakdown |
| tests/ | pytest tests of the measurement code, with their cases in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | klayout.db script that draws habix_slice, and the script that draws its picture |
| doc/ | datasheet and its curves (doc/plots/), design review table, design notes and failures, design attempts, offset breakdown, corner crossings, injection paths, layout picture |
