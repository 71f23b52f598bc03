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
`.ci/run` runs them on a clean clone (commit 47eb12c, all five corners). Both end SIGNOFF PASS: DRC 0
in the KLayout and Magic decks, LVS matched, every row met and every planted fault caught.
`signoff/pending` holds two items of the project's own, printed by every run: the second circuit
fault, which is not built, and writes at 150 MHz on the sequencer's cells, which failed in a run
outside CI. Words 0 to 3, and the slice under test in every line bench, are the extracted
ml_slice4; the rest of the analog macro (the word rows, the slices of words 4 to 7, the drivers,
phase_gen, the header and clk_buf) is schematic with estimated wire loads. The energy, sleep,
wake and search_hold rows run the sequencer as the flow's netlist on the kit's cells, the miss
bench runs the netlist's own cells from the clk pin to eval, and the other macro benches run the
sequencer's RTL through d_cosim. "Worst" is the worst corner's figure, and the margin is its
distance to the limit in percent of the limit (for a count with a limit of 0 there is no
percentage). The threshold row is judged on mean ± 3 sigma of 30 fixed-seed mismatch samples, each
read as the middle of a bisection bracket under 1 mV.

| row | limit | figure (worst) | margin | corners | source | bench |
|---|---|---|---|---|---|---|
| search_tt | 0 wrong bits | 0 | | tt | extracted slices | search |
| search | 0 wrong bits, extracted slices | 0 at every corner | | all five | extracted slices | search |
| miss_delay | ≤ 3 ns, extracted | 2.43 ns (ss); tt 1.54, ff 1.16, sf 2.04, fs 1.97 | 19 % | all five | extracted slice | miss |
| supply_step | 0 wrong searches | 0 | | all five | extracted slice | step |
| threshold | 150 to 350 mV | tt 239.0 to 253.0 mV, ss 239.4 to 278.4 mV | 20 % (ss, to 350) | tt ss, 30 samples | extracted slice | threshold |
| search_energy | ≤ 12 pJ | 10.21 pJ, of it the sequencer 2.44 and the core 7.77 | 15 % | tt | flow's netlist, extracted slices | energy |
| sleep_current | ≤ 25 uA | 8.64 uA with the clock running (6.25 stopped), of it the sequencer 0.17 | 65 % | ff | flow's netlist, extracted slices | sleep |
| wake_time | ≤ 50 ns | 38.5 ns (ss); tt 37.1, ff 36.4, sf 38.1, fs 37.7 | 23 % | all five | flow's netlist, extracted slices | wake |
| az_stability | ≥ 45 deg | 80.4 deg (ss) | 79 % | all five | extracted slice | azloop |
| sa_startup | ≤ 5 mV | 0.074 mV (ss) | 99 % | all five | extracted slice | startup |
| model_agreement | ≤ 15 % | 2.26 % (sf); tt 0.69, ss 2.07, ff 1.35, fs 0.79 | 85 % | all five | model against the extracted slice | model |
| seq_bench | 0 failures | 0 of 16,523 checks | | logic | Icarus | seq |
| seq_reset | 0 unknown outputs | 0 | | logic | Icarus | seq |
| flow_setup | ≥ 0 ns | 0.566 ns (slow); fast 1.342 | | slow and fast Liberty | flow's database, OpenSTA | flow |
| flow_hold | ≥ 0 ns | 0.152 ns (fast); slow 0.163 | | slow and fast Liberty | flow's database, OpenSTA | flow |
| flow_route | 0 violations | 0 | | | flow's routed database | flow |
| search_150mhz (stretch) | 0 wrong bits | 0 | | all five | extracted slices, d_cosim sequencer | search150 |
| step_150mv (stretch) | 0 wrong searches | 0 | | all five | extracted slice | step |

The sequencer's SPEF wire (424 nets, 1.32 pF), the SDC's route loads on its pins and the clk
route were added to the benches after that run, and only single runs at tt have been made since
(design notes, "The sequencer's wires in the macro benches"): search energy 11.47 pJ, of it the
sequencer 3.31 and the core 8.16; wake 37.37 ns; miss 1.56 ns; sleep 2.52 uA; 0 wrong bits in
search and search150, and 0 wrong searches in step. search_cells, the search_hold row's bench, gave
0 wrong bits at tt and ff but 12 of 64 at ss, where the sequencer's operand flops took the next
cycle's inputs. The flow's hold cells are now clkdlybuf4s50 in place of dlygate4sd3, whose delay
the slow Liberty overstates 3.2 times (design notes, "Input hold at ss with the sequencer's
wires"). On that 409-cell netlist single runs gave 0 wrong bits in search_cells at ss and ff, a
search energy of 11.91 pJ at tt (the sequencer 3.75, the core 8.16), and in the flow bench slack of
0.361 ns (setup, slow) and 0.223 ns (hold, fast) with 0 routing violations; sleep at ff 8.67 uA
and wake at ss 38.89 ns. The other corners and benches have not been rerun on them.

The drawn block's own rows, from `signoff/ml_slice4.toml` at tt, ss and ff:

| row | limit | figure (worst) | margin | bench |
|---|---|---|---|---|
| slice_az_margin | ≥ 45 deg | 80.4 deg (ss) | 79 % | azloop on slice 0, the other three slices in auto-zero |
| slice_startup | ≤ 5 mV | 0.074 mV (ss) | 99 % | startup on slice 0, all four sense inputs from the same rail |
| slice_area (recorded) | none | 691.2 um² | | ml_slice4.area_um2 |

The project's own rows, from the reviews of the plan and the model:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| sleep_pulse | 0 errors | 0 | all five | gate: clk_buf and the sequencer through a one-cycle low on sleep and a clean wake |
| held_match | 0 lost matches | 0 | all five | miss: a latched match holds while the next key arrives |
| threshold_probe_mismatch | ≤ 0.1 mV | 0 in every sample | tt ss, 30 samples | threshold: the mismatch of a sample is the same at every probe |
| model_threshold | 150 to 350 mV | 223 mV (fs) to 259 mV (ss) | all five | model: the model's own threshold |
| search_hold | 0 wrong bits | 0 | ss ff | search_cells: the search on the flow's netlist, inputs changing 0.2 ns after each clk pin edge |

The planted faults: fault_layout (a missing via between the sense inputs and the MIM top plates,
applied to the layout script) is caught by ml_slice4's LVS, fault_circuit (clk_buf's enable
without its run inversion) by sleep_pulse, fault_layout_kick_unit (the kick unit drawn at half its
side, applied to the layout script) by model_threshold at every corner, where it reads 60 to
88 mV, and fault_logic (wl_req taken from the word register without write_go) by seq_bench. The
second circuit fault, fault_circuit_model (phase_gen's AZ gate released from the precharge tap d5
in place of d1, so that AZ opens after the kick), is aimed at model_agreement. It is newer than the
sign-off run above; single model-bench runs with the patch applied read a threshold_error_pct of
106 to 278 % at the five corners (design notes, "Circuit fault for the model row").

Other figures printed by the same run: the clk pin's falling edge to the latched miss 4.18 ns at ss (tt 2.60, ff 1.99, sf 3.58, fs 3.21)
(miss, eval driven through clk_buf and the netlist's cells), sense trip current 19.6 uA at tt and
6.3 uA at ss (startup), peak inrush 3.40 mA at ss and 8.42 mA at ff (wake), clk pin to sequencer clock 251 ps at tt, 371 ps
at ss and 191 ps at ff (gate), smallest gap of the edge train 65.2 ps at tt and 41.6 ps at ff
(miss), and at the clk pin an input setup of 2.58 ns and a hold of at most 0.048 ns against the
datasheet's 0.2 ns (flow). The sequencer's share of an all-miss search is 2.44 pJ, above the 0.8 pJ
it was aimed at: its 32 key and kcare flops, clocked on every search, take 1.48 pJ by the kit's
Liberty alone, and the buf_8 drivers of eval and wen and their 58 and 62 fF of load add to it. The
search error rate of the model (`make error-rate`, outside CI, model only) is 0 in 3.1e9 searches
at tt and at ss, a bound of 9.7e-10 at 95 % at each; it was run before this change set and not
since. The crossings of the ranges, ff and ss at 1.62 V and 100 C among them, were run outside CI
on this design (`make crossings`): every row their benches carry was met, and the results are in
the design notes. The step bench under mismatch (`make step-mismatch`) was last run before the
threshold's droop window moved, and its result is in the design notes. A search at 150 MHz on the
sequencer's cells at ss, outside CI, gave 2 wrong match bits of 64: words 2 and 6 were written
wrong, so writes are specified at 100 MHz only (design notes, "Writes at 150 MHz on the
sequencer's cells").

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

The run named above, `.ci/run` on a clean clone with an empty HOME on 2026-12-26, took 32 minutes
on 8 cores (five sign-off runs at once) and 116 CPU-minutes. Its simulations add up to about
119 core-minutes, from the run folders' times: threshold 22, search 16, search_cells 13, step 13,
wake 13, search150 12, the faults 11, model 6, miss 5, sleep 3, energy 3, the rest 2. The longest
single run is a search_cells run at 6.6 minutes, and no run took more than 3.0 GB. The 32 minutes are
over the 30 the specification aims at: the memory holds five runs at once here, and the faults
check reruns the model bench at each corner one after another (5.4 minutes). On a 2-core machine the
same run would take about 60 minutes of simulation on its two cores plus the flow and the tests, an
estimate that has not been run.
