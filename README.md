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
`.ci/run` runs them on a clean clone with an empty HOME (commit 882ec63, 2026-12-26, two cores
under `taskset -c 0,1`, all five corners). Both end SIGNOFF PASS: DRC 0 in the KLayout and Magic
decks, LVS matched, every row met and every planted fault caught. `signoff/pending` then held
two items of the project's own, printed by every run: writes at 150 MHz on the sequencer's cells,
shown in CI only on its RTL, and capm.10, which the sign-off's DRC decks do not code
(`layout/capm10.py` stands in and finds 0 edges). After the run, one-off runs at the other four
corners met the first, so it left the list, and the 64-word macro with its priority encoder,
not built yet, joined it. Words 0 to 3, and the slice under test in every line bench, are the extracted ml_slice4
(cap_mim_m3_2 over a metal-3 vss plane); the rest of the analog macro (the word rows, the slices of
words 4 to 7, the drivers, phase_gen, the header and clk_buf) is schematic with estimated wire
loads. The energy, sleep, wake and search_hold rows run the sequencer as the flow's 303-cell
netlist on the kit's cells, each net loaded by its total from the flow's SPEF (1.20 pF); the miss
bench runs the netlist's own cells from the clk pin to eval; the other macro benches run the
sequencer's RTL through d_cosim. Every macro bench and the miss bench load the sequencer's pins
with its SDC's route loads and put eval's route between clk_buf and its clk pin; the top level's
real routes are not drawn yet. "Worst" is the worst corner's figure, and the margin is its
distance to the limit in percent of the limit (for a count with a limit of 0 there is no
percentage). The threshold row is judged on mean ± 3 sigma of 30 fixed-seed mismatch samples, each
read as the middle of a bracket under 1 mV. The search energy is that of back-to-back searches in
which the key inverts all 16 bits at every search. The column "before" gives the clean-clone run
at 6a8bfe3, on the 409-cell netlist with its search flops behind a clock tree; its energy bench
charged each search for only 8 of its 16 key pin changes.

| row | limit | figure (worst) | margin | corners | source | bench | before |
|---|---|---|---|---|---|---|---|
| search_tt | 0 wrong bits | 0 | | tt | extracted slices | search | 0 |
| search | 0 wrong bits, extracted slices | 0 at every corner | | all five | extracted slices | search | 0 |
| miss_delay | ≤ 3 ns, extracted | 2.46 ns (ss); tt 1.56, ff 1.18, sf 2.05, fs 2.01 | 18 % | all five | extracted slice | miss | 2.47 ns (ss) |
| supply_step | 0 wrong searches | 0 | | all five | extracted slice | step | 0 |
| threshold | 150 to 350 mV | tt 242.5 to 259.5 mV, ss 244.7 to 286.1 mV | 18 % (ss, to 350) | tt ss, 30 samples | extracted slice | threshold | the same |
| search_energy | ≤ 12 pJ, key inverting all 16 bits at every search | 11.49 pJ, of it the sequencer 3.22 and the core 8.28 | 4.2 % | tt | flow's netlist with its wire, extracted slices | energy | 11.91 (3.75 and 8.16), 8 key pin changes a search |
| sleep_current | ≤ 25 uA | 8.61 uA with the clock running (6.22 stopped), of it the sequencer 0.14 | 66 % | ff | flow's netlist, extracted slices | sleep | 8.67 |
| wake_time | ≤ 50 ns | 38.6 ns (ss); tt 37.1, ff 36.5, sf 38.2, fs 37.9 | 23 % | all five | flow's netlist, extracted slices | wake | 38.9 (ss) |
| az_stability | ≥ 45 deg | 80.6 deg (ss) | 79 % | all five | extracted slice | azloop | 80.6 |
| sa_startup | ≤ 5 mV | 0.090 mV (ss) | 98 % | all five | extracted slice | startup | 0.090 |
| model_agreement | ≤ 15 % | 1.40 % (sf); tt 0.70, ss 1.35, ff 0.61, fs 0.06 | 91 % | all five | model against the extracted slice | model | 1.40 (sf) |
| seq_bench | 0 failures | 0 | | logic | Icarus | seq | 0 |
| seq_reset | 0 unknown outputs | 0 | | logic | Icarus | seq | 0 |
| flow_setup | ≥ 0 ns | 0.332 ns (slow; fast 1.184) | | slow and fast Liberty | flow's database, OpenSTA | flow | 0.361 |
| flow_hold | ≥ 0 ns | 0.076 ns (slow; fast 0.111) | | slow and fast Liberty | flow's database, OpenSTA | flow | 0.223 |
| flow_route | 0 violations | 0 | | | flow's routed database | flow | 0 |
| search_150mhz (stretch) | 0 wrong bits | 0 | | all five | extracted slices, d_cosim sequencer | search150 | 0 |
| step_150mv (stretch) | 0 wrong searches | 0 | | all five | extracted slice | step | 0 |

The search energy is met with 0.51 pJ to spare. Each key pin change switches that input's two
clkdlybuf4s50_1 hold cells, 62 fJ at tt by the kit's cell netlists (design notes, "Search energy
with the key inverting every bit"), which the input hold of 0.2 ns at the clk pin needs against
the search flops' clock. That clock has no buffer after the sequencer's clk pin: clk drives the
control flops and both clock gates, and the search gate, the kit's dlclkp_4, drives the 32 search
flops. The search operands are cleared through their reset while ready is low, so no gate sits
behind the hold cells. With the clock tree of the run before and a clear through D, the same
searches took 12.78 pJ. The operands registered at the columns and a sequencer of control only,
the next part of the plan, take the operand flops and their hold cells out of the sequencer.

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
| model_threshold | 150 to 350 mV | 229.1 mV (fs) to 266.7 mV (ss), the same before | all five | model: the model's own threshold |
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

Other figures printed by the same run: the clk pin's falling edge to the latched miss 4.03 ns at
ss (tt 2.53, ff 1.92, sf 3.46, fs 3.13; before 4.36 at ss), of it clk pin to eval at phase_gen
1.57 ns at ss (miss, eval driven through clk_buf, eval's route and the netlist's cells, with no
clock buffer before eval's flops; before 1.89); sense trip current 19.6 uA at tt and 6.3 uA at ss
(startup); peak inrush 3.17 mA at ss and 8.40 mA at ff, vddp at most 0.88 mV as sleep falls
(wake); clk pin to the sequencer's clk pin 251 ps at tt, 371 ps at ss and 191 ps at ff (gate,
which has no clk route yet); smallest gap of the edge train 60.9 ps at tt and 39.2 ps at ff
(miss); and at the clk pin an input setup of 2.86 ns at the slow corner (flow; 2.97 ns before). The threshold row took 6 probes in each of
its 60 samples. The search error rate of the model (`make error-rate`, outside CI, model only) is
0 in 3.1e9 searches at tt and at ss, a bound of 9.7e-10 at 95 % at each; it was run on the earlier
slice and not since. The crossings of the ranges (`make crossings`) and the step bench under
mismatch (`make step-mismatch`) were last run on the earlier slice, without the sequencer's wires;
their results are in the design notes. The search bench at 150 MHz on today's 303-cell netlist
with its wires, eight writes and eight keys, run once at each of the five corners outside CI, gave
0 wrong match bits of 64 at every corner; on the earlier 409-cell netlist the latch never opened
in its window at ss and all 64 counted wrong. Writes are still specified at 100 MHz only, and CI's
search150 row runs the sequencer's RTL (design notes, "150 MHz on the 303-cell netlist").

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

The run named above, `.ci/run` on a clean clone with an empty HOME on 2026-12-26, under
`taskset -c 0,1` with the machine's other cores idle, passed in 88 minutes of CI's 120 (two
sign-off runs at once; the rows 77 minutes, the faults 9.1). That is over the 80 minutes aimed at
for two cores, and over the specification's 30. Its run folders' times add up to about 153
core-minutes for the rows, over the 150 aimed at: threshold 22.1, search_cells 21.8, step 21.5,
search 21.2, search150 20.5, wake 16.3, miss 9.2, model 8.7, sleep 4.9, energy 4.6, the rest 1.7.
On two cores each of those times also holds what the run yielded to the sign-off's own
processes, and CPU time was not measured. The longest single run was search_cells at ss, 11.8
minutes; memory was not measured in this run (3.0 GB at most in the run before). The machine ran
slower that day than for the run before: the model bench at tt alone on the idle machine, a bench
this change does not touch, took 99 s of one core, against about 56 s a corner (4.7 core-minutes
for five) in the run at 6a8bfe3, and the faults check, which reruns only the model and gate
benches, took 9.1 minutes against 4.8 in the two-core run at 6a8bfe3, which passed in 61 minutes
in all. The change itself takes devices out of the cell benches (303 cells against 409), and the
energy bench now simulates 105 ns against 95. A 2-core machine whose neighbours load its memory is
slower still: a run under the same taskset with the other six cores busy took 109 minutes (Design
review of the Buscam plan, "Review of the CI-budget landing").
