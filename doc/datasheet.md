# Buscam datasheet

Buscam is a ternary CAM hard macro of 8 words by 16 bits on sky130A, with one search or one
write per cycle of a 100 MHz clock. A search compares a 16-bit key, with a care bit per column,
against every word and returns one match bit per word. A stored X matches either key bit, and a
masked key column matches every word. The contents are kept in power-down, with the periphery's
rail switched off, and the macro wakes up in under 50 ns.

Each match line is sensed by an auto-zeroed CMOS inverter coupled to the line through a MIM
capacitor of seven unit cells. A kick capacitor of one unit, switched at the start of evaluate,
sets the miss threshold at about vddp · Ck / Cc: 229 to 270 mV of match-line droop over the five
corners without mismatch (the model bench's transistor bisection on the extracted slice), and
213 mV at the lowest crossing of the ranges (ff, 1.62 V, 100 C; a run on the earlier slice, before
its MIM rows moved over the metal-3 plane).

Every figure below names the run that made it and its source: the extracted layout of the drawn
slices (words 0 to 3, and the slice under test in every line bench), the schematic with estimated
wire loads (the rest of the analog macro), the flow's netlist of the sequencer on the kit's
standard cells, or the sense-path model. The sign-off run is `.ci/run` on a clean clone, named in
the README with its date and time.

## Pins

| pin | dir | width | levels and range | meaning |
|---|---|---|---|---|
| clk | in | 1 | CMOS, 0 to vdd; 200 ps edges through 50 Ohm as benched | clock, up to 100 MHz (150 MHz shown as a stretch figure); inputs are sampled at its rising edge |
| rst_n | in | 1 | CMOS | asynchronous reset, active low; reset leaves the macro powered down |
| sleep | in | 1 | CMOS | power-down request, synchronous like every other input |
| op | in | 2 | CMOS | 0 idle, 1 search, 2 write, 3 ignored; taken only while ready is high |
| addr | in | 3 | CMOS | word to write |
| data, care | in | 16 | CMOS | value to write; care 0 stores X |
| key, kcare | in | 16 | CMOS | search key; kcare 0 masks the column |
| match | out | 8 | CMOS, 0 to vdd, benched into 10 fF | one bit per word, 1 on a hit; 0 throughout power-down |
| ready | out | 1 | CMOS, flow load 10 fF | the macro takes an op at the next rising edge |
| vdd, vss | supply | | 1.62 to 1.98 V | always on; the header makes the periphery's rail vddp from vdd |

CMOS inputs are the kit's standard-cell gate inputs (the sequencer) or, for clk, an inverter of
clk_buf sized for under 12 fF of switched capacitance.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 100 C |
| clock frequency | | 100 MHz | 100 MHz (150 MHz stretch, searches only) |
| clock duty cycle | | 50 % | |
| clock and input edges at the pins | | 200 ps | |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors),
ff (1.98 V, 100 C, low), sf (1.62 V, -40 C) and fs (1.62 V, 100 C).

Writes are specified at 100 MHz only. At 150 MHz the search bench on the sequencer's
standard-cell netlist with its wires, eight writes and eight keys, gave 0 wrong match bits at
every corner (one run a corner outside the sign-off, design notes). The 150 MHz stretch figures
below come from the sequencer's RTL, whose outputs change at the clock
edge.

## Operation

A search sampled at rising edge n evaluates in the low half of cycle n. Its match bits are
latched when eval falls at edge n + 1 and hold until the next search evaluates, so they are
read in the high half of cycle n + 1 or later (every bench reads them 0.3 of a cycle after edge
n + 1). During a search's evaluate phase the outputs of a missing word fall from 1 to 0, so they
must not be read then.

A write sampled at edge n writes the whole word in cycle n, through a self-timed word-line pulse
that starts at the falling edge and ends inside the same cycle. A search may follow in the next
cycle.

## Timing at the clk pin

Setup and hold are given at the clk pin, so they include clk_buf's delay to the sequencer's clock
(251 ps at tt, 371 ps at ss, 191 ps at ff, gate bench, schematic, without the clk route that the
macro benches put after it) and the sequencer's clock gates. The search flops take their clock from
the search gate with no buffer between, and the other flops from the clk pin.
The match outputs are timed from the clk pin's falling edge, which starts the search's evaluate
phase through the sequencer's eval flops, its buf_8 driver and 280 um of route to phase_gen.

| parameter | value | source |
|---|---|---|
| input setup before clk rising | 2.86 ns | flow bench, OpenSTA at the slow corner with 5 % derate, constrained at 150 MHz |
| input hold after clk rising | 0.2 ns | datasheet figure; the flow repairs hold for an input changing 0.2 ns after the edge with clkdlybuf4s50_1 hold cells, two on each key and kcare input; search_cells, single runs at ss and ff (the flow's netlist on the kit's SPICE with its SPEF wire, schematic blocks, extracted slices), gives 0 wrong bits with inputs changing 0.2 ns after the edge |
| clk falling to eval at phase_gen | 1.57 ns (ss), 0.97 ns (tt), 0.74 ns (ff) | miss bench, clk_buf, eval's route to the sequencer's clk pin and the netlist's cells on the kit's SPICE, schematic |
| clk falling to a latched single-bit miss | 4.03 ns (ss), 2.53 ns (tt), 1.92 ns (ff), 3.46 ns (sf), 3.13 ns (fs) | miss bench, extracted slice |
| match valid after the rising edge that samples the search, 100 MHz | 9.03 ns, 0.97 ns before edge n + 1 (ss) | half period plus the row above |
| match valid after the rising edge that samples the search, 150 MHz | 7.37 ns, 0.70 ns after edge n + 1 (ss) | half period plus the row above |
| search to match read | 0.3 cycle after edge n + 1 | search benches, every corner |

The search_hold row runs the whole-macro search on the flow's netlist at ss and ff with every
input changing exactly 0.2 ns after each clk pin edge, including back-to-back keys that differ in
every bit: 0 wrong match bits.

## Power-down and wake-up

Raising sleep powers the periphery down: the edge that samples it drops ready, clamps the match
outputs to 0 and clears the registered search key, the next edge turns both header stages off,
and the one after stops the sequencer's clock. The clock must run for three cycles after sleep
rises so that the entry completes. After that the clock may stop or keep running.

Lowering sleep just after a rising edge (edge 0) wakes the macro: edge 1 turns the trickle header
on, edge 2 the main header and raises ready, and the first op is sampled at edge 3. The clock
restarts by itself at edge 1 through the clock buffer's gate. If sleep rises again during wake-up
the macro returns to power-down, and a low on sleep that no rising edge samples has no effect.

| figure | value | source |
|---|---|---|
| clock cycles after sleep rises, before the clock may stop | 3 | sequencer's bench (Icarus) and the sleep bench |
| power-down current, clock running, ff, 1.98 V, 100 C | 8.61 uA, of it the sequencer 0.14 uA | sleep bench, flow's netlist, extracted slices |
| power-down current, clock stopped, ff, 1.98 V, 100 C | 6.22 uA | sleep bench, flow's netlist, extracted slices |
| match outputs in power-down | 0 at every read | sleep bench (nonzero_matches = 0) |
| sleep falling to the first correct search | 36.5 ns (ff) to 38.6 ns (ss) | wake bench, flow's netlist, extracted slices |
| peak supply current during wake | 3.0 mA (sf) to 8.4 mA (ff) | wake bench, flow's netlist, extracted slices |
| vddp when the wake starts | under 1 mV | wake bench |

## Specification

From the sign-off run named in the README (`.ci/run` on a clean clone, commit 882ec63). Min,
typical (tt) and max are over the five corners where the row is judged at all five.

| row | condition | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| search (8 keys after 8 writes), wrong match bits | 100 MHz, every corner | 0 | 0 | 0 | 0 | extracted slices, d_cosim sequencer |
| single-bit miss, evaluate edge to latched output | every corner | 1.18 ns (ff) | 1.56 ns | 2.46 ns (ss) | 3 ns | extracted slice |
| searches through 100 mV supply steps, wrong | 0.5 ns edges, every corner | 0 | 0 | 0 | 0 | extracted slice |
| miss threshold, mean ± 3 sigma of 30 samples | tt and ss | 242.5 mV (tt) | 242.5 to 259.5 mV | 286.1 mV (ss) | 150 to 350 mV | extracted slice |
| search energy, every word missing, the key inverting all 16 bits at every search | tt, 100 MHz, back-to-back searches | | 11.49 pJ | | 12 pJ | flow's netlist with its SPEF wire, extracted slices |
| power-down current, contents kept | ff, 1.98 V, 100 C | | | 8.61 uA | 25 uA | flow's netlist, extracted slices |
| wake, sleep falling to first correct search | every corner | 36.5 ns (ff) | 37.1 ns | 38.6 ns (ss) | 50 ns | flow's netlist, extracted slices |
| AZ loop phase margin | every corner | 80.6 deg (ss) | 90.2 deg | 92.6 deg (sf) | at least 45 deg | extracted slice |
| sense start-up residual | every corner | | 0.0001 mV | 0.090 mV (ss) | 5 mV | extracted slice |
| model against transistors, miss threshold | every corner | 0.06 % (fs) | 0.70 % | 1.40 % (sf) | 15 % | model, extracted slice |
| search at 150 MHz, wrong match bits (stretch) | every corner | 0 | 0 | 0 | 0 | extracted slices, d_cosim sequencer |
| searches through 150 mV steps (stretch) | every corner | 0 | 0 | 0 | 0 | extracted slice |

Other figures of the same run:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| sense trip current per slice (uA) | 19.6 | 6.3 | 36.7 | 8.1 | 16.9 |
| smallest gap of the search edge train (ps) | 60.9 | 79.2 | 39.2 | 84.3 | 78.8 |
| peak inrush at wake (mA) | 5.5 | 3.2 | 8.4 | 3.0 | 4.9 |
| clk pin to the sequencer's clk pin, no clk route (ps) | 251 | 371 | 191 | 317 | 308 |
| clk pin falling to eval at phase_gen (ns) | 0.97 | 1.57 | 0.74 | 1.40 | 1.13 |
| eval's edge at the sequencer's pin, 20 to 80 % (ps) | 91 | 152 | 79 | 161 | 89 |
| clk pin falling to latched miss (ns) | 2.53 | 4.03 | 1.92 | 3.46 | 3.13 |

The search energy is measured over two whole cycles of back-to-back all-miss searches in which
the key inverts all 16 bits at every search, so each search is charged for its own 16 key pin
changes. The sequencer's share is 3.22 pJ, the core's 8.28 pJ, and the sequencer's share of the
power-down current 0.14 uA (clock running). Every macro bench of this run carries the
sequencer's SPEF wire (one capacitor a net, 1.20 pF in all), the route loads of its SDC on its
pins and eval's route between clk_buf and its clk pin; the gate bench, which gives the clk pin to
the sequencer's clk pin above, has no such route yet.

## Sense-path model

The model writes the miss threshold in match-line droop as

    dV_th = (vddp · Ck + q_res) / Cc + lift

where q_res holds the AZ switch's injection as AZ opens, the later phase edges, the AZ residual and
the charge from the auto-zero level to the level where the latch decides, and lift is the line's
rise from the kick. Each term is fitted at each corner from short runs of the extracted slice by
the model bench, which then compares the model with a transistor bisection of the same slice.
Terms are in mV of line droop.

| corner | model | transistors | error | kick | lift | injection | edges | residual | decision | noise rms (estimate) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 252.2 | 253.9 | 0.70 % | 260.4 | -5.5 | -6.9 | 6.0 | 0.4 | -2.2 | 0.58 |
| ss | 266.7 | 270.4 | 1.35 % | 235.7 | 23.1 | -7.2 | 5.5 | 1.7 | 8.0 | 0.45 |
| ff | 260.5 | 262.1 | 0.61 % | 285.6 | -15.8 | -5.9 | 6.8 | -0.3 | -9.8 | 0.76 |
| sf | 250.6 | 254.1 | 1.40 % | 238.1 | 15.0 | -11.9 | 5.9 | 0.7 | 2.8 | 0.50 |
| fs | 229.1 | 229.2 | 0.06 % | 232.1 | -10.1 | -1.1 | 5.0 | 3.5 | -0.3 | 0.68 |

The noise is an estimate, because ngspice's devices are silent in transient: it comes from a
`.noise` run at the decision level, integrated from about 100 MHz to 100 GHz and referred to the
line, with the AZ switch's sampled kT/C added.

Error-rate record (`make error-rate`, model only): random keys and contents with a fixed seed,
one 100 mV supply step with 0.5 ns edges at a random phase of every search, and Gaussian noise of
the fitted rms. No search of 3.1e9 was wrong at tt or at ss, which bounds the model's search
error rate by 9.7e-10 at 95 % confidence at each corner. The record was run on the model fitted
to the earlier slice, before its MIM rows moved over the metal-3 plane, and not since. It holds no
mismatch; the threshold row covers that on the transistors.

## Layout

The four match-line slices of words 0 to 3 are drawn as one block, ml_slice4, 28.8 by 24 um
(691.2 um²), at the 6 um pitch of the array's word rows. Each slice's Cc and Ck are one row of
identical cap_mim_m3_2 units (metal 4 and 5) with the kick unit among them and a dummy at each
end, over a metal-3 vss plane across the four slices, so that no MIM edge crosses a device layer
(the kit's capm.10 rule, checked by `layout/capm10.py` since the sign-off's decks leave it out).
The redrawing kept the block's size. The word rows are not
drawn yet. Their wire loads are estimated on a cell of 7.5 by 6 um, so a word row would take about
120 by 6 um (720 um²) and the eight words about 5,760 um², beside two slice blocks of 691.2 um²
each. The slices of words 4 to 7 and the periphery are not drawn either. The sequencer has been
placed and routed by the flow (140 by 140 um die), whose LVS is not run because the flow's
`make lvs` fails as installed.

| block | size | area | source |
|---|---|---|---|
| ml_slice4, words 0 to 3 | 28.8 by 24 um | 691.2 um² | drawn, ml_slice4.area_um2 of the sign-off |
| word row, 16 cells | about 120 by 6 um | about 720 um² | estimate, 7.5 by 6 um a cell |
| array, 8 words | about 120 by 48 um | about 5,760 um² | estimate |
| sequencer | 140 by 140 um | 19,600 um² | the flow's die |

![ml_slice4](ml_slice4.png)

## Curves

Drawn by `scripts/plot_datasheet.py` from the waveforms of the sign-off run named in the README
(extracted slice; the wake plot with the sequencer on the flow's netlist).

![Single-bit miss at tt](miss_tt.png)

![Threshold probes at tt](threshold_tt.png)

![Threshold of 30 mismatch samples at ss](threshold_ss.png)

![Supply steps at ss](step_ss.png)

![Wake-up at ss](wake_ss.png)
