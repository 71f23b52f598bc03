Design review
=============

The plan was reviewed once before any circuit existed, against the specification, by working
concrete cases through it at the worst corner. A second reading of the plan and the
specification added cases 15 to 19. The review of the layout step added L1 to L5, and the review
of the first landing F1 to F5 with cases 20 to 24 from the same reading. Cases 25 to 29 were met
while building the sense-path model, the sequencer's flow and the benches on its standard cells.
The review of the landed macro added G1 to G7 and cases 30 and 31, the review of the
CI-budget landing H1 to H7, the review of the plan for the periphery P1 to P6, and a reading of
the energy bench E1. Each finding below has
its fix, or the reason for none, and
the bench, row or test that covers it. "State" is the state of the covering check in the last
sign-off run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Kick plate driven through an inverter falls at the start of E, so every match reads as a
       miss at every corner.
     - serious
     - Non-inverting plate driver in ml_slice_core; the plate is low in P and rises with kick.
     - search_tt (any wrong match bit fails) and the threshold row, whose droop must be
       positive. Met: search_tt 0 wrong bits; threshold 244.7 to 286.1 mV at ss, positive.
   * - R2
     - Kick lands on a floating match line, lifts it and moves the threshold to about 440 mV.
     - serious
     - Ordered edge train from eval in phase_gen: AZ opens, kick, precharge ends, search lines
       rise, latch opens. The first cut still lifted the line (design notes, threshold), so
       precharge now ends three stages after the kick.
     - threshold row at tt and ss; the miss bench prints the gaps of the train
       (gap_*_ps). Met: threshold within 150 to 350 mV at tt and ss.
   * - R3
     - Word line falls after the next write's bitlines change at ss and sf, so a word takes the
       next word's data.
     - serious
     - Self-timed word-line pulse from wen in phase_gen, ending inside E.
     - search and search150 at every corner (adjacent words complementary, back to back).
       Met with the extracted slices: 0 wrong bits at every corner at 100 and 150 MHz.
   * - R4
     - Sense inverter too weak at ss and -40 C; auto-zero leaves about 29 mV after P.
     - serious
     - Low-threshold sense devices, trip current at least 2 uA at ss and at most 30 uA at tt.
     - sa_startup at every corner; startup prints trip_ua at every corner. Met: residual at most 0.090 mV (ss); trip current 6.3 uA at ss, 19.6 uA at tt.
   * - R5
     - Threshold measured from a fresh operating point ignores the residual a miss leaves.
     - moderate
     - The threshold bench searches a full miss in the cycle before each probe.
     - threshold row. Met: the threshold row passes.
   * - R6
     - Sequencer clocked in power-down draws about 200 uA at ff.
     - serious
     - Latch clock gate in clk_buf with enable run OR NOT sleep; run falls once power-down is
       complete.
     - sleep_current at ff, clock running and then stopped, with the flow's netlist of the
       sequencer on the kit's cells. Met: 8.61 uA at ff with the clock running (6.22 uA stopped); the sequencer draws 0.14 uA of it.
   * - R7
     - All-miss search near 14 pJ with 60 uA sense inverters and an ungated sequencer.
     - serious
     - Trip-current ceiling, operand registers clocked only for their op, sequencer netlist in
       the energy bench.
     - search_energy at tt with the flow's netlist of the sequencer on the kit's cells. Met:
       11.49 pJ with the sequencer's wires and the key inverting every bit, of which the
       sequencer 3.22 pJ (case 27, H1, E1).
   * - R8
     - ready a cycle after awake puts the first result at about 48 ns of 50 ns.
     - serious
     - ready rises with wake2, first search sampled at edge 3, AZ closed from vddp up.
     - wake_time at every corner; sequencer testbench checks the edges. Met: 38.6 ns at ss, the worst corner; sequencer bench 0 failures.
   * - R9
     - Header leakage at ff and a trickle device that is too weak at ss or gives 20 mA at ff.
     - moderate
     - Header at L = 0.18 (the 0.15 bin leaks about 200 times more at ff and 100 C), trickle
       of 40 um.
     - wake bench prints inrush_ma at every corner; sleep bench prints idd_core_ua at ff.
       Inrush 3.4 mA at ss and 8.4 mA at ff, inside 3 to 15 mA.
   * - R10
     - Clock stopped right after sleep rises leaves eight biased sense inverters on (0.8 mA).
     - serious
     - Entry takes three edges; the datasheet requires three clock cycles after sleep rises.
     - sleep bench, clock running and then stopped after entry, higher current printed.
       Met: see R6.
   * - R11
     - AZ loop loses phase margin at ff, where gm is about 50 times that at ss.
     - serious
     - Transmission gate sized with the inverter.
     - az_stability at every corner. Met: at least 80 deg at every corner; ss binds, not ff.
   * - R12
     - Latch on vdd with vddp inputs leaks in power-down; a bare NAND clamp reads all words hit.
     - serious
     - Latch on vddp; NAND2 with awake controlling and an inverter on vdd, so match is 0.
     - sleep bench counts match outputs that are not 0 (nonzero_matches). Met: 0 match outputs high in power-down at ff.
   * - R13
     - Search right after a write with the word line still high disturbs the written word.
     - serious
     - Self-timed word-line pulse of R3.
     - search bench searches in the cycle right after the last write. Met at every corner.
   * - R14
     - An asynchronous release needs a synchronizer and puts the first result at about 47 ns.
     - moderate
     - sleep is synchronous, stated in the datasheet; trickle sized for 6.7 ns at 150 MHz.
     - wake_time at every corner; search150 also wakes the macro. Met: wake within 38.6 ns at every corner; search150 0 wrong bits (d_cosim sequencer; see case 31).
   * - 15
     - Threshold bisection draws new mismatch at every probe, so the spread is understated.
     - serious
     - Checked, not needed: the kit's mismatch draws repeat at every reset in a sample's run.
     - the threshold post script prints vm_spread_mv, the spread of the auto-zeroed trip point
       over the probes of one sample. Met: vm_spread_mv 0 in all 60 samples (row threshold_probe_mismatch).
   * - 16
     - In back-to-back searches the next key reaches the search lines before the latch closes.
     - serious
     - Key and care latches in sl_driver, transparent only while sl_en is low.
     - miss bench changes key_q at the edge where eval falls after a match; search_hold runs
       the search on the flow's netlist at ss and ff with every input changing 0.2 ns after the
       clk pin's edge. Met: held_match 0 at every corner, search_hold 0 wrong bits.
   * - 17
     - A one-cycle low on sleep stops the clock with the trickle header left on.
     - serious
     - run rises with wake1 at the first edge that samples sleep low and falls only after both
       headers are off.
     - sequencer testbench (seq rows) and the gate bench with clk_buf. Met: sleep_pulse 0 at every corner; sequencer bench 0 failures.
   * - 18
     - The miss-delay row needs the extracted slice, but its bench keeps the schematic.
     - serious
     - The drawn ml_slice4 replaces words 0 to 3 in every macro bench, and the tested word sits
       on its slice 1 in the miss, step and threshold benches.
     - miss_delay on the extraction at every corner. Met: 2.47 ns at ss, eval from the clk pin.
   * - 19
     - Inputs bypass the clock buffer, so the macro needs a hold time that nothing covers.
     - moderate
     - Input setup and hold are defined at the clk pin in the datasheet; the flow's constraints
       take clk_buf's delay as the clock's source latency and time the inputs from the pin.
     - flow_setup and flow_hold; search_hold. Met: see F5.
   * - L1
     - MIM bottom plates of different nets (Cc's ML plates around Ck's kick plate) closer than the
       kit's 1.2 um plate spacing; a dummy on the sense net would add a device and about 12 fF.
     - serious
     - Every unit, dummies too, on its own metal-3 plate at a 2.88 um pitch, ML plates joined in
       metal 1 through metal-2 pads; dummies short top to bottom plate and tie to vss.
     - drc and lvs of signoff/ml_slice4.toml. Met: DRC 0 in the KLayout and Magic decks, LVS matched.
   * - L2
     - The drawn block's schematic view holds only instances, so its subcircuit is missing.
     - serious
     - The schematic view lists spice/ml_slice4.sp with spice/ml_slice_core.sp; ml_slice4's
       configuration runs before the macro's.
     - lvs of signoff/ml_slice4.toml. Met: LVS matched; make test runs it first.
   * - L3
     - A layout fault without a build step, a clean clone without its GDS, and a circuit fault
       in a block that no bench simulates any longer.
     - serious
     - make draws the GDS; fault_layout (a missing via3 on the sense input) has build = "make
       layout"; fault_circuit patches clk_buf, which the gate bench simulates as a schematic.
     - faults check of both configurations. fault_layout caught by lvs; fault_circuit caught by
       sleep_pulse.
   * - L4
     - Taking miss-delay time out of the edge train brings back the lifted match line.
     - serious
     - The three stages from the kick to the end of precharge are kept; the time came out of the
       latch, the isolation NAND, the search-line drivers and the first chain stage, which sets no
       gap (design notes, miss delay on the extracted slice).
     - threshold row at tt and ss; the miss bench's gaps at ff. Met: see cases 20 and 24.
   * - L5
     - --at cannot cross the passive corners against the process corners.
     - moderate
     - Crossing corners in signoff/crossings/buscam_crossings.toml, which CI does not run.
     - make crossings, recorded in the design notes. Every row the block benches carry met at
       every crossing.
   * - F1, 20
     - Miss delay 2.58 ns at ss on the schematic, 2.71 ns on the first extraction, against a
       2.4 ns design target.
     - moderate
     - Wider latch input and isolation NAND, wider search-line drivers, a fast first chain stage,
       wider precharge.
     - miss_delay on the extracted slice at every corner. Met: 2.47 ns at ss, eval from the clk pin.
   * - F2
     - No supply step ends as AZ opens or just before the latch closes.
     - serious
     - Steps that end at the AZ-open edge and 0.7 ns before the latch closes, up and down, match
       and miss, landed on edges the deck measures at its corner.
     - supply_step and step_150mv at every corner. Met: 0 wrong searches.
   * - F3
     - Mismatch never meets a supply step.
     - moderate
     - The step bench with 30 fixed-seed samples at tt and ss, once outside CI.
     - make step-mismatch, recorded in the design notes. 0 wrong searches in every sample.
   * - F4
     - The README described idle bitlines as all high.
     - minor
     - The README and the line benches' comments describe them as they are.
     - review of the text. Corrected.
   * - F5
     - Input hold of 1.0 ns at the clk pin is longer than a chip's flip-flops hold their outputs.
     - moderate
     - clk_buf's delay as the clock's source latency, inputs timed from the clk pin and held
       0.2 ns, hold repaired on the inputs by the flow (case 28).
     - flow_hold and search_hold. Met: hold slack 0.076 ns, the flow's input hold at the pin at
       most 0.124 ns against the datasheet's 0.2 ns; search_hold 0 wrong bits at ss and ff,
       with the sequencer's wires and hold cells that the slow Liberty does not overstate (H1).
   * - 21
     - Sense input capacitance 53 fF at ss on the schematic against the 50 fF budget.
     - minor
     - None: the extraction adds about 11 fF at tt, so the budget stays missed, but it only sets
       settling and the kick. The start-up residual and the AZ margin on the extraction and the
       steps show that neither binds.
     - sa_startup, az_stability, supply_step. Met: residual 0.090 mV and margin 81 deg at ss.
   * - 22
     - Gap from sl_en to lat at ff 38 to 40 ps on the schematic against the 40 ps budget.
     - minor
     - None needed on the extraction; the latch only has to open after the search lines rise.
     - the miss bench's gap_min_ps at ff. 38.0 ps on the extraction.
   * - 23
     - The kick lifts the ML by 69 mV at ss on the extraction, because precharge at ss and
       -40 C cannot pull it back before it turns off; threshold 290 mV without mismatch.
     - moderate
     - Precharge 4.5 um with a 2.25 um dummy; the plate driver was tried and left as it was.
     - threshold row at ss. Met: 244.7 to 286.1 mV, mean and 3 sigma of 30 samples.
   * - 24
     - Threshold margins on the extraction against the 180 to 320 mV design target.
     - moderate
     - As case 23.
     - threshold row at tt and ss. Met: tt 242.5 to 259.5 mV, ss 244.7 to 286.1 mV.
   * - 25
     - In power-down the operands that the last search left high on key_q and kcare_q drive the
       collapsed vddp through the search-line drivers' input transmission gates: 111 uA at ff.
     - serious
     - The sequencer clears key_q and kcare_q at the edge that first samples sleep.
     - sleep_current on the standard-cell netlist; the sequencer's bench checks the clear. Met:
       see R6.
   * - 26
     - The threshold bench read the droop past the latch's closing, where the falling kick
       plate dips the still floating line, 3 to 5 mV after the decision.
     - minor
     - The droop window ends where eval starts to fall.
     - the droop script's test with a dip after the decision; the threshold row. Met.
   * - 27
     - The sequencer's share of an all-miss search is 2.2 pJ against an aim of 0.8 pJ.
     - minor
     - None: the 32 key and kcare flops, clocked on every search, take 1.48 pJ by the kit's
       Liberty alone. Port buffers were left out and hold cells cut from 215 to 169.
     - search_energy at tt. Met with the sequencer's share in it: see R7.
   * - 28
     - With one session for both corners, a min and a max source latency time hold at fast
       with the slow corner's clk_buf delay, and the fast figure alone leaves hold at slow short.
     - moderate
     - The flow takes the fast figure with a 0.1 ns hold margin; the sign-off STA loads each
       corner alone with its own figure.
     - flow_hold. Met: see F5.
   * - 29
     - A macro bench with the sequencer's cells takes about 5.5 GB in ngspice, and the sign-off
       starts the energy, sleep and five wake runs together: 38 GB on a 23 GB machine.
     - serious
     - make test runs the sign-off with as many runs at once as the free memory holds with 4 GB to
       spare (one per 3.5 GB, at most one per core), and the sequencer's cells sit on model cards
       (2.8 GB a run, G7).
     - the clean-clone CI run in the README.
   * - G1
     - The only planted fault that moves a model figure patches the layout script, so it is a
       second layout fault, and the configuration has one circuit fault.
     - moderate
     - The kick-unit patch is named fault_layout_kick_unit. Precharge ending one, two and three
       stages earlier against the kick gave 263, 292 and 320 mV at tt, inside the window, because
       the model's kick is the drawn Ck over Cc. The model now prints its figures whatever the
       order of the edges (H7), and fault_circuit_model releases phase_gen's AZ gate from d5 in
       place of d1, so AZ opens after the kick (design notes, "Circuit fault for the model row").
     - fault_circuit_model, aimed at model_agreement: single model-bench runs with the patch read
       105.6 to 278.4 % at the five corners in the faults check, caught.
       fault_layout_kick_unit is caught by model_threshold at every corner (62 to 92 mV).
   * - G2
     - The model's measurement functions have no tests: cc as the sum of two steps, the plate
       coupling's sign, the lift's sign and the transistor threshold from the miss edge alone all
       pass the tests.
     - moderate
     - Typed-in waveforms with known Cc, Ck, input capacitance, lift and time constant, each
       figure within 1 % with its sign, a whole fit with the simulator replaced, and truncated
       runs that must fail.
     - tests/test_model_measure.py; each of the four slips, applied to a copy, fails at least one
       test. Met.
   * - G3
     - delay.py's main prints its own maximum while the tests cover a function main never calls;
       droop.py's spread passes as last minus first; flow_bench.py's parser has no tests; an unset
       SIGNOFF_DIR falls back to the current folder.
     - moderate
     - main takes worst_miss_delay; the parsers take text; an unset SIGNOFF_DIR fails.
     - tests through main with the larger value first and second, typed-in STA and route logs in
       tests/cases (a missing count and a disagreeing report fail). Met.
   * - G4
     - Fast and hot at low supply (ff, 1.62 V, 100 C) and slow and hot at low supply are not among
       the crossings, and the last crossings run predates the threshold's droop window.
     - moderate
     - Both crossings added (ff_low_hot, ss_low_hot) and make crossings rerun on the landed
       design.
     - make crossings, outside CI; results in the design notes, "Crossings of the ranges".
   * - G5
     - The threshold bisection's last step is 6.1 mV of droop, so 30 samples fall on three values.
     - moderate
     - A search of 0.6 to 1.53 V of bench step, 139 to 376 mV of droop, to a bracket under
       1 mV; the figure is the last bracket's middle, and the post script fails a bracket over
       1 mV. The first probe's sense level now places a 26 mV window that five halvings close.
     - threshold row at tt and ss, brackets 0.80 to 0.82 mV, 6 probes a sample. Met: tt 242.5 to
       259.5 mV, ss 244.7 to 286.1 mV, 30 samples each, no longer on a grid.
   * - G6
     - eval reaches phase_gen 2.78 ns after the clk pin's falling edge at ss with a 0.72 ns edge in
       the flow's netlist, while the miss bench drives it with 150 ps edges.
     - serious
     - eval and wen carry their load in the SDC (58 and 62 fF), and a post-tree hook sizes their
       buffers (buf_8). The miss bench drives eval from the clk pin through clk_buf and the
       netlist's cells, and prints the clk pin to latched miss time.
     - miss bench at every corner: delay_ns (row 2) and clk_to_miss_ns, 4.03 ns at ss with the
       clk route. Met.
   * - G7
     - 290 CPU-minutes and 5.5 GB for each standard-cell macro run: about 2.5 hours on a 2-core
       machine against CI's 2, and four runs killed for memory with other work beside them.
     - serious
     - The benches with forced contents start by uic (their operating point took two thirds of
       each run), the sequencer's FETs sit on model cards (2.8 GB a run), and the job count keeps
       4 GB free.
     - the clean-clone CI run in the README; tests/test_fet_cards.py holds every card to the
       kit's device within 0.1 % at all five corners.
   * - 30
     - Documents from several runs: stale wake and inrush figures in this table, CI aimed at
       45 minutes where the specification says 30, a threshold range in the datasheet that matches
       no run, a power-down table with no source, a layout section without the word's area, and
       rsync installed by CI with nothing using it.
     - minor
     - The README, the datasheet and this table take their figures from one sign-off run at
       HEAD; rsync is no longer installed. The sequencer's supply on the bench's X line stays
       vdd_seq, since ngspice drops a node at position 100 or later that is also a .param name.
     - the README's results table and its run.
   * - 31
     - At 150 MHz the search150 bench's d_cosim sequencer gives wen at the clock's edge, while the
       flow's netlist gives it about 1.7 ns later at ss, so the word-line pulse may end after the
       next rising edge. A one-off run of that deck on the sequencer's cells at ss gave 2 wrong
       match bits of 64 (words 2 and 6).
     - moderate
     - None yet: writes are specified at 100 MHz only; 150 MHz is a stretch figure.
     - search_hold covers writes on the cells at 100 MHz (ss and ff, met). Outside CI, the deck
       on the 303-cell netlist gave 0 wrong bits at all five corners (design notes, "150 MHz on
       the 303-cell netlist").
   * - H1
     - The macro benches join the sequencer's netlist straight to the core: none of its 1.32 pF
       of SPEF wire (424 nets) and none of the route loads that its SDC sets on its outputs is
       simulated, so the energy row reads low.
     - serious
     - One capacitor a net, its SPEF total, in the sequencer's netlist; the SDC's loads on the
       sequencer's pins and eval's route between clk_buf and its clk pin in every macro bench
       and in the miss bench; make stops when the typed loads differ from the SDC.
     - search_energy (row 5). Met: 11.49 pJ against 12, of it the sequencer 3.22 and the
       core 8.28, with the key inverting every bit (design notes, "The sequencer's wires in the
       macro benches", and E1);
       tests/test_seq_cells.py and tests/test_macro_benches.py hold the generators to it. With
       the wires search_hold first failed at ss (12 wrong bits) and wake_time at ss (the first
       search wrong); the flow's hold cells are now clkdlybuf4s50, and both are met (design
       notes, "Input hold at ss with the sequencer's wires").
   * - H2
     - The forced-contents check reads one node a word 0.05 ns into a uic run, a node that five
       words force to 0 V, the level a lost .ic also leaves; vddp before the wake is judged by
       nothing.
     - serious
     - A node forced high and one forced low in every forced word, read at the start of the
       measured window, and no main figure unless all hold; wake_ns only with vddp under 10 mV
       as sleep falls.
     - energy, sleep, wake, miss, step and threshold print forced_errors and withhold their
       figure; tests/test_macro_benches.py. Met: forced_errors 0 in every run; a scratch copy
       with one forced node's .ic left out printed no search_pj (design notes, "Forced starts
       that can fail").
   * - H3
     - The stretch row runs an ideal sequencer: search150 runs the RTL by d_cosim, where wen
       comes at the falling edge with a 150 ps edge; on the sequencer's netlist wen comes about
       1.7 ns later at ss and the same search wrote 2 bits wrong.
     - moderate
     - Not fixed here. The plan for operands and phases at the array gates eval and wen at the
       array from clk_buf's branch, and puts search150 on the sequencer's netlist at every
       corner, with search_hold also at sf.
     - Open in CI, where search150 still runs the RTL. Outside CI, the deck on the 303-cell
       netlist gave 0 wrong bits at all five corners (case 31).
   * - H4
     - The kick-unit fault is caught only through a coarse bisection: with a bisection under 1 mV
       two probes 0.7 mV apart latched out of order, the model stopped before printing
       threshold_mv, and a run that stops is no catch.
     - moderate
     - The model prints threshold_mv from its own terms before it reads the probes; a bracket
       whose probes latched out of order names them and gives no threshold_error_pct; the
       bisection is ten halvings, its last bracket under 0.5 mV and never over 1 mV.
     - tests/test_model.py and tests/test_model_measure.py (typed-in probes, crossed, one-sided
       and wide brackets). The kick-unit fault, single model-bench runs: 62 to 92 mV at the five
       corners, with a crossed pair at tt (design notes, "Model figures whatever the probes and
       the edge order").
   * - H5
     - The worst pick of the edge train is untested on a falling gap: gap_min_ps passes every
       test as the smallest rising gap alone.
     - minor
     - A typed-in edge train whose smallest gap is a falling one.
     - tests/test_delay.py, through the post script's main with --train (falling 30.0 ps against
       a rising 35.0 ps).
   * - H6
     - capm.10 (capm must not straddle nwell, diff, tap, poly, li1 or met1) is in neither of the
       sign-off's DRC decks, and ml_slice4's MIM rows sat over the slices' devices.
     - serious
     - layout/capm10.py, the rule alone as the kit's older KLayout deck codes it, runs on every
       drawn block in make test before the sign-off and fails on any edge; ml_slice4 redrawn with
       Cc and Ck as cap_mim_m3_2 over a metal-3 vss plane, in the same unit row with dummies.
     - make capm10 in the CI run: 0 edges on ml_slice4, against 512 flattened (128 a slice cell
       placed four times: li 51, poly 43, met1 19, diff 15) before; tests/test_capm10.py; the
       pending row capm10_decks for the decks' gap.
   * - H7
     - The model stops where it should fail: with both halves of the AZ gate released after the
       kick it stopped on the edge order and printed nothing, so no phase_gen slip could be a
       caught fault.
     - moderate
     - The model prints the order of edges it found and both figures in any order, its terms read
       as it defines them; a threshold beyond the probe range gives the error against the range's
       end as a bound.
     - tests/test_model_measure.py (AZ opening inside and after the kick's window, edge order
       lines); fault_circuit_model (G1).
   * - P1
     - A cap_mim_m3_1 decap over 6 um word rows has a match line, a word line, rails and gates
       under each edge, against capm.10.
     - serious
     - The decap as cap_mim_m3_2 over a metal-3 vss plane drawn in each block below it, as
       ml_slice4 now draws its own Cc and Ck.
     - ml_slice4 in this landing (H6); the word row's plane and the decap come with the drawn
       array and the periphery, whose plans carry them.
   * - P2
     - The decap belongs to no leaf block: header.sp holds its seven units, so a drawn header
       fails LVS, and without them no bench has the decap.
     - moderate
     - The decap as its own drawn leaf with its own schematic; the metal-3 planes belong to the
       blocks below.
     - Later part of the plan: the periphery drawn. Until then header.sp keeps its units and the
       benches that hold the header simulate them.
   * - P3
     - Once clk_buf or phase_gen is drawn, a circuit fault that patches its schematic fails LVS
       but moves no row.
     - moderate
     - A circuit fault in a drawn block patches the schematic and the drawing script alike
       (build = "make layout").
     - Later part of the plan: the periphery drawn. fault_circuit and fault_circuit_model patch
       schematic blocks, which the benches still simulate as schematics.
   * - P4
     - A Liberty from the flow's STA disagrees with the transistors (the kit's ss Liberty about
       twice as slow as SPICE on these cells).
     - moderate
     - Setup and hold characterised on the macro at the top level, or the difference listed with
       its reason.
     - Later part of the plan: the top level and its views.
   * - P5
     - Straight straps need pin sides: the flow puts the sequencer's pins on any edge.
     - moderate
     - Pin-side and pin-order constraints before the top-level script.
     - Later part of the plan: operands and phases at the array, a sequencer of control only
       with its pins on the edge that faces the array.
   * - P6
     - The area budget left out the sequencer: its 140 by 140 um die would make the macro about
       34,600 um2, 1.6 times the standard-cell core it replaces.
     - serious
     - Operands registered at the columns, a sequencer of control only, an area budget of
       17,000 um2.
     - Later part of the plan: operands and phases at the array.
   * - E1
     - The energy bench counts 8 of each search's 16 key pin changes: 11.91 pJ read, 12.78 pJ drawn.
     - moderate
     - Whole steady-state cycles; operands cleared through reset; no clock buffer before the search flops.
     - search_energy: 11.49 pJ at tt. Met.
