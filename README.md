# Buscam

Buscam is a ternary CAM hard macro of 8 words by 16 bits on sky130A, for the packet classifier of
a network-interface chip. Every 100 MHz cycle it compares a 16-bit key, with a care bit per
column, against all eight words and returns one match bit per word. Each stored bit is 0, 1 or
X. The cells sit on the always-on supply vdd, so the contents survive power-down while a PMOS
header turns off the periphery's rail vddp.

Each match line is sensed by an auto-zeroed CMOS inverter. A transmission gate biases the inverter
at its trip point while the line is precharged, the line couples to the inverter's input through a
MIM capacitor Cc of seven unit cells, and a kick capacitor Ck of one unit, switched at the start of
evaluate, sets the miss threshold at about vddp · Ck / Cc of match-line droop.

## Block diagram

```
 clk --50R--> clk_buf (vdd, latch clock gate) --clk--> sequencer (SystemVerilog; OpenROAD netlist or d_cosim)
 sleep -------^   ^-- run                               |  key_q kcare_q data_q care_q wl_req eval wen
 rst_n, op, addr, key, kcare, data, care -------------> |  wake1 wake2 awake ready
                                                        v
          header (vdd -> vddp, MIM decap)     phase_gen (vddp): az az_n kick pre_n sl_en lat lat_n wl_en
                                                        |
 sl_driver x16 (vddp) --SL/SLB--+                       |
 wr_driver x16 (vddp) --BL x4---+--> 8 x 16 tcam_cell (vdd) --ML[7:0]--> ml_slice4 + 4 ml_slice (vddp) --> match[7:0]
 wl_driver x8  (vdd)  --WL------+                                        (latch on vddp, isolation on vdd)
```

| block | file | rail | contents |
|---|---|---|---|
| tcam_cell | spice/tcam_cell.sp | vdd | two 6T halves and two compare stacks, stored-bit device on the ML side |
| sl_driver | spice/sl_driver.sp | vddp | key and care latches, transparent while sl_en is low; NAND3 and an inverter per line |
| wr_driver | spice/wr_driver.sp | vddp | four static bitlines, the complement pairs of data AND care (bl0) and NOT data AND care (bl1) |
| wl_driver | spice/wl_driver.sp | vdd | NAND2 with wl_req controlling, then an inverter |
| header | spice/header.sp | vdd | 40 um trickle and 600 um main PMOS at L = 0.18, gate drivers, 12.6 pF MIM decap |
| phase_gen | spice/phase_gen.sp | vddp | seven-stage chain that orders the search edges, self-timed word-line pulse |
| clk_buf | spice/clk_buf.sp | vdd | input inverter, latch clock gate with enable run OR NOT sleep, output buffer |
| ml_slice_core | spice/ml_slice_core.sp | vddp, vdd | precharge with turn-off compensation, AZ gate, sense inverter, Cc, Ck and its plate driver, latch, isolation |
| ml_slice4 | spice/ml_slice4.sp, drawn by layout/ml_slice4.py | vddp, vdd | four slice cores for words 0 to 3 at the 6 um word-row pitch, one orientation, each with a MIM row of dummy, 3 Cc, Ck, 4 Cc, dummy |

The levels above are `spice/tcam_word.sp` and `spice/buscam_core.sp` (typed out by the scripts in
`scripts/`), `spice/ml_slice4.sp` (four slice cores, the drawn block) and `spice/ml_slice.sp` (one
slice core with the wiring of a drawn slice, for words 4 to 7). Every bench that holds ml_slice4
simulates its extraction (Magic, capacitance only), and `spice/ml_slice.sp` carries the wiring
capacitances of slice 1 of that extraction. The array's wire loads are estimated at 0.2 fF/um, from
the extract section of the sky130A Magic technology file (metal1 area 25.78 aF/um², sidewall
44 aF/um), on a cell of 7.5 by 6 um. The sequencer is `rtl/buscam_seq.sv`. It goes through the kit's stock
OpenROAD flow on sky130hd (`flow/`), and its final netlist, on the kit's standard-cell SPICE, runs
in the energy, sleep, wake and search_cells benches. The other macro benches run the RTL in ngspice
through d_cosim under Icarus. The sense-path model is `buscam/model.py`. Its timing and pins are in
the datasheet (`doc/datasheet.md`).

The drawn block is 28.8 by 24 um (691.2 um², `ml_slice4.area_um2`). Each slice's Cc and Ck are one
row of identical MIM units over its devices, with the kick unit among them and a dummy unit at each
end, every unit on its own metal-3 plate so that plates of different nets keep the kit's spacing.
The sense input is on the top plates, and a metal-4 vss shield runs between slices.

![ml_slice4](doc/ml_slice4.png)

## Results

Figures from `signoff run signoff/ml_slice4.toml` and `signoff run signoff/buscam.toml` as
`.ci/run` runs them on a clean clone (all five corners; the macro benches with the sequencer in
d_cosim). The first ends SIGNOFF PASS (DRC 0 in the KLayout and Magic decks, LVS matched, the
planted layout fault caught); the second ends SIGNOFF OPEN, with the rows still open listed in
`signoff/pending`. Words 0 to 3, and the slice under test in every line bench, are the extracted
ml_slice4; everything else is schematic with estimated wire loads, and the model is not built.
"Worst" is the worst corner's figure, and the margin is its distance to the limit in percent of
the limit (for a count with a limit of 0 there is no percentage). The threshold row is judged on
mean ± 3 sigma of 30 fixed-seed mismatch samples.

| row | limit | figure (worst) | margin | corners | source | bench | state |
|---|---|---|---|---|---|---|---|
| search_tt | 0 wrong bits | 0 | | tt | extracted slices | search | met |
| search | 0 wrong bits, extracted slices | 0 at every corner | | tt ss ff sf fs | extracted slices | search | met |
| miss_delay | ≤ 3 ns, extracted | 2.39 ns (ss); tt 1.54, ff 1.16, sf 2.01, fs 1.96 | 20 % | all five | extracted slice | miss | met |
| supply_step | 0 wrong searches | 0 | | all five | extracted slice | step | met |
| threshold | 150 to 350 mV | tt 247 to 266 mV, ss 242 to 282 mV | 20 % (ss, to 350) | tt ss, 30 samples | extracted slice | threshold | met |
| search_energy | ≤ 12 pJ | not printed; core alone 7.79 pJ | | tt | extracted slices, core only | energy | pending: the sequencer draws no current in d_cosim |
| sleep_current | ≤ 25 uA | not printed; core alone 7.42 uA | | ff | extracted slices, core only | sleep | pending: the sequencer draws no current in d_cosim |
| wake_time | ≤ 50 ns | 37.5 ns (ss); tt 36.6, ff 36.2, sf 37.3, fs 37.1 | 25 % | all five | extracted slices | wake | met |
| az_stability | ≥ 45 deg | 80.4 deg (ss) | 79 % | all five | extracted slice | azloop | met |
| sa_startup | ≤ 5 mV | 0.074 mV (ss) | 99 % | all five | extracted slice | startup | met |
| model_agreement | ≤ 15 % | none | | | | model | pending: the model is not built |
| seq_bench | 0 failures | 0 of 16,523 checks | | logic | Icarus | seq | met |
| seq_reset | 0 unknown outputs | 0 | | logic | Icarus | seq | met |
| flow_setup | ≥ 0 ns | none | | | | flow | pending: the flow is not built |
| flow_hold | ≥ 0 ns | none | | | | flow | pending: the flow is not built |
| flow_route | 0 violations | none | | | | flow | pending: the flow is not built |
| search_150mhz (stretch) | 0 wrong bits | 0 | | all five | extracted slices | search150 | met |
| step_150mv (stretch) | 0 wrong searches | 0 | | all five | extracted slice | step | met |

The drawn block's own rows, from `signoff/ml_slice4.toml` at tt, ss and ff:

| row | limit | figure (worst) | margin | bench |
|---|---|---|---|---|
| slice_az_margin | ≥ 45 deg | 80.4 deg (ss) | 79 % | azloop on slice 0, the other three slices in auto-zero |
| slice_startup | ≤ 5 mV | 0.074 mV (ss) | 99 % | startup on slice 0, all four sense inputs from the same rail |
| slice_area (recorded) | none | 691.2 um² | | ml_slice4.area_um2 |

The project's own rows, from the reviews of the plan:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| sleep_pulse | 0 errors | 0 | all five | gate: clk_buf and the sequencer through a one-cycle low on sleep and a clean wake |
| held_match | 0 lost matches | 0 | all five | miss: a latched match holds while the next key arrives |
| threshold_probe_mismatch | ≤ 0.1 mV | 0 in every sample | tt ss, 30 samples | threshold: the mismatch of a sample is the same at every probe |

The planted faults: fault_layout (a missing via between the sense inputs and the MIM top plates,
applied to the layout script) is caught by ml_slice4's LVS, and fault_circuit (clk_buf's enable
without its run inversion) by sleep_pulse.

Other figures printed by the same run: sense trip current 19.6 uA at tt and 6.3 uA at ss (startup),
peak inrush 3.0 mA at ss and 8.4 mA at ff (wake), clk pin to sequencer clock 251 ps at tt and
371 ps at ss (gate), smallest gap of the edge train 64.7 ps at tt and 41.4 ps at ff (miss). The
crossings of the ranges and the step bench under mismatch were run outside CI (`make crossings`,
`make step-mismatch`); every row their benches carry was met, and the results are in the design
notes.

## Building and testing

The project needs ngspice 45 with its d_cosim code model and Icarus Verilog 13, the sky130A kit
under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3 with
numpy, scipy and pytest, a Python with KLayout's `klayout` module as `$PYTHON_EXE` (it draws the
layout), Magic, Netgen and KLayout (which the sign-off runs for DRC, LVS and extraction), and the
sign-off command `signoff`.
`signoff` judges every figure against the specification's limits, and only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

    make search     # the whole-macro search at the typical corner: each key, the expected and the latched match bits
    make test       # the unit tests, signoff run on signoff/ml_slice4.toml and then signoff/buscam.toml, the pending list

`make` alone regenerates the typed-out netlists and benches, draws `build/gds/ml_slice4.gds` (never
committed), builds the sequencer's Icarus image, and takes the sequencer through the OpenROAD flow
(`make flow`, into `build/flow/`) and its netlist onto the kit's cells (`make seq-cells`). The flow's
`make lvs` fails as installed, so the flow's LVS is not run. `make layout-png` draws `doc/ml_slice4.png` from
the GDS. The drawn block's own configuration, `signoff/ml_slice4.toml`, runs first, so a failed DRC
or LVS stops the run before any macro bench simulates an unmatched extraction.
`make seq` runs the sequencer's own testbenches in Icarus. `make error-rate` fits the sense-path
model at tt and ss and runs its long random-key and supply-step records for the search error rate
(outside CI, about 12 minutes on one core). `make crossings` runs the block benches at
the crossings of the supply, temperature and passive ranges, and `make step-mismatch` the step bench
with 30 mismatch samples at tt and ss, both from `signoff/crossings/buscam_crossings.toml` and
outside CI; their results are in the design notes. `benches/blocks/slice_phase.sp` measures
phase_gen's edge train on its own and is run by hand, outside the sign-off. The datasheet's plots
are drawn from a sign-off run's waveforms by `scripts/plot_datasheet.py` (it needs matplotlib).

`signoff/pending` lists every row that is not met and every part of the specification that is not
built, with its reason, and `make test` prints it.
The design review and what covers each finding are in `doc/design_review.rst`, and the failures
met while building, with their causes and fixes, in `doc/design-notes.md`.

`.ci/run` installs what the project uses (make, rsync, numpy, scipy, pytest), checks for the
layout tools and KLayout's Python module, and calls `make test`. One such run on a clean clone took
26 minutes on 8 cores, and its simulations add up to about 190 core-minutes (search 46, threshold
38, search150 32, step 27, wake 21, miss 9, sleep 7, energy 6, the rest 4, from the run folders'
times). For the first 19 minutes of it another run held three of the cores, so these figures read
high. A 2-core machine needs about an hour and a half.
