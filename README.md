# Habix

Habix is a 3-bit flash quantizer macro on SKY130, the coarse stage of a flash-assisted SAR ADC. Seven comparator slices compare VIN with the taps of a res_high_po ladder on every rising edge of a 200 MHz clock. Each slice holds its decision in an SR latch, and a ones-counting encoder on sky130_fd_sc_hd registers the 3-bit code on the next rising edge. The comparator is the modified three-stage dynamic comparator of "Three-Stage Comparator and Its Modified Version, and the Edge-Race Comparator" (Section 3.0, Fig. 2), with complementary preamplifiers whose kickback cancels and pulsed injection paths in the latch.

Revision 3 puts a static preamplifier in front of each comparator and sets their tails from one bias block, so nothing on VIN switches and the comparator shrinks behind the preamplifier's gain. The slice is drawn by a short klayout.db script (layout/habix_slice.py, 17.01 x 39.18 um), and every row that holds it is judged on its extraction. The whole circuit converts without a code error at every corner with the drawn slice, and kickback, noise, offset, transitions and the model rows are met. Power (1.21 mW at tt against 1 mW) and the decision time at ss_cold (one of six decisions void) are missed on the extraction, because the drawing carries about twice its wiring budget; both stand in signoff/pending with six recorded drawings. The behavioural model, the encoder's own sign-off through Icarus and the stock OpenROAD flow, and the datasheet complete the specification. doc/datasheet.rst is the datasheet, with pins, operating conditions, every row's figures, the typical curves and the open items.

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

The table gives each row of the specification and the project's own rows, the schematic beside the drawn slice. Schematic figures come from CI's run of `signoff run signoff/habix.toml` (`make test` in `.ci/run`) on a clean clone of commit e35f4f2, with every analog block as transistors and estimated wire loads between the blocks. Extracted figures come from CI's run on a clean clone of commit bdffece, where every bench that holds habix_slice simulates its extraction by Magic (capacitance only) and the other blocks stay schematics. The noise bench measures the preamplifier and the comparator from their schematics in both runs, with a slice only as the clock driver's load, so the drawn slice's own noise is not measured. Model figures come from the model benches of the runs, whose parameters are simulated at the same corner. Mismatch rows are 30 fixed-seed samples at tt at each temperature. The preamplifier, encoder and flow rows do not depend on the drawing, and their figures are those of the run on e35f4f2, which the run on bdffece repeated.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function: ramp code errors | 0 | schematic | 0 | 0 | 0 | met |
| | | extracted | 0 | 0 | 0 | met |
| transitions: worst transition error | 0.3 LSB | schematic | 0.0625 LSB | 0.0625 LSB | 0.0625 LSB | met |
| | | extracted | 0.0625 LSB | 0.0625 LSB | 0.0625 LSB | met |
| kickback: peak on VIN, seven slices | 5 mV | schematic | 2.39 mV | 3.15 mV | 3.10 mV | met |
| | | extracted | 2.77 mV | 1.89 mV | 3.45 mV | met |
| power at 200 MS/s (tt only) | 1 mW | schematic | 0.822 mW |  |  | met |
| | | extracted | 1.210 mW |  |  | missed, in pending |
| decision_time at 1 mV, from CK at the slice (habix.toml) | 2.0 ns | schematic | 0.578 ns | 1.000 ns | 0.406 ns | met |
| | | extracted | 0.969 ns | one void | 0.682 ns | missed at ss_cold, in pending |
| decision_time, drawn slice alone (habix_slice.toml) | 2.0 ns | extracted | 0.969 ns | one void | 0.682 ns | missed at ss_cold, in pending |
| noise, .noise estimate | 1 mV rms | schematic preamplifier and comparator | 0.524 mV | 0.434 mV | 0.581 mV | met; the extracted slice's own noise is not measured, in pending |
| offset_tap1 sigma at -40 / 27 / 85 C (tt) | 7 mV | schematic | 5.83 / 5.93 / 6.09 mV |  |  | met |
| | | extracted | 3.85 / 3.69 / 3.75 mV |  |  | met |
| offset_tap4 sigma at -40 / 27 / 85 C (tt) | 7 mV | schematic | 4.03 / 4.39 / 4.63 mV |  |  | met |
| | | extracted | 5.20 / 5.13 / 5.19 mV |  |  | met |
| offset_tap7 sigma at -40 / 27 / 85 C (tt) | 7 mV | schematic | 3.62 / 4.02 / 4.25 mV |  |  | met |
| | | extracted | 4.87 / 5.11 / 5.47 mV |  |  | met |
| kickback_ratio, stretch (tt) | at least 4 | schematic, both slices | 3.30 | | | missed, in pending |
| | | Habix slice extracted | 2.18 | | | missed |
| model_agreement (tt) | 0.1 LSB | model, extracted slice | 0.0625 LSB | | | met |
| model_levels (project row, tt) | 0.3 LSB | model, extracted slice | 0.0625 LSB | | | met |
| sndr, stretch: 10 mismatch samples | at least 18 dB | model, extracted slice | 19.09 to 19.46 dB | | | met |
| preamp_tau_tt, preamp_tau_ss_cold (project rows), worst tap | 1.0 ns, 1.5 ns | schematic | 0.692 ns | 0.755 ns | | met |
| preamp_gain (project row), least tap | at least 3.0 | schematic | 3.57 | 3.12 | 3.81 | met |
| preamp_headroom (project row): tail node above its vdsat, least tap | at least 0 mV | schematic | 28.3 mV | 3.9 mV | 46.1 mV | met |
| preamp_hysteresis (project row), worst tap | 0.1 mV | schematic | 1.2e-10 mV | 6.6e-14 mV | 6.6e-14 mV | met |
| encoder_bench, encoder_reset: failing vectors, unknown bits | 0, 0 | RTL | 0, 0 | | | met |
| flow_violations | 0 | flow | 0 | | | met |
| setup and hold slack at ss_n40C_1v60, 5% derate | 0 ns | flow | 0.6376, 0.4124 ns | | | met |
| setup and hold slack at ff_n40C_1v95, 5% derate | 0 ns | flow | 2.6157, 0.2065 ns | | | met |

The drawn slice measures 17.01 x 39.18 um (666 um2 against 600 um2). Its wiring is 112.2 fF (habix_slice.wiring_fF), 73.5 fF of it on the switching nets against 35 fF, with CK at 8.99 fF against 8 fF a net; the datasheet, Section 4.3, splits it by net. AP and AN carry 8.18 and 8.46 fF. The Habix revision 3 drawing record gives the six drawings and what each cost.

![Drawn slice](doc/habix_slice_layout.png)

The planted faults of the macro are drawn: each patches layout/habix_slice.py, and the netlist where the fault changes a device. One input device of the preamplifier at twice its width fails model_levels (0.5625 LSB), and THERM[6] left out of the ones count fails encoder_bench. The comparator's pMOS preamplifier tail on CK in place of CKB raised power to 1.244 mW on a patched copy, but power fails without it too, so signoff cannot count it caught and it stands in signoff/pending. In `signoff run signoff/habix_slice.toml`, one finger of the preamplifier's input quad on the wrong input fails lvs.

On a clean clone with an empty HOME and a read-only copy of the shared folder beside it, `.ci/run` (pytest and both configurations) ended green (exit 0) in 26 min 4 s on 8 cores for commit bdffece, against the 30 minute aim: SIGNOFF OPEN for signoff/habix.toml (power, decision_time and the phase fault open) and for signoff/habix_slice.toml (decision_time open), with drc, lvs and pex passed and the finger fault caught, and 321 pytest tests passed.

## 3. Set-up and use

Two commands do the whole set-up from a clean clone. The first runs the main job, the whole circuit on a 128-step ramp at tt. The second runs the tests that CI runs: the pytest tests of the measurement code and `signoff run` on each configuration in signoff/.

```
make sim
make test
```

The project needs `signoff`, the project's sign-off tool, installed on PATH, with ngspice, Yosys (with read_slang), OpenSTA, OpenROAD with its stock flow under FLOW_HOME, and Icarus Verilog, and the sky130A kit under PDK_ROOT. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and any missing Debian tools, then calls `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

Design runs outside CI are make targets, each writing under `RUNS` (build by default), and their results are recorded in the documents in doc/. `make kick-sweep` runs one slice against VIN from 0.55 V to 1.05 V at tt, ss_cold and ff_hot, and `make kick-decoupling` repeats it on a copy whose bias block has lost its decoupling capacitor. `make crossings` runs the preamplifier and decision benches at each corner crossing, and `make crossings-ramp` adds the ramp. `make wiring` runs the power bench at tt and the decision bench at ss_cold on a copy of the slice with the drawing's 35 fF wiring budget placed on its switching nets. `make wiring-split` extracts the drawn slice with Magic and prints each net's wiring against the 35 fF budget of the switching nets and 8 fF a net, with the coupling of the differential pairs, and `make plot-layout` draws the slice into doc/habix_slice_layout.png. `make offset-breakdown` breaks the offset down by device at taps 1, 4 and 7, and `make power-split` splits the power by supply. `make curves` runs the sweeps behind the datasheet's curves and draws them into doc/. `make sta` runs OpenSTA on the synthesised encoder at ss_n40C_1v60, and `make injection-compare` and `make injection-sweep` run the decision bench without the injection paths and with other path widths, on scratch copies.

## 4. Files

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block; habix_encoder.spice is generated |
| rtl/, syn/ | encoder SystemVerilog, its Yosys script, netlist writer and STA script |
| flow/ | settings, constraints and script of the encoder's run through the stock OpenROAD flow |
| bench/ | ngspice testbenches, one a row of the specification, and the ramp source writer; the model's decks in bench/model/, the encoder's Icarus benches in bench/encoder/, design runs outside CI in bench/design/ |
| habix/ | the behavioural model and its benches, measurement code for the ramp, kickback, power and flow benches, and the offset breakdown |
| tests/ | pytest tests of the measurement code, with their cases in tests/cases/ and the planted faults in tests/faults/ |
| layout/ | the slice's klayout.db drawing script and its picture script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its curves (doc/plots/), design review table, preamplifier and bias notes, design notes and failures, design attempts, offset breakdown, corner crossings, injection paths |
