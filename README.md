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
OpenROAD flow on sky130hd (`flow/`), and its final netlist, on copies of the kit's standard cells
with each FET on a model card of its size and each net loaded by its total from the flow's SPEF,
runs in the energy, sleep, wake and search_cells benches. Every macro bench puts the route loads of
the sequencer's SDC on its output pins, and eval's 280 um route between clk_buf and the sequencer's
clk pin, until the top level is drawn. The other macro benches run the RTL in ngspice through d_cosim under Icarus, and the miss
bench drives eval from the clk pin through clk_buf and the netlist's own cells for eval. The sense-path model is `buscam/model.py`. Its timing and pins are in
the datasheet (`doc/datasheet.md`).

The drawn block is 28.8 by 24 um (691.2 um², `ml_slice4.area_um2`, the same as before its MIM
rows were redrawn). Each slice's Cc and Ck are one row of identical cap_mim_m3_2 units (metal 4
and 5), with the kick unit among them and a dummy unit at each end, over a metal-3 vss plane that
covers the four slices. So no MIM edge crosses nwell, diff, tap, poly, li1 or metal 1 (the kit's
capm.10 rule), and the plane keeps the devices' wiring off the plates. Every unit, the dummies
too, has its own metal-4 bottom plate, 1.2 um from the next; the sense input is on the metal-5 top
plates, and the match-line plates drop through holes in the plane to a metal-1 bus. The
sign-off's two DRC decks do not code capm.10, so `layout/capm10.py` checks that rule alone on
every drawn block in `make test`, before the sign-off: it finds 0 edges in ml_slice4, where the
earlier drawing, with cap_mim_m3_1 rows over the devices, had 512 (128 in the slice cell, placed
four times: li 51, poly 43, metal 1 19, diff 15 a slice).

![ml_slice4](doc/ml_slice4.png)

## Results

Figures from `signoff run signoff/ml_slice4.toml` and `signoff run signoff/buscam.toml` as
`.ci/run` runs them on a clean clone with an empty HOME (commit 6a8bfe3, 2026-12-26, 8 cores, all
five corners). Both end SIGNOFF PASS: DRC 0 in the KLayout and Magic decks, LVS matched, every row
met and every planted fault caught. `signoff/pending` holds two items of the project's own,
printed by every run: writes at 150 MHz on the sequencer's cells, which failed in a run outside
CI, and capm.10, which the sign-off's DRC decks do not code (`layout/capm10.py` stands in and finds
0 edges). Words 0 to 3, and the slice under test in every line bench, are the extracted ml_slice4
(cap_mim_m3_2 over a metal-3 vss plane); the rest of the analog macro (the word rows, the slices of
words 4 to 7, the drivers, phase_gen, the header and clk_buf) is schematic with estimated wire
loads. The energy, sleep, wake and search_hold rows run the sequencer as the flow's 409-cell
netlist on the kit's cells, each net loaded by its total from the flow's SPEF (1.55 pF); the miss
bench runs the netlist's own cells from the clk pin to eval; the other macro benches run the
sequencer's RTL through d_cosim. Every macro bench and the miss bench load the sequencer's pins
with its SDC's route loads and put eval's route between clk_buf and its clk pin; the top level's
real routes are not drawn yet. "Worst" is the worst corner's figure, and the margin is its
distance to the limit in percent of the limit (for a count with a limit of 0 there is no
percentage). The threshold row is judged on mean ± 3 sigma of 30 fixed-seed mismatch samples, each
read as the middle of a bracket under 1 mV (0.80 to 0.82 mV in this run). The column "before"
gives the clean-clone run at 47eb12c, on the earlier ml_slice4 with cap_mim_m3_1 rows over the
devices and without the sequencer's wires.

| row | limit | figure (worst) | margin | corners | source | bench | before |
|---|---|---|---|---|---|---|---|
| search_tt | 0 wrong bits | 0 | | tt | extracted slices | search | 0 |
| search | 0 wrong bits, extracted slices | 0 at every corner | | all five | extracted slices | search | 0 |
| miss_delay | ≤ 3 ns, extracted | 2.47 ns (ss); tt 1.56, ff 1.18, sf 2.06, fs 2.01 | 18 % | all five | extracted slice | miss | 2.43 ns (ss) |
| supply_step | 0 wrong searches | 0 | | all five | extracted slice | step | 0 |
| threshold | 150 to 350 mV | tt 242.5 to 259.5 mV, ss 244.7 to 286.1 mV | 18 % (ss, to 350) | tt ss, 30 samples | extracted slice | threshold | tt 239.0 to 253.0, ss 239.4 to 278.4 |
| search_energy | ≤ 12 pJ | 11.91 pJ, of it the sequencer 3.75 and the core 8.16 | 0.8 % | tt | flow's netlist with its wire, extracted slices | energy | 10.21 (2.44 and 7.77) |
| sleep_current | ≤ 25 uA | 8.67 uA with the clock running (6.27 stopped), of it the sequencer 0.19 | 65 % | ff | flow's netlist, extracted slices | sleep | 8.64 |
| wake_time | ≤ 50 ns | 38.9 ns (ss); tt 37.3, ff 36.7, sf 38.5, fs 38.1 | 22 % | all five | flow's netlist, extracted slices | wake | 38.5 (ss) |
| az_stability | ≥ 45 deg | 80.6 deg (ss) | 79 % | all five | extracted slice | azloop | 80.4 |
| sa_startup | ≤ 5 mV | 0.090 mV (ss) | 98 % | all five | extracted slice | startup | 0.074 |
| model_agreement | ≤ 15 % | 1.40 % (sf); tt 0.70, ss 1.35, ff 0.61, fs 0.06 | 91 % | all five | model against the extracted slice | model | 2.26 (sf) |
| seq_bench | 0 failures | 0 | | logic | Icarus | seq | 0 |
| seq_reset | 0 unknown outputs | 0 | | logic | Icarus | seq | 0 |
| flow_setup | ≥ 0 ns | 0.361 ns (slow and fast, the worse) | | slow and fast Liberty | flow's database, OpenSTA | flow | 0.566 |
| flow_hold | ≥ 0 ns | 0.223 ns (slow and fast, the worse) | | slow and fast Liberty | flow's database, OpenSTA | flow | 0.152 |
| flow_route | 0 violations | 0 | | | flow's routed database | flow | 0 |
| search_150mhz (stretch) | 0 wrong bits | 0 | | all five | extracted slices, d_cosim sequencer | search150 | 0 |
| step_150mv (stretch) | 0 wrong searches | 0 | | all five | extracted slice | step | 0 |

The search energy rose by 1.70 pJ with the sequencer's wires: 0.87 pJ from its SPEF wire and the
SDC's pin loads (the single tt run of the design notes, "The sequencer's wires in the macro
benches"), 0.39 pJ in the core, where clk_buf now drives the clk route's 56 fF every cycle, and
0.44 pJ from the hold cells, clkdlybuf4s50 in place of dlygate4sd3 (design notes, "Input hold at
ss with the sequencer's wires"). It is met with 0.09 pJ to spare. The operands registered at the
columns and a sequencer of control only, the next part of the plan, take the operand flops, their
clock gate and tree and the hold cells out of the sequencer.

The drawn block's own rows, from `signoff/ml_slice4.toml` at tt, ss and ff in the same run:

| row | limit | figure (worst) | margin | bench |
|---|---|---|---|---|
| slice_az_margin | ≥ 45 deg | 80.6 deg (ss) | 79 % | azloop on slice 0, the other three slices in auto-zero |
| slice_startup | ≤ 5 mV | 0.090 mV (ss) | 98 % | startup on slice 0, all four sense inputs from the same rail |
| slice_area (recorded) | none | 691.2 um² | | ml_slice4.area_um2 |

The project's own rows, from the reviews of the plan and the model:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| sleep_pulse | 0 errors | 0 | all five | gate: clk_buf and the sequencer through a one-cycle low on sleep and a clean wake |
| held_match | 0 lost matches | 0 | all five | miss: a latched match holds while the next key arrives |
| threshold_probe_mismatch | ≤ 0.1 mV | 0 in every sample | tt ss, 30 samples | threshold: the mismatch of a sample is the same at every probe |
| model_threshold | 150 to 350 mV | 229.1 mV (fs) to 266.7 mV (ss); before 223 to 259 | all five | model: the model's own threshold |
| search_hold | 0 wrong bits | 0 | ss ff | search_cells: the search on the flow's netlist, inputs changing 0.2 ns after each clk pin edge |

The planted faults, each caught in this run: fault_layout (a missing via between the sense
inputs' metal-3 island and the metal-4 island under the top plates, applied to the layout script)
by ml_slice4's LVS; fault_circuit (clk_buf's enable without its run inversion) by sleep_pulse, 8
errors at every corner; fault_layout_kick_unit (the kick unit drawn at half its side, applied to
the layout script) by model_threshold at every corner, where it reads 62.1 to 91.8 mV;
fault_circuit_model (phase_gen's AZ gate released from the precharge tap d5 in place of d1, so
that AZ opens after the kick) by model_agreement at every corner, 105.6 to 278.4 %, with the model
still printing both figures (design notes, "Circuit fault for the model row"); and fault_logic
(wl_req taken from the word register without write_go) by seq_bench, 1,208 failed checks.

Other figures printed by the same run: the clk pin's falling edge to the latched miss 4.36 ns at
ss (tt 2.73, ff 2.09, sf 3.73, fs 3.38; before 4.18 at ss), of it clk pin to eval at phase_gen
1.89 ns at ss (miss, eval driven through clk_buf, eval's route and the netlist's cells); sense
trip current 19.6 uA at tt and 6.3 uA at ss (startup); peak inrush 3.44 mA at ss and 8.42 mA at ff,
vddp at most 0.88 mV as sleep falls (wake); clk pin to the sequencer's clk pin 251 ps at tt,
371 ps at ss and 191 ps at ff (gate, which has no clk route yet); smallest gap of the edge train
60.4 ps at tt and 38.0 ps at ff (miss); and at the clk pin an input setup of 2.97 ns at the slow
corner (flow; 2.58 ns before the hold cells changed). The threshold row took 6 probes in each of
its 60 samples. The search error rate of the model (`make error-rate`, outside CI, model only) is
0 in 3.1e9 searches at tt and at ss, a bound of 9.7e-10 at 95 % at each; it was run on the earlier
slice and not since. The crossings of the ranges (`make crossings`) and the step bench under
mismatch (`make step-mismatch`) were last run on the earlier slice, without the sequencer's wires;
their results are in the design notes. A search at 150 MHz on the sequencer's cells at ss, outside
CI and before the sequencer's wires, gave 2 wrong match bits of 64: words 2 and 6 were written
wrong. Repeated once on today's netlist with its wires, every bit read after the edge was right,
but the latch never opened in its window, so the bench counted all 64 wrong. Writes are specified
at 100 MHz only (design notes, "Writes at 150 MHz on the sequencer's cells").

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
    make test       # the unit tests, the capm.10 check on every drawn block (make capm10), signoff run on signoff/ml_slice4.toml and then signoff/buscam.toml, the pending list

`make` alone regenerates the typed-out netlists and benches, draws `build/gds/ml_slice4.gds` (never
committed), builds the sequencer's Icarus image, and takes the sequencer through the OpenROAD flow
(`make flow`, into `build/flow/`) and its netlist onto the kit's cells on model cards
(`make seq-cells`). The flow's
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

`.ci/run` installs what the project uses (make, numpy, scipy, pytest), checks for the
layout tools, OpenROAD, Yosys, the kit and the flow, and KLayout's Python module, and calls
`make test`. The specification aims CI at 30 minutes, and CI stops at 2 hours on a machine that may
have only 2 cores and 24 GB. Three things keep the sign-off within that. The macro benches whose
cell contents are forced (energy, sleep, wake) start their transient with `uic` from the forced
cells, rails and header gates, because ngspice's operating point with 512 forced nodes took two
thirds of each run. Each of them, and the miss and step benches, reads a node forced high and
one forced low in every word it forces at the start of its measured window, and prints its main
figure only when all of them held; the wake bench prints wake_ns only with vddp under 10 mV as
sleep falls. The sequencer's netlist puts every 1.8 V FET of its kit cells on a model card
of its size (`scripts/fet_cards.py`, made at build time from the kit under `$PDK_ROOT`), which takes
a macro bench from 5.5 to 2.8 GB; `tests/test_fet_cards.py` holds every card to the kit's own device
within 0.1 % at all five corners. The d_cosim decks keep ngspice's truncation tolerance at 7
(`.options xtrtol=7`), where ngspice would lower it to 1 for any XSPICE device and take about twice
the time points. `make test` starts as many runs at once as the free memory holds
at 3.5 GB a run with 4 GB to spare, at most one a core.

The run named above, `.ci/run` on a clean clone with an empty HOME on 2026-12-26, took 35 minutes
on 8 cores (five sign-off runs at once) and 130 CPU-minutes. Its simulations add up to about
117 core-minutes for the rows, from the run folders' times: search 18.5, search_cells 16.8, step
16.3, wake 15.9, search150 14.1, threshold 12.6, miss 9.0, model 4.7, sleep 4.3, energy 3.6, the
rest 1.5; the faults check reran the model bench at five corners for each of its two model faults
and the gate bench for fault_circuit, 4.4 minutes of wall time. The longest single run is
search_cells at ss, 9.0 minutes, and no run took more than 3.0 GB. The 35 minutes are over the 30
the specification aims at. The sign-off starts the benches in the order of the rows that first
name them, the locked rows first, so search_cells, named only by the project's last row, starts
last and its ss and ff runs ran alone for the last 8 minutes of the rows. The sequencer's net
capacitors and its hold cells (409 cells against 352) also made each cell bench longer
(search_cells 16.8 core-minutes against 13, wake 15.9 against 13).
The threshold row takes 6 probes a sample where it took 8 (12.6 core-minutes against 22).
The same commit's `.ci/run` on another clean clone, with an empty HOME, under `taskset -c 0,1` on
this machine with its other cores idle, passed in 61 minutes of CI's 120 (two sign-off runs at
once; the rows 54.5 minutes, the faults 4.8) and 119 CPU-minutes; its longest run was search_cells
at ss, 9.8 minutes. That leaves CI's 120 minutes room for the benches still to come. A 2-core
machine whose neighbours load its memory is slower: the run before this change set, under the
same taskset on a machine whose other six cores were busy with other runs, took 109 minutes
(Design review of the Buscam plan, "Review of the CI-budget landing").
