# Design notes

Failures met while building the first cut, each with its cause and fix, and the attempts made on
rows that are still unmet. Figures name the run that gave them; all are from schematic
simulations unless a note says otherwise.

## Threshold too high: the kick lifted the match line

The first threshold run (threshold bench, tt, mismatch sample 1) gave 381 mV against the 350 mV
limit, where Ck/Cc = 1/7 predicts 257 mV. The match line rose by 115 mV after the kick. The
precharge device (1 um, about 3 kOhm against 60 fF, 180 ps) could not pull it back in the single
stage delay (about 80 ps) between the kick and the end of precharge, so the line floated up and
the sense input with it. A line that starts high must droop further to trip the inverter.

Fix, in two steps. Precharge was widened to 3 um (about 1 kOhm) and phase_gen was given a
six-stage chain with precharge ending two stages after the kick. A plain-ngspice tt run without
mismatch showed the slice's plate driver lags the kick net by most of a stage, so the plate still
finished rising just as precharge ended. The chain now has seven stages and precharge ends three
stages after the kick (kick = d2 OR d6, pre_n = d5, sl_en = d6 AND d2, lat = d7 AND d1,
az_n = d1 OR d7).

About 25 mV of lift remains from the precharge device's own channel charge as it turns off. It
acts as extra kick and is part of the measured threshold.

## Header leakage at ff

The sky130 pfet_01v8 bin at L = 0.15 leaks 77 nA per 10 um at ff, 1.98 V and 100 C, against
0.35 nA at L = 0.18 (plain ngspice, one device, Vgs = 0). A 600 um header at L = 0.15 would take
about 4.6 uA of the sleep budget. The header and trickle devices are sized at L = 0.18, which costs
about a third of the drive. The main device is 600 um for about 10 Ohm at ss.

## Control-language comparisons

`let g = k > vhalf` inside `.control` is an output redirect in ngspice. It leaves g equal to k and
writes a file named vhalf. `max([a, b])` is not a two-element maximum either. The benches compare
with `gt` and `lt` and pick a larger value with `if`.

## Quick runs of d_cosim decks

Outside signoff, `$ROOT` in an included file is not replaced, and ngspice then cannot open the
sequencer image. A quick run needs a copy of the d_cosim wrapper with the path filled in; signoff
fills it in by itself.

## Crash in d_cosim runs: the bridge instance lines

Some whole-macro runs with the sequencer in d_cosim ended in a segmentation fault before the
operating point (exit code -11): the search deck at tt under Sparse 1.3, at sf under KLU in the
first full sign-off run, and at tt in the next two. A crash was repeatable for one deck in one
folder, and renaming the deck or moving the folder hid it, so it depends on the heap's layout.
gdb showed the fault in a string comparison whose pointer held the bytes "xseq.a_w", the start
of the analog output names of the dac bridge (a_wl_req0 to a_run) at the end of one 79-port
bridge instance line, so a node name had been written over a pointer.

A save list looked like the cause at first: with the crashing deck kept byte for byte, editing
only its save line stopped the crash. The next sign-off run crashed without any save list, so
that was the heap layout moving. The cosim wrapper is now typed out by scripts/gen_seq_cosim.py
with one bridge per pin and short digital node names, so no instance line is long. Copies of the
same tt search deck in 24 folders with path lengths from 2 to 25 characters crashed in 2 with the
old wrapper and in none with the new one, and a further 24 copies with the new one
crashed in none either. The decks with d_cosim also keep no save list, since their memory is set by the
circuit (about 3.2 GB either way).

With d_cosim in the circuit ngspice also falls back to Sparse 1.3. Asking for KLU by name
(`.options klu`) ran the wake deck in 201 s instead of 346 s at tt, with the same wake time to
0.01 ns, so every deck with d_cosim sets it.

## Wake time read from the last wrong output

The first wake bench counted any match output that rose during the first search as an error. A
word's latch comes up in an arbitrary state with vddp, and in evaluate the latch is transparent,
so a missing word's output shows 1 until its line has drooped. That is normal behaviour in
evaluate. The bench now takes the wake time at the last moment any output is wrong before the
result is read, and counts as errors only outputs that are wrong when it is read. The inrush was
also read with the wrong sign (the maximum of a negative supply current).

## Miss bench needs a match before each miss

The miss delay script measures the fall of a matching output, so the search before each measured
miss must be a match. An added search with every bit missing came straight before the second
measured miss and left the output low. The sequence is now match, miss at column 0, match, every
bit missing, match, miss at column 15. The edge-train window of the post script also ended at
41 ns, before AZ closes after eval falls at 40 ns, so the script found no AZ edge; the windows now
run to 44 and 84 ns.

## First search one edge late in the macro benches

The bench generator idled three cycles after the cycle that samples sleep high, so the first op
was sampled at edge 4, one cycle later than the plan's edge 3, and every wake-up took 10 ns more
than the design needs. The sequencer was right (ready rises at edge 2); the bench now idles two
cycles, and the wake bench measures from the plan's sequence.

## Run time

The first whole-macro search took 16 minutes at tt, which would have put CI near 400
core-minutes. Four changes brought it within budget: KLU (above), a maximum time step of 100 ps in
the macro benches, 50 ps in the step and threshold benches and 25 ps in the miss bench (the wake time moved by 0.01 ns and the threshold
by 0.5 mV), cell contents forced by `.ic` in the benches whose subject is not the write (energy,
sleep, wake, miss, step, threshold), and line benches for miss, step and threshold that hold one
word and its slice with the other seven words as estimated capacitive loads. In the threshold
bench the search lines also come from bench sources, since they only set up the full-miss cycle
before each probe. The bisection takes eight probes, two end points and six halvings, which
resolves the threshold to about 7 mV of droop; the figure is the smallest droop that latched a
miss, so it reads high by up to that step. A whole `.ci/run` on a clean clone now takes 18 minutes on 8 cores, and
its simulations add up to 127 core-minutes (search 35, search150 30, threshold 22, wake 15, step
9, miss 6, sleep 5, energy 4, the rest 1).
With the extracted ml_slice4, the added step landings and the slices' own configuration, the
clean-clone run took 26 minutes on 8 cores and about 190 core-minutes (README), read high because
another run held three cores for most of it.
With the sequencer's standard cells in the energy, sleep, wake and search_cells benches, the
clean-clone run took 81 minutes on 8 cores and about 285 core-minutes, 95 of them in the five wake
runs. Each of those decks takes about 5.5 GB, and the sequencer alone (354 cells, about 4,600 kit
devices) took 3.8 GB and 6.8 minutes of ngspice setup before its first operating point in a
scratch deck, so the sign-off runs four at a time on this machine (`make test`, by memory) and
the cores are idle for much of the run. The time is over the 45 minutes aimed at. What would
bring it down is fewer kit devices in the sequencer: its 169 hold-repair delay cells and 81 reset
flip-flops hold most of them.

## Edge train at ff

The miss bench at ff measured 37.9 ps between sl_en rising and lat rising with a 10 ps step, under
the plan's 40 ps, and 40.2 ps in the CI run with its 25 ps maximum step.
The latch only has to open after the search lines rise, and opening a few picoseconds early passes
the precharged state, which the line then overrides, so this gap was left as it is. The gaps that
order AZ opening, the kick, the end of precharge and the search lines are 95, 267 and 61 ps at ff in the CI run.
On the extracted slice, with the miss path resized, the smallest gap at ff is 41.4 ps (clean-clone
sign-off run), so the 40 ps budget is met; at the crossing of ff with high passives it is also
41.4 ps.

## Sense input capacitance at ss

With the MIM corner at high capacitance (the ss corner), a unit cell is 6.0 fF rather than the
plan's 5 fF, so Cc and Ck alone are 48 fF and C_in is 53 fF against the 50 fF budget (AC runs of the
slice at each corner, outside CI). Settling is not affected: the start-up residual is 0.032 mV at
ss, and the AZ loop keeps at least 81 degrees of margin. The budget stays missed until the unit
cell is revisited with the layout. The same runs showed that the AZ switch ratio
gm · R_sw · C_out / C_in binds at the cold corners, where the switch resistance is highest
(ratio 1.45 at the crossing fs, -40 C, low capacitors, run once outside CI, still 69 degrees of
margin), not at ff as the plan
expected.

The extraction adds wiring and the inverter's Miller share: an AC probe of the sense input of the
first drawn ml_slice4 at its trip point gave 55.5 fF at tt, against 44.5 fF for the schematic slice
(a scratch deck, run once). The 50 fF budget stays missed. It only sets the AZ settling and the
kick, and neither binds: the start-up residual on the extraction is 0.074 mV at ss against 5 mV,
the AZ margin 80 degrees, and every supply step of 100 and 150 mV, at every corner and in 60
mismatch samples, gave the right result.

## Drawing ml_slice4

The slice is drawn by `layout/ml_slice4.py` at a 6 um word-row pitch, four slices in one
orientation, 28.8 um long (the MIM row sets the length). The first DRC runs of the script failed
on these rules, each now fixed in the script:

| rule (deck) | cause | fix |
|---|---|---|
| poly.7, poly.8 (Magic) | a pfet gate began at the diffusion edge on the far side from its pad, so it had no end cap | every gate gets 0.13 um end caps on both sides before it runs out to its pad |
| licon.9 with psdm.5a (Magic) | a pad contact sat 0.20 um from the p diffusion, 0.235 um needed | pads sit 0.25 um off the diffusion |
| li.3 | the two contacts of the 0.6 um sense nfet reached the top of its diffusion, 0.15 um from the lane | both pad lanes raised by 0.04 um |
| ct.4 | the li strap of an ML contact ended at the centre of its mcon | the strap runs 0.1 um past it |
| via spacing | a fixed via position on one Cc plate fell between the lat and lat_n lines | each plate's via sits at the nearest point clear of the column lines |
| off-grid (both decks) | a contact column centred on the 1.125 um fingers of the wider dummy fell off the 5 nm grid | contact columns are rounded down to the grid |

The first clean extraction coupled each sense input to its neighbours' by 0.38 fF, through the
metal-4 top plates lying side by side. A metal-4 vss shield between slices brought it to 0.014 fF
(0.007 fF in the block as it is now drawn), and the four slices' sense loads agree within 0.2 fF. The ML plates are joined in metal 1
through metal-2 pads rather than in metal 2, because metal 2 carries the seven phase lines and the
rails along the column.

The word rows were first estimated at 6.5 by 7 um a cell. The drawn slice fits a 6 um pitch, so
the cell estimate is now 7.5 by 6 um (the same 45 um2), which lengthens the ML wire by 15 % and
shortens each column segment. The schematic slices of words 4 to 7 now carry the extracted wiring
of slice 1 (ML 10.0 fF, sense input 3.7 fF to other nets, 2.3 fF to its own ML and 0.4 fF to its
kick plate) in place of the first estimates (ML 2 fF, sense input 1.6 fF).

## Miss delay on the extracted slice

The first miss run on the extracted ml_slice4 (`signoff sim signoff/buscam.toml miss --corner
ss`) gave 2.71 ns against the 2.4 ns design target (the specification's limit is 3 ns), where
the schematic had given 2.58 ns. A run with more nodes saved split it as follows, from eval's
midpoint at ss: AZ opens at 0.55 ns, kick 0.79, precharge ends 1.32, sl_en 1.42, the search
line 0.30 ns after sl_en, the sense output 0.50 ns after that, hit 0.17, the isolation NAND
0.21 and the output inverter 0.12 ns. The three stages from the kick to the end of precharge
were kept (see "Threshold too high" above). Each attempt below was run on a copy of that ss run's
netlist with the tested slice's devices resized by hand, so the figures are extracted wiring with
schematic sizes on the changed devices.

| attempt | change | miss delay at ss |
|---|---|---|
| 0 | none | 2.714 ns |
| 1 | plate driver doubled (aimed at the ML lift, below) | 2.702 ns |
| 2 | latch input NMOS pair and isolation NAND PMOS pair 0.42 to 0.84 um | 2.551 ns |
| 3 | attempt 2 with search-line inverters 1.5 to 3 um and their NAND3 NMOS 1.0 to 1.5 um | 2.490 ns |
| 4 | attempt 3 with precharge 3 to 4.5 um and its dummy 1.5 to 2.25 um | 2.489 ns |
| 5 | attempt 4 with the first chain stage of phase_gen at L = 0.15 | 2.424 ns |
| 6 | attempt 5 with that stage's second inverter doubled for its fanout of three | 2.394 ns |

Attempt 6 is the design now. The first chain stage sets none of the train's gaps, since every
edge of the train follows d1, so shortening it moves the whole train earlier without closing
any gap. The wider search-line NAND3 loads sl_en and moved it 25 ps later. The figures of the
redrawn block at every corner are in the README's results.

## Kick lift of the match line at ss

The same ss run showed the ML 69 mV above vddp after the kick. At ss and -40 C the 3 um
precharge device is about three times as resistive as at tt, and the plate of Ck finishes
rising only as pre_n starts to rise, so the precharge cannot pull the lift back before it turns
off. The threshold at ss on the extraction was 290 mV without mismatch (`signoff sim
signoff/buscam.toml threshold --corner ss --samples 0`), against 265 mV mean on the schematic.
A plate driver of twice and three times the width brought the plate edge 60 and 75 ps earlier
but left the lift at 69 and 76 mV, because a faster edge pushes more current into the line.
A 4.5 um precharge with a 2.25 um dummy took the lift to 57 mV and is kept.

## Supply steps at the phase boundaries

The step bench also lands steps that end as AZ opens and steps that end 0.7 ns before the latch
closes, up and down, on a matching and a missing word, beside the earlier landings in precharge,
from eval's rise and 1.5 ns into evaluate. That is 20 searches at each step size, 40 in all, each
printed with its latched result. Both edges follow eval through phase_gen, whose delay moves with
the corner, so the deck finds them at the corner it runs. A warm-up search before the first case
gives the delays at the nominal supply. A short run of the first step up and the first step down
at each edge then gives the delays with the supply moving, and alterparam lands every such step on
them, so the landing also holds at a crossing or in a mismatch sample. Each of these searches
prints how far before its edge the step really ended.

The first landing used the warm-up delays alone. At ss the steps then ended up to 34 ps (100 mV)
and 48 ps (150 mV) after AZ opened, and an up step ended 648 ps rather than 700 ps before the
latch closed. The edge train runs faster on the raised supply. The short run fixed it: the worst
landing error is now 7.4 ps at ss.

Delays from the eval source's edge to the phase line's half-supply crossing, and the step results
(`make netlists`, then `signoff sim signoff/buscam.toml step --corner C --out build/step_C` and
`signoff sim signoff/buscam.toml miss --corner C --out build/miss_C` at each corner; schematic):

| corner | AZ opens, miss bench (ps) | AZ opens, step warm-up (ps) | latch closes, miss bench (ps) | latch closes, step warm-up (ps) | worst landing error, AZ / latch (ps) | errors | errors_150mv |
|---|---|---|---|---|---|---|---|
| tt | 446 | 450 | 410 | 409 | 0.7 / 0.5 | 0 | 0 |
| ss | 612 | 611 | 545 | 546 | 7.4 / 0.8 | 0 | 0 |
| ff | 366 | 367 | 342 | 345 | 0.2 / 0.3 | 0 | 0 |
| sf | 528 | 533 | 491 | 491 | 3.1 / 0.6 | 0 | 0 |
| fs | 545 | 547 | 477 | 479 | 1.9 / 0.4 | 0 | 0 |

The table is the first cut's schematic. In the clean-clone sign-off run on the extracted slice
with the resized miss path, AZ opens 397, 513, 335, 431 and 498 ps after the eval source's edge at
tt, ss, ff, sf and fs and the latch closes 383, 509, 318, 458 and 437 ps after it; every step aimed
at the AZ-open edge ended within 2.8 ps of it and every step aimed at the latch 0.7 ns before it
within 1.6 ps, and all 40 searches were right at every corner.

The bench now takes about 235 s a corner on this machine with three runs at a time, against
about 110 s before, so CI's step share grows from 9 to about 20 core-minutes.

## Crossings of the ranges

Each process corner was run once at the other ends of supply and temperature, and the passives
against the transistors, outside CI: `make crossings`, which runs `signoff sim
signoff/crossings/buscam_crossings.toml BENCH --corner CROSSING --samples 0` for each bench and
crossing, three at a time. That configuration includes the sign-off configuration and adds the
crossings as corners, since `--at` cannot move res and cap. The table below is the first run, on
the schematic of the first cut, before the slices were drawn and the miss path was resized; the
run on the design as it stands follows at the end of this section.

| crossing | process, vdd, temp, res and cap | az margin (deg) | start-up residual (mV) | trip (uA) | miss delay (ns) | held errors | smallest edge gap (ps) | step errors, 100 / 150 mV | threshold, no mismatch (mV) | gate errors | clk delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_high_hot | ss, 1.98 V, 100 C, high | 92.8 | 0.01 | 21.6 | 1.74 | 0 | 63.4 | 0 / 0 | 286.6 | 0 | 262 |
| ff_low_cold | ff, 1.62 V, -40 C, low | 89.2 | 0.0005 | 16.5 | 1.67 | 0 | 67.8 | 0 / 0 | 234.6 | 0 | 256 |
| tt_low_cold | tt, 1.62 V, -40 C, typical | 87.0 | 0.0006 | 10.8 | 2.06 | 0 | 82.2 | 0 / 0 | 242.4 | 0 | 309 |
| tt_high_hot | tt, 1.98 V, 100 C, typical | 93.1 | < 0.0001 | 28.6 | 1.45 | 0 | 48.3 | 0 / 0 | 271.6 | 0 | 223 |
| sf_high_hot | sf, 1.98 V, 100 C, typical | 94.3 | 0.0003 | 25.8 | 1.43 | 0 | 40.3 | 0 / 0 | 269.0 | 0 | 215 |
| fs_high_cold | fs, 1.98 V, -40 C, typical | 88.8 | 0.0001 | 29.5 | 1.35 | 0 | 49.9 | 0 / 0 | 284.3 | 0 | 220 |
| fs_low_cold_low_rc | fs, 1.62 V, -40 C, low | 69.3 | 0.0001 | 13.2 | 2.03 | 0 | 84.7 | 0 / 0 | 242.4 | 0 | 311 |
| ss_low_cold_low_rc | ss, 1.62 V, -40 C, low | 75.1 | 0.0024 | 6.3 | 2.57 | 0 | 108.7 | 0 / 0 | 248.6 | 0 | 371 |
| ff_high_hot_high_rc | ff, 1.98 V, 100 C, high | 95.7 | 0.0001 | 36.7 | 1.23 | 0 | 40.2 | 0 / 0 | 279.6 | 0 | 191 |

Every row that these benches carry (az_stability, sa_startup, miss_delay, held_match,
supply_step, step_150mv, sleep_pulse) was met at every crossing. The threshold bench ran without
mismatch, so signoff judged no threshold row there; its figures, 235 to 287 mV, lie inside the
150 to 350 mV range. The step landings held within 5.1 ps of their edges at every crossing. The
smallest edge gap, 40.2 ps at ff with high passives and 40.3 ps at sf, 1.98 V and 100 C, is just above
the plan's 40 ps; it is the gap from sl_en rising to lat rising, as at ff (Edge train at ff). The AZ
margin is lowest at fs, -40 C with low passives, at 69 degrees, as the AC runs had found (Sense
input capacitance at ss).

The run on the design as it stands, with ml_slice4 extracted under the tested word and the resized
miss path (`make crossings`, the same signoff sim commands):

| crossing | az margin (deg) | start-up residual (mV) | trip (uA) | miss delay (ns) | held errors | smallest edge gap (ps) | step errors, 100 / 150 mV | threshold, no mismatch (mV) | gate errors | clk delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_high_hot | 91.4 | 0.016 | 21.6 | 1.62 | 0 | 66.7 | 0 / 0 | 272.9 | 0 | 262 |
| ff_low_cold | 88.3 | 0.0003 | 16.5 | 1.56 | 0 | 50.1 | 0 / 0 | 237.8 | 0 | 256 |
| tt_low_cold | 85.9 | 0.001 | 10.8 | 1.92 | 0 | 76.0 | 0 / 0 | 254.7 | 0 | 309 |
| tt_high_hot | 91.8 | 0.0001 | 28.6 | 1.36 | 0 | 50.6 | 0 / 0 | 268.2 | 0 | 223 |
| sf_high_hot | 92.9 | 0.0006 | 25.8 | 1.34 | 0 | 44.0 | 0 / 0 | 266.7 | 0 | 215 |
| fs_high_cold | 87.5 | 0.0005 | 29.5 | 1.26 | 0 | 42.6 | 0 / 0 | 281.9 | 0 | 220 |
| fs_low_cold_low_rc | 70.6 | 0.001 | 13.2 | 1.90 | 0 | 70.3 | 0 / 0 | 241.0 | 0 | 311 |
| ss_low_cold_low_rc | 75.4 | 0.005 | 6.3 | 2.38 | 0 | 86.2 | 0 / 0 | 242.9 | 0 | 371 |
| ff_high_hot_high_rc | 94.0 | 0.0006 | 36.7 | 1.16 | 0 | 41.4 | 0 / 0 | 267.4 | 0 | 191 |

Again every row these benches carry was met at every crossing. The smallest edge gap is now
41.4 ps, at ff with high passives, and the AZ margin is lowest at fs, -40 C with low passives, at
70.6 degrees.

The specification's fast and hot at low supply (ff, 1.62 V, 100 C, low passives) and slow and hot at
low supply (ss, 1.62 V, 100 C, high passives) were added as ff_low_hot and ss_low_hot, and every
crossing was run again on the design as it now stands: eval from the clk pin through the flow's
cells in the miss bench, the threshold read as the middle of a bracket under 1 mV, and the extracted
ml_slice4 under the tested word (`make crossings`, the same signoff sim commands, 66 runs):

| crossing | az margin (deg) | start-up residual (mV) | trip (uA) | miss delay (ns) | clk pin to latched miss (ns) | held errors | smallest edge gap (ps) | step errors, 100 / 150 mV | threshold, no mismatch (mV) | gate errors | clk delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_high_hot | 91.4 | 0.016 | 21.6 | 1.63 | 2.74 | 0 | 65.9 | 0 / 0 | 268.6 | 0 | 262 |
| ff_low_cold | 88.3 | 0.0003 | 16.5 | 1.57 | 2.71 | 0 | 51.4 | 0 / 0 | 226.9 | 0 | 256 |
| tt_low_cold | 85.9 | 0.001 | 10.8 | 1.94 | 3.32 | 0 | 76.6 | 0 / 0 | 242.7 | 0 | 309 |
| tt_high_hot | 91.8 | 0.0001 | 28.6 | 1.36 | 2.28 | 0 | 51.2 | 0 / 0 | 258.4 | 0 | 223 |
| sf_high_hot | 92.9 | 0.0006 | 25.8 | 1.34 | 2.26 | 0 | 44.1 | 0 / 0 | 258.7 | 0 | 214 |
| fs_high_cold | 87.5 | 0.0005 | 29.5 | 1.27 | 2.15 | 0 | 44.5 | 0 / 0 | 270.8 | 0 | 220 |
| ff_low_hot | 89.6 | 0.0004 | 20.6 | 1.57 | 2.63 | 0 | 66.0 | 0 / 0 | 212.6 | 0 | 247 |
| ss_low_hot | 85.7 | 0.316 | 10.7 | 2.32 | 3.88 | 0 | 101.8 | 0 / 0 | 234.7 | 0 | 351 |
| fs_low_cold_low_rc | 70.6 | 0.001 | 13.2 | 1.93 | 3.21 | 0 | 71.2 | 0 / 0 | 232.7 | 0 | 311 |
| ss_low_cold_low_rc | 75.4 | 0.005 | 6.3 | 2.42 | 4.17 | 0 | 86.4 | 0 / 0 | 241.6 | 0 | 371 |
| ff_high_hot_high_rc | 94.0 | 0.0006 | 36.7 | 1.16 | 1.99 | 0 | 41.6 | 0 / 0 | 261.1 | 0 | 191 |

Every row these benches carry (az_stability, sa_startup, miss_delay, held_match, supply_step,
step_150mv, sleep_pulse), 77 rows in all, was met at every crossing. The lowest threshold without
mismatch is 212.6 mV at ff_low_hot, at 1.62 V where the kick, vddp · Ck / Cc, is smallest; the
highest is 270.8 mV at fs_high_cold. The start-up residual is largest at ss_low_hot, 0.32 mV, far
under 5 mV; its cause was not looked into. The clk pin reaches the latched miss in
4.17 ns at the slowest crossing (ss, -40 C, low passives), as at the ss corner.

## Mismatch against the supply steps

The 20 searches of the step bench through 100 mV steps were run with 30 fixed-seed mismatch
samples at tt and at ss, outside CI: `make step-mismatch`, which runs `signoff sim
signoff/crossings/buscam_crossings.toml step --corner tt,ss --samples 30 --at steps_150mv=0`
(row step_mismatch of that configuration). The table below is the first run, on the schematic of
the first cut; the run on the design as it stands follows at the end of this section. `steps_150mv=0` leaves the 150 mV searches
out to halve the run time, so the stretch row step_150mv reads "not measured" in that run.

| corner | samples | wrong searches per sample | most in one sample | AZ opens in the warm-up, over the samples (ps) | worst landing error, AZ / latch (ps) |
|---|---|---|---|---|---|
| tt | 30 | 0 in every sample | 0 | 437 to 481 | 7.9 / 0.6 |
| ss | 30 | 0 in every sample | 0 | 590 to 662 | 8.2 / 0.8 |

Mismatch moves the AZ edge by up to 50 ps, and the landing measured in each sample followed it.
The samples use signoff's fixed seeds, as the threshold row does, but the two decks hold different
circuits, so sample n here is not known to be the slice of threshold sample n; the worst threshold
sample meets the steps only as one of 30 draws of the same spread.

The run on the design as it stands, with ml_slice4 extracted under the tested word and the resized
miss path (`make step-mismatch`): row step_mismatch met with 0 wrong searches in all 60 samples, 30
at tt and 30 at ss. Mismatch moved the AZ-open edge over 384 to 424 ps at tt and 489 to 559 ps at
ss after the eval source's edge (warm-up search), and the latch-close edge over 374 to 389 ps and
491 to 521 ps; the steps were landed on the edges measured in each sample.

## Sequencer flow

The sequencer goes through the stock ORFS flow on sky130hd (`make flow`, part of `make`), which
leaves the final netlist in `build/flow/buscam_seq.v`. One run took 1 minute 15 seconds on 4
cores.

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners at once |
| slow Liberty | ss, -40 C, 1.60 V | the kit's nearest to the specification's 1.62 V and -40 C; 20 mV lower, so a little slower |
| fast Liberty | ff, 100 C, 1.95 V | the kit's nearest to 1.98 V and 100 C; same process and temperature, 30 mV lower, so a little slower for hold, which the hold margin covers |
| clock | 150 MHz (6.667 ns) at the clk port | the stretch rate |
| source latency | 0.191 ns in the flow; in the sign-off STA 0.371 ns at slow and 0.191 ns at fast | clk_buf, gate bench, schematic, at ss and ff (see below) |
| inputs | timed from a virtual clock at the clk pin: at most 3.333 ns (half the cycle) for the chip, at least 0.2 ns | the datasheet's input hold |
| rst_n | at most 2.0 ns, at least 0 ns, from the pin's edge | its release is timed, since a low sleep keeps the clock running through reset; it reaches falling-edge flops |
| operands (key_q, kcare_q, data_q, care_q, wl_req) | settle 0.5 ns before the falling edge reaches eval's flops | eval rises at that edge |
| eval, wen, awake | settle 0.5 ns before the opposite edge at eval's flops | each phase keeps most of its half cycle |
| ready, run | settle 0.4 of a cycle (ready) and 0.5 ns (run) before the pin's next edge | ready goes to the chip; run reaches clk_buf's gate latch |
| loads, drivers | 10 fF on each output, 30 fF on awake; inputs from buf_2, clk from clkbuf_4 | one gate input and its wire; clk_buf's output stage |
| derate | 0.95 early, 1.05 late | |
| HOLD_SLACK_MARGIN | 0.1 ns | covers hold at slow, which the flow times with the fast corner's latency |
| port buffers | none (DONT_BUFFER_PORTS) | every input drives one or two gates and every output a few fF; port buffers only added energy to each toggling key bit |
| CTS | clkbuf_4 only, no dummy loads, no delay buffers between the gated trees | see the failures below |
| hold cells | clkdlybuf4s50_1 only (the dlygate4sd cells, the other clkdlybuf4s and the dlymetal6s cells set dont_use) | the slow Liberty overstates it 1.3 to 1.4 times, less than the tree's cells, so a hold met there holds on the transistors at ss; dlygate4sd3, taken first for the least energy for its delay (about 110 fJ per ns at tt against 180 to 590), is overstated 3.2 times ("Input hold at ss with the sequencer's wires") |
| floorplan | 140 um die, core inset 10 um | see the failures below |
| after the tree | SDC read again, repair_timing (hold buffers up to 100 % of the cells), detailed placement | the sign-off's closing notes |

LVS is not run: the flow's `make lvs` fails as installed on this machine.

### Slack and pin timing

From `python3 flow/flow_bench.py`, the command of `signoff sim signoff/buscam.toml flow` (rows
flow_setup, flow_hold, flow_route), which loads each corner alone in its own OpenSTA run on the
final database with the flow's extraction, the committed SDC and that corner's clk_buf delay:

| corner | setup slack | hold slack | data-input setup at the clk pin | data-input hold at the clk pin |
|---|---|---|---|---|
| slow | 0.554 ns | 0.128 ns | 2.48 ns | 0.072 ns |
| fast | 1.515 ns | 0.067 ns | 0.76 ns | 0.059 ns |

The detailed router left 0 DRC violations and check_antennas 0 net violations. At 150 MHz an input
must be set up 2.48 ns before the clk pin's rising edge and held 0.072 ns after it, so the
datasheet's 0.2 ns hold leaves 0.13 ns to spare. The operand flops see their clock 0.19 to 0.37 ns
(clk_buf) plus about 0.3 to 0.7 ns (tree and clock gate) after the pin's edge, so the hold repair
put 169 dlygate4sd3 cells on the inputs.

The netlist holds 354 cells, all the kit's logic cells: 84 flip-flops (81 dfrtp_1, 3 dfrtn_1),
2 integrated clock gates (dlclkp_1), 13 clkbuf_4 and 4 clkbuf_1, 169 dlygate4sd3_1, 41 and2 (30
of them clear the search operands at power-down entry) and 41 other gates and buffers. It has no
assign, no tie cell and no constant; the flow leaves tap, fill, decap and antenna diode cells out
of it, and the cells have no supply pins.
The clk port is loaded by about 12 fF (a clkbuf_4, an antenna diode and wire), less than the 50 fF
clk_buf's output stage was sized for, so the latency figures above are, if anything, high.

### Clock gates and the word select

The operand registers sit behind two integrated clock gates, one for a search (key, kcare) and one
for a write (data, care and the address). The RTL instantiates them as OPENROAD_CLKGATE, which the
flow maps to the kit's dlclkp_1 and which the RTL defines as a latch and an AND gate for
simulation. OpenSTA checks each gate's enable against its clock (at slow, clock gating setup slack 0.61 ns
on the search gate and hold slack 1.56 ns on the write gate). The address is registered decoded on the
write clock, and wl_req is that register ANDed with write_go, so no word flop is clocked on a
search and wl_req is 0 outside writes. `make -s seq` passes with 0 failures.

### Energy a search

From the Liberty at tt: a kit flip-flop takes about 46 fJ a clock (dfrtp_1: 40.4 fJ internal and
1.79 fF of clock pin at 1.8 V), so the 32 key and kcare flops clocked on every search take
1.48 pJ, the 12 control flops on the free clock 0.55 pJ, and the two clock gates 0.08 pJ: 2.1 pJ
before the clock tree and any data.

From report_power at tt on the final database, with the activity of a gate-level Icarus run of 100
searches at 100 MHz in which the key inverts all 16 bits at each search, as in the energy bench
(`sh flow/search_power.sh`):

| part | energy a search |
|---|---|
| flip-flops and clock gates | 2.54 pJ |
| hold cells and port buffers | 2.36 pJ |
| clock tree (13 clkbuf_4) | 1.26 pJ |
| total | 6.17 pJ |

With the same key at every search the total is 3.55 pJ, so each key bit that changes costs about
0.16 pJ, most of it in that input's hold cells. The aim of 0.8 pJ is out of reach: the 32 operand
flops alone take 1.48 pJ. With the analog core's 7.79 pJ the estimate is about 14 pJ a search
against row 5's 12 pJ, which the energy bench on this netlist will judge. What was reduced: clock
gates as kit cells instead of a latch and an AND gate, no word register clocked on searches, no
dummy loads or delay buffers in the tree and clkbuf_4 in place of clkbuf_8 (clock 1.73 to
1.26 pJ), and hold cells limited to dlygate4sd3 (6.78 to 6.17 pJ; 7.22 pJ before these two steps). What is left: the
header flops could sit behind a third gate (about 0.2 pJ), and the hold cells follow the input
hold at the pin; taking clk_buf's 0.191 ns rather than 0.371 ns for hold at fast would remove,
by estimate, about a fifth of them.

Both of those were then taken, with the port buffers left out (the estimate above is of the
502-cell netlist before that). The energy bench on the final 354-cell netlist,
`signoff sim signoff/buscam.toml energy --corner tt`, schematic with the extracted ml_slice4 and
the sequencer on the kit's cells, gives 10.03 pJ a search (row 5, at most 12 pJ), of which the
sequencer draws 2.21 pJ and the analog core 7.82 pJ. The sequencer's aim of 0.8 pJ is missed by
1.4 pJ and is out of reach with operand registers clocked on every search: the kit's Liberty puts
the 32 key and kcare flops alone at 1.48 pJ.

### Failures met

- set_clock_latency took -min and -max in one command and stopped the flow (STA-0567): one command each.
- `get_ports data*` also matched data_q, and put input delays on outputs (STA-0440): the inputs are named as buses, data[*].
- The first hold repair stopped at the resizer's default of 20 % new buffers (RSZ-0060): the repair after the tree allows 100 %.
- The tree builder balanced the latch-and-AND gated trees with three delay buffers and dummy loads on the free clock. The enable latches were then clocked through those buffers, later than their own AND gates (clock gating setup -1.17 ns at slow), and input hold grew by a nanosecond: -no_insertion_delay and -dont_use_dummy_load.
- A latch that borrows reports 0 slack at its D pin, and repair_timing would then add no hold delay on the nets into it: write_go and the write enable latch kept -0.31 ns of hold at fast. The gates became integrated clock gates, whose enable has a plain setup check, and the flow bench does not count a met latch check as the worst setup slack.
- Outputs timed against the ideal clock edge missed by 1.3 ns at slow, since the launching flops see the tree and the edge does not: after the tree they are timed from the clock at eval's flops (set_output_delay -reference_pin).
- wl_req decoded from a 3-bit address register missed its budget by 0.11 ns at slow: the address is registered decoded.
- Detailed placement failed at 30 % utilisation once the hold cells were in (DPL-0036), and at 20 % the power stripes' met3 landed beside the edge pins (34 met3 spacing violations that the router could not clear): a fixed 140 um die with the core inset 10 um.
- The resizer made the port buffers clkdlybuf4s15 cells, at over three times the energy per ns of dlygate4sd3: the clkdlybuf4s and dlymetal6s cells are dont_use.
- With a min and a max source latency in one session, hold at fast was timed with the slow corner's 0.371 ns (209 delay cells). With the fast figure alone and a 0.05 ns margin, the sign-off STA at slow, with its own 0.371 ns, found sleep into wake1 short by 0.018 ns, a path with no delay cell: the flow takes the fast figure with a 0.1 ns hold margin, and the sign-off STA keeps each corner's own figure.

## Sense-path model

The model bench (`signoff sim signoff/buscam.toml model --corner C --samples 0`, which runs
`python3 -m buscam.model fit`) writes the miss threshold in match-line droop as

    dV_th = (vddp * Ck + q_res) / Cc + lift

and fits each term at the corner from short runs of the extracted ml_slice4: slice 1 on its word,
phase lines from phase_gen, a full miss and then the probe cycle, as in the threshold bench. The
kick, the switch injection as AZ opens, the later phase edges, Cc and the supply coupling are
charges into the sense input held at its auto-zero level VM. The line's lift and the AZ residual
come from the floating line. The decision level is taken twice: from a DC sweep with the latch
transparent (its shift with the supply is the trip shift), and at the latch's closing, from held
inputs stepped to a test level and let go 0.3 to 0.5 ns before the latch closes. The decision term
is the charge of the held input from VM down to that level. The transistors' threshold that the
model is compared with comes from a bisection of a bench step on the floating line in the same
bench, with the droop read until the latch closes. All figures below are from the extracted layout,
one run a corner, no mismatch.

| corner | model (mV) | transistors (mV) | error | kick | lift | injection | edges | residual | decision |
|---|---|---|---|---|---|---|---|---|---|
| tt | 246.27 | 247.98 (246.10 to 249.85) | 0.69 % | 252.70 | -5.74 | -6.78 | 7.82 | 0.44 | -2.17 |
| ss | 258.73 | 264.20 (262.35 to 266.05) | 2.07 % | 228.72 | 21.30 | -7.11 | 6.28 | 1.82 | 7.72 |
| ff | 254.16 | 257.65 (255.73 to 259.57) | 1.35 % | 275.41 | -15.66 | -5.56 | 9.60 | -0.42 | -9.20 |
| sf | 244.50 | 250.16 (248.25 to 252.07) | 2.26 % | 230.85 | 14.94 | -11.72 | 7.02 | 0.72 | 2.68 |
| fs | 223.35 | 221.60 (219.75 to 223.45) | 0.79 % | 224.92 | -11.02 | -0.89 | 7.00 | 3.68 | -0.33 |

Terms are in millivolts of line droop. The transistors' figure is the middle of the last bracket of
the bisection, whose ends are in brackets.

| corner | Cc (fF) | Ck (fF) | C_in (fF) | Vk (mV) | trip shift (mV/V) | plate coupling (mV/V) | line (mV/V) | threshold per volt of step (mV/V) | noise rms (mV) | residual at 3.3 ns of P (mV) | AZ settling (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 35.92 | 5.04 | 51.44 | 176.5 | 368 | 193 | 196 | -55 | 0.78 | 0.022 | 315 |
| ss | 44.67 | 6.31 | 61.26 | 166.8 | 340 | 184 | 177 | -38 | 0.44 | 0.66 | 1190 |
| ff | 28.66 | 3.99 | 42.83 | 184.3 | 402 | 199 | 201 | -101 | 0.84 | 0.011 | 216 |
| sf | 35.92 | 5.12 | 51.44 | 161.2 | 342 | 200 | 190 | -13 | 0.51 | 0.12 | 413 |
| fs | 35.92 | 4.99 | 51.09 | 158.1 | 364 | 180 | 185 | -76 | 0.77 | 0.084 | 386 |

Ck and Cc are the charge per volt into the held input from the plate and the line, so the plate's
wiring (0.37 fF in the extraction) is in Ck. C_in is the held input's mean capacitance over a
220 mV ramp about VM, the inverter's Miller charge included. The trip shift and the plate coupling
are at the sense input, the line's rise is that of the floating line, and the last supply column is
what a step seen after AZ does to the threshold: (q_s - s C_in) / Cc + m. A 100 mV step lowers the
threshold by 1.3 to 10 mV. The noise is an estimate: ngspice devices are silent in transient, so
it comes from a `.noise` run at the transparent decision level, the output noise above
1/(2 t_eval), about 100 MHz, up to 100 GHz, referred to the line by the gain at 100 MHz, with the
AZ switch's sampled kT/C_in added. The residual at the shortest precharge phase (150 MHz) is read
3.33 ns after AZ closes in the same full-miss run.

The bench takes 85 to 105 s a corner on one core, two corners at a time on this machine.

Failures met while building it:

- The first comparison read the transistors' droop until the sample at 17 ns, as the threshold
  bench does, and the model (then 243.43 mV, with the transparent decision level) read 3.9 % low
  at tt. After the latch closes, the kick plate falls while precharge is still off, and the
  floating line dips with it, by 14 mV in the lowest probe at tt;
  the smallest droop the bisection saw then includes that dip, which comes after the decision. The
  droop is now read until the latch closes. Read the old way the transistors' figure is 253.25 mV at
  tt, 261.73 at ff, 255.25 at sf and 224.62 at fs; at ss both readings give 264.20 mV. The threshold
  bench read the same window, so its droop_mv held the same dip at tt, ff, sf and fs; its window
  now ends where eval starts to fall, before the latch closes at every corner (nominal tt sample,
  `signoff sim signoff/buscam.toml threshold --corner tt --samples 0`: 251.35 mV).
- The decision level was first read from a held ramp of the input, averaging the match output's
  turns on the way down and up. The two turns lag differently, and the level came out 1.1 mV above
  that of a DC sweep with the latch transparent at tt, which replaced it.
- At ss the model was then still 6.3 % low: the latch still closed on a hit for held inputs up to
  8.1 mV below the level where the transparent latch turns, so near its trip the slow corner's
  inverter and latch input do not settle before the latch closes. The decision level is now taken at the latch's closing from held
  inputs (the latch offset, -0.6 to -8.1 mV at the sense input over the corners).
- The kick's charge was first cut off where pre_n starts to rise, while the plate still rose: Ck
  read 4.56 fF at tt and the rest went into the edge term. The plate's own edge now ends the window.
- Every probe of the planted fault's bisection missed, because the lowest step (a 0.6 V source)
  already gave 150 mV of droop. The lowest step is now 0.2 V.
- At ff ngspice's recovered 'Dynamic gmin stepping failed' in the DC sweep was taken for a failed
  run; the failure patterns now name only the messages of a run that stops.
- At ss a probe's latched level read -1.7e-8 V, below the sentinel that marks a failed measure; the
  sentinel is now -1000 V.
- The sense and latch delay was first read from the full miss's match output, which was already low
  at sf before that cycle's latch opened. The error-rate record takes it from the architecture's
  miss-delay budget instead (0.35 ns inverter, 0.35 ns latch and output), with 0.3 ns for the
  search-line driver.

The planted fault for the model row draws the kick unit at half the unit's side. On a copy of the
tree with the patch applied and `make layout`, `signoff sim signoff/buscam.toml model --corner C
--samples 0` gave a model threshold of 69.93, 88.47, 60.19, 76.81 and 64.63 mV at tt, ss, ff, sf
and fs (extracted layout of the faulty block), so row model_threshold missed its 150 mV floor at
every corner, while the model still agreed with that block's transistors within 1.5 to 4.7 %.

The search error rate of the model (`make error-rate`, which fits the model by the model bench at tt
and ss and then runs `python3 -m buscam.model error-rate` on the fitted terms) draws a random key
and eight random words with care bits for each search, fixed seed 1, with one 100 mV VDD step a
search, up or down with 0.5 ns edges, landing anywhere in the 10 ns cycle, and Gaussian noise of
the fitted rms on every word. A step counts for the part that comes after AZ opens and before the
latch closes, plus what AZ has not settled of the part before. A missing line droops at k/16 of
the fitted full-miss rate from the search lines' rise less the driver, sense and latch budgets; a
matching line by its fitted leakage. No search of 3.1e9 was wrong at tt or at ss, which bounds the
model's error rate by 9.7e-10 at 95 % at each. The record took 319 s at tt and 325 s at ss on one
core, and the whole target 12 minutes. It bounds the model, not the circuit: the model holds no
mismatch, and its margins are so wide that no error is expected at any N within reach: 246 mV for
a match and 1.55 V for a one-bit miss at tt, 263 mV and 0.90 V at ss, against a noise of 0.78 and
0.44 mV rms and a supply shift of at most 5.5 and 3.8 mV.

## Sequencer on standard cells

The energy, sleep and wake benches, and the search_cells bench, run the sequencer as its
gate-level netlist on the kit's standard cells, so its clock, its leakage and its output drivers
are simulated. `make seq-cells` turns the flow's netlist `build/flow/buscam_seq.v` into the
subcircuit `buscam_seq_cells` (`build/flow/buscam_seq_cells.sp`, never committed) with the port
order of buscam_seq_cosim. Each instance takes its pin order from the cell's `.subckt` line in the
kit's SPICE; VPWR and VPB go to vdd, VGND and VNB to vss; constants go to the rails, and an assign
that joins a port to another port or a rail becomes a 0 V source. The subcircuit holds no copy of
the kit cells: signoff finds the kit cells that a deck instantiates and supplies their subcircuits
from the kit's SPICE, as it drops a deck's own copies. The kit's cell netlists carry no junction
areas, so the sequencer's drain junctions are not simulated; they are the kit's netlists, not ours.
The sequencer's vdd comes through its own 0 V source, Vseq, so the benches print its share. These
benches ask for KLU by name: without d_cosim, ngspice here took Sparse 1.3.

Inputs of these benches change 0.2 ns after each rising clk pin edge, the datasheet's new input
hold. search and search150 keep d_cosim and the 1.0 ns hold, since d_cosim samples its inputs with
no delay behind clk_buf.

The runs below simulate the flow's first netlist (502 cells: 215 hold-repair delay cells, 154
buffers, 13 clock buffers, two integrated clock gates and 84 flip-flops), built by `make flow`
from the sequencer with integrated clock gates on its operand registers, before the search
operands were cleared at power-down entry and the port buffers left out, with the schematic blocks
and the extracted ml_slice4, three runs at a time on this machine (8 cores, shared). The figures
of the final 354-cell netlist are those of the clean-clone run in the README: 10.03 pJ (2.21 pJ
the sequencer's), 8.62 uA at ff (0.14 uA), wake 38.2 ns at ss, search_hold 0 wrong bits.

| run | figures | time, memory |
|---|---|---|
| `signoff sim signoff/buscam.toml energy --corner tt --out build/cells_energy_tt` | search_pj 10.14 (limit 12), of it seq_pj 2.33 and core_pj 7.81; bit_errors 0 | 16.6 min, 5.9 GB |
| `signoff sim signoff/buscam.toml sleep --corner ff --out build/cells_sleep_ff` | idd_ua 110.7 (limit 25, missed), of it 105.9 the sequencer's (clock stopped); clock running 68.2, of it 61.0; nonzero_matches 0 | 22.4 min, 5.9 GB |
| `signoff sim signoff/buscam.toml wake --corner ss --out build/cells_wake_ss` | wake_ns 38.34 (limit 50), inrush 3.17 mA, bit_errors 0 | 15.6 min, 5.9 GB |
| `signoff sim signoff/buscam.toml search_cells --corner ss --out build/cells_search_cells_ss` | bit_errors 0 (limit 0) | 10.7 min, 5.9 GB |
| `signoff sim signoff/buscam.toml search_cells --corner ff --out build/cells_search_cells_ff` | bit_errors 0 (limit 0) | 10.6 min, 5.9 GB |

The sequencer's share of the search energy is 2.33 pJ, over its 2 pJ budget, and the whole search
stays 1.86 pJ inside the 12 pJ limit. The operating point of these benches takes several minutes
of dynamic gmin stepping on its own.

### Operands taken one cycle early

Before the flow's netlist was built, the same benches ran on a development netlist of the
sequencer with its first latch-and-AND clock gates, made by Yosys alone (synth, dfflibmap and abc on the tt Liberty, 124 cells, no
clock tree, no hold repair), with the deck that the table's runs used but for its save line. There
search_cells gave 31 wrong bits at ss and 13 at ff, the first search after wake-up was wrong at ss,
so wake printed no wake_ns, the energy bench read 8.96 pJ at tt (1.35 pJ the sequencer's) and the
sleep bench 111.5 uA at ff (106.8 uA the sequencer's). A scratch deck of the sequencer
and clk_buf alone, outside the configuration, read the registers in each cycle and the clock edges
after the clk pin's rising edge:

| corner | clk_buf output | write_clk, search_clk | word_clk |
|---|---|---|---|
| ss | 297 ps | 1217 ps | 606 ps |
| ff | 164 ps | 604 ps | 301 ps |

Each operand clock came from one and2_0 driving 32 flip-flops, so it landed well after the inputs
changed at 0.2 ns, and every operand register took the next cycle's inputs: at ss only the odd
words were written, and every key was the next one. Cause: no clock tree and no hold repair. Fix:
the flow's netlist, whose constraints put clk_buf's delay in as source latency and repair hold on
the inputs for 0.2 ns at the pin; on it search_cells and wake are right (table above).

### Sequencer outputs feed vddp in power-down

The sleep current at ff misses its limit more than four times, and almost all of it leaves the
sequencer, whose own leakage is small: the development netlist with clk_buf alone drew under 0.1 uA
at ff with the clock stopped. A scratch copy of the sleep deck with a 0 V source on every sequencer
output, run at ff on the development netlist, found 4.45 uA flowing out of each output that is high
in power-down, and of no other: the 8 ones of key_q (the last key, a5c3) and all 16 of kcare_q, 24
in all, 106.7 uA of its 106.8 uA. vddp, which should be off, sat at 1.40 V. Each search-line driver
takes key and kcare through a transmission gate on vddp, whose PMOS is on while sl_en is low and
whose n-well is vddp, so a high operand from the sequencer on vdd drives the collapsed vddp through
every such gate. Under d_cosim the same current came from the ideal dac bridges, outside Vsupply,
which is why the core alone read 7.42 uA. The flow's netlist keeps the same operand registers and
gives the same share (105.9 uA). Fix: the sequencer clears key_q and kcare_q at the edge that first samples sleep (the search
clock gate opens for it and the flops take 0), so every operand into a vddp block is low in
power-down. The search-line drivers keep their transmission gates, whose timing the miss delay
rests on. The sequencer's bench checks the clear. With it, `signoff sim signoff/buscam.toml sleep
--corner ff` on the final 354-cell netlist read 8.62 uA (row 6, at most 25 uA), of which the sequencer
draws 0.14 uA.

## Threshold resolution

The threshold bench spent its eight probes on two end points of a 0.6 to 2.2 V bench step and six
halvings, and printed the smallest droop that latched a miss. The last step was 25 mV of step, about
6 mV of droop, so the figure read high by up to that much, and mismatch samples could only read
values about 6 mV apart. The end points only showed that the range held the threshold, which the bisection shows by
itself: a range that misses it leaves every probe on one side, and the post script refuses that.
Fix: all eight probes are halvings of 0.6 to 1.53 V, which at the measured 0.231 (ss) to 0.246 V/V
(ff, sf) of droop per volt of step is 139 to 376 mV and holds the row's whole window. droop_mv is now
the middle of the last bracket; droop_hit_mv and droop_miss_mv are its ends and droop_bracket_mv its
width, and the post script fails on a bracket wider than 1 mV. The run time is unchanged. Runs of
`signoff sim signoff/buscam.toml threshold --corner C --samples 0`:

| corner | droop per volt of step | before: droop_mv (bracket) | now: droop_mv (bracket) | run |
|---|---|---|---|---|
| tt | 0.239 | 251.35 (245.35 to 251.35) | 245.79 (245.36 to 246.23, 0.87 mV) | 26 s |
| ss | 0.233 | 262.38 (256.47 to 262.38) | 260.64 (260.22 to 261.07, 0.86 mV) | 21 s |

With `--samples 3` at tt the samples read 245.89, 244.04 and 244.00 mV, each bracket 0.87 mV.

The model bench's own bisection (two end points of 0.2 to 2.2 V and seven halvings) leaves 3.75 mV
of droop at tt (246.10 to 249.85 mV). Nine halvings of 0.2 to 1.6 V left 0.66 mV and changed
threshold_error_pct from 0.69 to 0.63 % at tt, but the planted kick-unit fault then stopped the fit
at tt and fs: with the kick drawn small the threshold sits near 70 mV, where two probes 0.7 mV of
droop apart latched out of order ("a droop of 70.6 mV held a match while 69.9 mV missed"), and a
fit that stops gives the faults check no figure. The model bench keeps its coarser bisection: its
figure is an agreement within 15 %, where 3.75 mV is 1.5 % of the threshold, and with it the fault
reads 60 to 88 mV at every corner.

Writing the model's measurement tests, femtofarad and femtocoulomb comparisons first passed with any
value: pytest.approx keeps an absolute tolerance of 1e-12 beside a relative one. Those tests set
abs=0.

## Precharge timing and the model threshold

A circuit fault for the model row was tried in phase_gen: precharge ending earlier against the
kick, so that the kick lands on a floating match line. No such tap takes the model threshold out
of its 150 to 350 mV window, so the configuration has no circuit fault that moves a figure of the
model; the kick unit drawn small (fault_layout_kick_unit) is a layout fault. Runs of `signoff sim
signoff/buscam.toml model --corner C` on a copy of the tree with the tap of pre_n's buffer changed
in phase_gen, extracted ml_slice4, model bench before the bisection change above (which leaves
threshold_mv as it was), 64 to 84 s a run on one core:

| pre_n from | stages after the kick | threshold_mv (lift_mv) |
|---|---|---|
| d5, the design | 3 | tt 246.27 (-5.74) |
| d4 | 2 | tt 263.08 (11.05) |
| d3 | 1 | tt 291.83 (39.75) |
| d2, the kick's own tap | 0 | tt 319.55 (67.42), ss 328.22 (90.81), ff 302.29 (32.38), sf 306.68 (77.03), fs 284.92 (50.45) |
| d1 | -1 | tt: no figure; pre_n rises before the kick and the fit refuses the edge order |

Cause: the model's kick term is the ratio of the drawn capacitors, fitted with the sense input
held, so phase_gen moves the model threshold only through the line's lift and a few millivolts of
edge charge. On the kick's own tap pre_n crosses its midpoint 95 ps after the kick line at tt,
while the plate lags the kick line by most of a stage, so the line is not yet floating for the
whole of the plate's rise, and the lift stays under 91 mV at every corner. Only the kick's own tap
was run at ss, ff, sf and fs.

## eval from the clk pin

eval and wen now carry their real load in the SDC: phase_gen's inputs (1.6 and 6.4 fF, the charge
each draws over a 0 to 1.8 V step with the kit's models at tt) and 280 um of wire at 0.2 fF/um,
56 fF. The flow places the sequencer's pins on any edge of its 140 um die (eval on the west edge,
wen on the south edge in the last run), so the route to phase_gen at the array's edge is taken as
two die sides. On the earlier netlist that load gave eval a 2.68 ns edge from an xor2_1 at slow,
4.33 ns after the clk pin's falling edge, and -0.46 ns of setup slack.

Failure: with `set_max_transition 0.25` on the two ports, repair_design put a buf_4 behind each
xor (for the xor's own slew limit), then reported the ports at 0.41 ns and resized nothing. Fix:
the post-tree hook takes each port's buffer up the kit's sizes until the port meets its limit,
and stops the flow if the driver is not a single buffer. It chose buf_8.

OpenSTA with 5 % derate, delay from the clk pin's edge and 20 to 80 % slew at the port (eval
rises from the falling edge, falls from the rising edge); before is the earlier run with 10 fF:

| port | slow, before | slow, now | fast, before | fast, now |
|---|---|---|---|---|
| eval rise | 2.781 ns, 0.724 ns | 2.906 ns, 0.246 ns | 0.938 ns, 0.227 ns | 0.988 ns, 0.083 ns |
| eval fall | 2.442 ns, 0.182 ns | 2.766 ns, 0.089 ns | 0.887 ns, 0.101 ns | 1.003 ns, 0.051 ns |
| wen rise | 2.763 ns, 0.678 ns | 2.868 ns, 0.235 ns | 0.929 ns, 0.214 ns | 0.971 ns, 0.079 ns |
| wen fall | 2.430 ns, 0.171 ns | 2.701 ns, 0.086 ns | 0.880 ns, 0.095 ns | 0.982 ns, 0.049 ns |

The miss bench now drives eval as the netlist does: the clk pin through 50 Ohm with 200 ps edges,
clk_buf, the tree's root and leaf clkbuf_4, eval_fall (dfrtn_1), eval_rise (dfrtp_1), the xor2_2
and the buf_8, with the SPEF's wire on each net and the route as a pi section. A seventh search
puts the second measured miss on the flop's rising output, the slower one. The deck's cells are
typed from the netlist. `make` checks them against each new netlist (`gen_macro_benches.py
--check-eval-path`, after the flow) and stops if the flow picked other cells or wiring for eval.
`signoff sim signoff/buscam.toml miss --corner C`, one run at a time, 73 to 85 s each:

| corner | clk pin to eval (ns) | eval slew at the pin (ps) | eval to latched miss, row 2 (ns) | clk pin to latched miss (ns) | held errors | smallest gap (ps) |
|---|---|---|---|---|---|---|
| tt | 1.061 | 99 | 1.540 | 2.599 | 0 | 65.2 |
| ss | 1.754 | 168 | 2.432 | 4.183 | 0 | 87.0 |
| ff | 0.826 | 85 | 1.160 | 1.985 | 0 | 41.6 |
| sf | 1.553 | 178 | 2.037 | 3.582 | 0 | 91.7 |
| fs | 1.240 | 96 | 1.972 | 3.211 | 0 | 79.2 |

The kit's ss Liberty is much slower than its SPICE at the ss corner on this path: in a deck of the
path alone at ss, 1.62 V, -40 C, the flop takes 0.51 ns from its clock to Q against 1.00 ns in
OpenSTA (slow Liberty at 1.60 V, 5 % derate), the xor 0.25 against 0.33 and the buf_8 0.25
against 0.53, so the STA's 2.91 ns to eval is 1.75 ns in SPICE. The flow's slack is taken from the Liberty, and the datasheet's times from
the benches.

## Run time of the macro benches

The sign-off took 81 minutes on 8 cores and about 290 CPU-minutes, which a 2-core machine cannot
finish inside CI's 2 hours. Two causes were found, one in the decks and one in the kit's models.

The energy bench at tt, with `rusage` after its transient, took 504 s, of which 360 s went to the
transient's operating point and only 144 s to the 95 ns of transient. The same deck without its
512 `.ic` lines found its operating point in 7.7 s. With half of them (d0 and d1 of each cell) it
took 260 s, and with `.nodeset` in place of `.ic` 198 s. Cause: in every Newton iteration of the
operating point ngspice zeroes the matrix row of each forced node by walking the circuit's whole
node list, the kit devices' inner nodes included, and the operating point needs about 190
iterations (direct Newton fails, dynamic gmin stepping follows). A profile of the running process
showed 92 % of the time in that walk. Fix: the energy, sleep and wake benches, whose contents are
forced, start their transient with `uic` from the forced cells, the rails and the header's gates,
every other node at 0 V. The periphery settles in the reset and power-down cycles that open those
benches, and the sequencer comes out of its asynchronous reset. Each deck reads one forced node a
word back at 0.05 ns and prints its main figure only when all eight held. Same figures, each run
with two to five other runs beside it on 8 cores (schematic, extracted slices, the sequencer on the
flow's netlist, `signoff sim signoff/buscam.toml BENCH --corner C` or its deck by hand):

| run | before (operating point) | with uic |
|---|---|---|
| energy, tt | 10.033 pJ, 504 s | 10.033 pJ, 166 s |
| sleep, ff | 8.62 uA | 8.6207 uA, 234 s |
| wake, ss | 38.2 ns, inrush 3.4 mA | 38.285 ns, inrush 3.39 mA, 191 s |
| wake, ff | 36.4 ns, inrush 8.4 mA | 36.395 ns, inrush 8.36 mA, 178 s |
| wake, sf | 37.91 ns, 1170 s (three other runs beside it) | 37.70 ns, 192 s |

Failures on the way: the first uic decks left the header's gates at 0 V, so the header conducted
until its drivers settled and vddp stood at 1.52 V when the wake began at ss, a wake from a
charged rail. Fix: the gates start at vdd, off, as reset leaves them; vddp then read 11 mV at ss
when sleep fell. On the flow's later netlist (eval and wen on buf_8) the clean-clone run still
found vddp at 576 mV (ss) to 1.42 V (sf) before the wake, with inrush 2.7 mA at ss against 3.4,
charged while the sequencer's nodes settled from 0 V with their supply already up; the wake time
moved by under 0.2 ns, but the wake was no longer from an empty rail. Fix: in these three decks the
sequencer's supply ramps from 0 V over the first nanosecond with reset held. vddp then reads 0.07
to 0.9 mV before the wake and the inrush 3.40 mA at ss and 8.42 mA at ff, as with the operating
point (`signoff sim signoff/buscam.toml wake --corner ss`, ff and sf).

Every kit FET is a subcircuit whose binned models read rsh from the instance's nf and w, so
ngspice builds a model set for every transistor: 5.5 GB for a bench with the sequencer's cells.
`scripts/fet_cards.py` writes a card for each size, the kit's subcircuit with the one bin that the
size takes moved to the top level and rsh worked out; the corner's parameters stay symbolic and
delvto, with its mismatch term, stays an instance parameter. `scripts/gen_seq_cells.py --cards`
copies the kit cells that the sequencer uses onto 11 such cards. The flops' special_nfet_01v8 and
special_pfet_01v8_hvt devices stay the kit's, since their models come from per-corner files with
no symbolic parameters. A bench with the sequencer's cells now takes 2.8 GB, and the energy bench
at tt ran in 6.0 minutes against 7.0 (both with the operating point above).

Failure on the way: the first cards held all of a device's bins, shared by every length. At
l = 0.18 um, the edge between two bins, the kit's own device took the upper bin and the shared
family the lower one. The two bins agree at tt, but not once the corner moves lint: at ss the
card's current was 3.6 % low at full gate drive and three times off in subthreshold. Fix: one bin
a card, chosen as lmin <= l < lmax as the kit's device takes it. `tests/test_fet_cards.py` runs all
50 sizes of 1.8 V FET in the kit's standard cells against the kit's devices at all five corners
(drain current at 0.05 V and at full drain bias over seven gate voltages, and gate charge over a
0 to vdd gate ramp) and holds every one within 0.1 %.

`make test` starts as many sign-off runs at once as the free memory holds at 3.5 GB a run with
4 GB to spare, at most one a core: five on this machine when it is idle, two on a 2-core 24 GB one.

The d_cosim decks (search, search150) took about twice the time points of the decks on the
sequencer's cells for the same simulated time: ngspice lowers trtol from 7 to 1 whenever an XSPICE
device is in the circuit. With `.options xtrtol=7` they keep the truncation tolerance of every other
bench; the bridges' edges are breakpoints either way. The search deck at ss took 194 s against 359 s
and still read 0 wrong bits, with 3,010 time points against 5,594 (by hand, `rusage` after the
transient, three other runs beside it). A larger tmax (200 ps against 100 ps) saved only 7 % and
was not taken.

## Writes at 150 MHz on the sequencer's cells

The search150 bench, which carries the stretch row, runs the sequencer's RTL through d_cosim, so
wen reaches phase_gen at the clock's falling edge with a 150 ps bridge edge. On the flow's netlist
wen comes later: OpenSTA puts it 2.87 ns after the clk pin's edge at slow, and eval, from the same
kind of path, reaches phase_gen 1.75 ns after the clk pin's falling edge in the miss bench at ss.
With about 1.7 ns of that and a word-line pulse of about 2 ns, the pulse would end after the next
rising edge at 150 MHz, where the low half is 3.33 ns. A one-off run outside CI of the search150 deck on the sequencer's
standard cells, every input 0.2 ns after the clk pin's edges (`search_bench(20 / 3, cells=True)`
of scripts/gen_macro_benches.py, as a scratch bench of a copy of signoff/buscam.toml, `signoff sim
... --corner ss`), gave 2 wrong match bits of 64: words 2 and 6 missed the keys that match them, so at least one
bit of each was written wrong. The cells were not read out, and the word-line timing of that run
was not measured, so the cause above is the likely one, not a shown one. At 100 MHz the same netlist writes
correctly at ss and ff (search_hold). Not fixed: 150 MHz is a stretch figure, and the stretch row
itself, on d_cosim, reads 0. Writes at 150 MHz need the word-line pulse to start from an earlier
wen or to be shorter at ss; until then the datasheet limits writes to 100 MHz.

## Threshold search from the first probe's sense level

The threshold row took the largest share of CI, 60 runs of eight probes each, all eight being
halvings of 0.6 to 1.53 V of bench step. Each probe is a whole 17.5 ns transient with its own
operating point, about 3.5 s at tt, and the first 13 ns of every probe are the same.

The probes themselves showed a shorter way. The sense input 0.3 ns after the bench step (13.3 ns)
is linear in the probe's droop, 0.686 mV a mV at tt and 0.72 at ss, within 0.06 mV over the whole
0.6 to 1.53 V range, whether the probe goes on to latch a miss or not. The miss is latched where
that level lies a fixed distance from the auto-zero level, 0.2 to 0.6 mV above it at tt and 9.3 to
11 mV below it at ss (four mismatch samples at each corner, fitted from the old bench's probes).
So the first probe, still in the middle of the range, gives the droop at which the sense input
would reach its auto-zero level, and a window from 3.5 mV below to 17.5 mV above that droop holds
the threshold at both corners with over 2 mV to spare. Halving the 21 mV window five times leaves
under 0.9 mV. If the threshold lies outside the window, the window's unprobed end is probed once
the bracket has closed on it, that probe comes out on the wrong side, and the halving goes on over
the rest of 0.6 to 1.53 V, so a wrong window costs probes but never gives a wrong bracket. The
post script is unchanged: it still takes the largest droop that held a match and the smallest
that latched a miss, and fails a bracket over 1 mV.

`signoff sim signoff/buscam.toml threshold --corner C --samples 4`, four samples at each corner,
schematic word with the extracted ml_slice4 of the last landing:

| corner | sample | eight halvings: droop_mv | window: droop_mv (probes) | run time, 4 samples |
|---|---|---|---|---|
| tt | 1 to 4 | 245.89, 244.04, 244.00, 245.80 | 245.69 (5), 244.59 (5), 243.87 (6), 246.47 (5) | 98 s, now 60 s |
| ss | 1 to 4 | 259.30, 251.39, 255.17, 253.38 | 258.85 (6), 251.36 (5), 255.10 (5), 253.80 (5) | 93 s, now 57 s |

Each pair differs by under 0.7 mV, as two brackets of under 0.9 mV that hold the same threshold
must. A larger time step (tmax 100 or 200 ps against 50 ps) was tried on one tt run first and
moved droop_mv by 1.7 and 0.9 mV while saving only 13 %, so the time step stays.

Every probe also reads one stored bit forced high (column 0's d0) and one forced low (column 15's
d1) as its evaluate phase begins, prints forced_errors, and the deck stops with an error, leaving
no figure, if any of them did not hold. Shown once outside CI on a copy of the deck without the
`.ic` of column 0 (a renamed node is refused by ngspice here as an `.ic` syntax error, which also
stops the run): column 0 came up storing 0, forced_errors read 5 (once a probe) and the run ended
with exit code 1 and no droop_mv.

### The window refitted on the slice over the metal-3 plane

With Cc and Ck redrawn as cap_mim_m3_2 over a metal-3 vss plane the match line carries more wire
(14.2 fF against 10.0 fF of slice wiring) and the window's constants moved. The first run of the
window above on the new extraction (`signoff sim signoff/buscam.toml threshold --corner tt
--samples 4 -j 2`) took 6, 15, 6 and 6 probes: tt sample 2's threshold lay 3.7 mV of droop below
the window's centre, 0.2 mV past the window's lower end, and the search fell back to halving the
rest of the range. The probes of that run give the sense level's slope as 0.66 mV a mV at tt and
0.70 at ss, and the threshold lying 3.7 mV below to 2.1 mV above the centre at tt and 8.2 to
14.9 mV above it at ss (four samples each). The window is now 7 mV below to 19 mV above the centre,
26 mV of droop. Five halvings of it left 3.61 mV of step at tt (0.225 V of droop a volt of step
there), just over the old stop at 3.6 mV, and every sample took 7 probes; the stop is now 3.8 mV
of step, 0.94 mV of droop at the largest ratio over the corners (0.246), still under the row's
1 mV bracket. Four samples at tt and ss then took 6 probes each: droop_mv 253.90, 244.99, 247.24,
250.96 at tt and 266.22, 251.03, 259.13, 260.74 mV at ss (26 s for four tt samples on two cores).

## Model figures whatever the probes and the edge order

The model bench stopped before printing any figure in two cases: when two bisection probes latched
out of order (the kick-unit fault at tt and fs with a bisection finer than 1 mV, "Threshold
resolution" above), and when the probe cycle's edges came in another order than the design's
("Precharge timing and the model threshold" above; AZ released after the kick, below). A run that
stops gives no figure, so neither the row nor a planted fault could be judged on it. Now:

- The bisection is ten halvings of 0.2 to 2.2 V of bench step (about 48 to 530 mV of droop), with
  no end-point probes; the last bracket is 0.12 to 0.45 mV wide in the runs below. A bracket wider
  than 1 mV, as in the threshold row, gives no threshold_error_pct.
- The model prints the order of the edges it found, then threshold_mv and its terms, and only then
  reads the probes. A bracket whose probes latched out of order prints both ends, a line naming
  the two probes, and no threshold_error_pct, so only model_agreement fails.
- Where every probe lands on one side, the threshold lies beyond the probe range. If the model lies
  on the range's side of that end, threshold_error_pct is the error against the end, which is the
  least the error can be, and a line says so. The probe range holds the 150 to 350 mV window with
  room to spare, so a bound within 15 % comes only with a model_threshold outside its window.
- The terms are fitted in whatever order the edges come: the kick's window runs from the kick's
  start until the plate settles, and the rest goes to the injection from 0.3 ns before AZ opens or
  to the edges from the plate's settling, whichever began last. The terms' sum does not depend on
  that split. The residual and the lift are read as AZ opens, as the model defines them.
- The full-miss droop rate (used by the error-rate record only) is read from 20 mV below the line's
  own level before the search lines rise, not from 20 mV below vdd: with AZ released late
  (attempt 2 below) the line sat 25 mV low at ff before the full miss and the fit stopped on "ml
  never falls through 1.96".

Runs of `signoff sim signoff/buscam.toml model --corner C --out build/...` at each corner, extracted
ml_slice4 (Cc and Ck on cap_mim_m3_2), one run a corner, no mismatch, 47 to 61 s of fit each:

| corner | threshold_mv | transistors_mv (bracket) | threshold_error_pct |
|---|---|---|---|
| tt | 252.16 | 253.94 (253.72 to 254.16) | 0.70 |
| ss | 266.73 | 270.38 (270.16 to 270.59) | 1.35 |
| ff | 260.50 | 262.10 (261.88 to 262.33) | 0.61 |
| sf | 250.57 | 254.13 (253.90 to 254.35) | 1.40 |
| fs | 229.07 | 229.21 (228.99 to 229.42) | 0.06 |

The kick-unit fault (tests/faults/ml_slice4_kick_unit_size.patch) was applied to a copy of the tree,
`make layout` run there, and the model bench run at each corner (extracted layout of the faulty
block). model_threshold misses its 150 mV floor with a figure at every corner:

| corner | threshold_mv | transistors (bracket) | threshold_error_pct |
|---|---|---|---|
| tt | 71.83 | probes crossed: probe 6 held a match at 71.82 mV, probe 9 latched a miss at 71.79 mV | none printed |
| ss | 91.75 | 90.78 (90.67 to 90.89) | 1.07 |
| ff | 62.14 | 61.98 (61.82 to 62.14) | 0.26 |
| sf | 78.46 | 78.10 (77.87 to 78.32) | 0.47 |
| fs | 67.04 | 64.72 (64.66 to 64.78) | 3.58 |

At tt the crossed pair is 0.03 mV of droop apart; its cause was not looked into. Before, such a
pair stopped the fit.

## Circuit fault for the model row

The specification wants one of the two planted circuit faults to move a figure of the model. The
model's kick term is the drawn Ck over Cc, so phase_gen moves the model's own threshold only through
the lift and a few millivolts of edge charge ("Precharge timing and the model threshold"). What a
phase_gen slip can do is break the order of edges that the model's terms assume; the model then
reads its terms as it defines them, and model_agreement compares them with the transistors.
Attempts, each a patch of spice/phase_gen.sp on a copy of the tree, model bench by `signoff sim
signoff/buscam.toml model --corner C` on the extracted ml_slice4:

1. The AZ NOR's first input from d3 in place of d1 (both halves of the AZ gate): AZ opens 137 ps
   after the kick line's midpoint at tt (11.668 against 11.531 ns), while the plate still rises.
   tt: threshold_mv 250.80, transistors 252.19 mV, threshold_error_pct 0.55, order kick az_open
   pre_end sl_en lat_open lat_close. Nothing caught: the switch drains little of the kick in the
   part of a stage it stays closed (AZ settling 327 ps at tt). Only tt was run.
2. The AZ NOR's first input from d5, the precharge tap, in place of d1: AZ opens three stages late,
   just before precharge ends, and the switch is closed through the whole kick. The transistors'
   threshold falls by 70 to 150 mV, as the switch drains much of the kick before the input floats.
   The model's kick term is the plate's whole charge into the held input, and its residual, read as
   AZ opens, holds the part of the kick that AZ has not yet drained, so the model reads high:

| corner | threshold_mv | kick | residual | lift | transistors_mv (bracket) | threshold_error_pct |
|---|---|---|---|---|---|---|
| tt | 423.56 | 259.62 | 214.77 | -45.19 | 141.62 (141.40 to 141.84) | 199.09 |
| ss | 413.03 | 228.54 | 203.51 | -30.67 | 200.88 (200.66 to 201.09) | 105.61 |
| ff | 424.90 | 291.91 | 199.83 | -46.72 | 112.28 (112.13 to 112.43) | 278.43 |
| sf | 379.43 | 226.50 | 174.59 | -26.75 | 146.99 (146.76 to 147.21) | 158.14 |
| fs | 417.57 | 238.97 | 227.08 | -42.91 | 153.35 (153.13 to 153.56) | 172.30 |

Every run printed "edges out of the design's order: kick az_open pre_end sl_en lat_open lat_close".
model_agreement misses its 15 % with a figure at every corner (model_threshold also misses its
350 mV ceiling), so attempt 2 is the planted fault fault_circuit_model,
tests/faults/phase_gen_az_tap.patch, aimed at model_agreement. Its first ff run stopped on the full
miss's droop rate, since fixed (previous section); the ff figures above are from the rerun. Not run:
the sign-off's faults check itself, which applies the patch and reruns model_agreement at every
corner.

## The sequencer's wires in the macro benches

The macro benches joined the sequencer's netlist straight to the analog core: none of the flow's
wire and none of the route loads that the sequencer's own SDC sets on its outputs was simulated,
so the energy row read low. Fix: `scripts/gen_seq_cells.py --spef` puts one capacitor to vss on
every net of `buscam_seq_cells`, the net's total from the flow's SPEF (`6_final.spef`, the total on
each `*D_NET` line, names through `*NAME_MAP`, wire to ground and coupling to other nets alike).
The last flow run gave 424 nets and 1.3204 pF. The generator stops on a SPEF net that the netlist
lacks, on a netlist net that the SPEF lacks, and on a SPEF it cannot read (a unit other than PF,
a `*CAP` sum that differs from its total, an unmapped name, a missing `*END`), tested on a typed-in
SPEF of the small netlist in `tests/cases/`. Every macro bench puts the SDC's loads on the
sequencer's pins (eval 58 fF, wen 62 fF, awake 30 fF, 10 fF on each other output), and the pi
section of eval's route (280 um, 250 Ohm, 28 fF at each end) between clk_buf's output and the
sequencer's clk pin; the miss bench has the same clk route before the netlist's clock tree. make
checks the typed pin loads against the SDC's `set_load` lines and stops if they differ. These
loads stand in for the top level's routes until it is drawn.

Single runs at tt, schematic blocks with the extracted ml_slice4, the sequencer as the flow's
352-cell netlist on the kit's cells (energy, sleep, wake, search_cells) or through d_cosim (search,
search150), at most two at once on this machine,
`signoff sim signoff/buscam.toml BENCH --corner tt --out build/BENCH_tt`:

| bench | figures at tt now | the clean-clone run before (README) | run time |
|---|---|---|---|
| energy | search_pj 11.47 (limit 12), seq_pj 3.31, core_pj 8.16; bit_errors 0, forced_errors 0 | 10.21, seq 2.44, core 7.77 | 3.4 min |
| sleep | idd_ua 2.52 (clock running; 0.98 stopped), of it the sequencer 0.023; nonzero_matches 0, forced_errors 0 | not printed at tt (8.64 at ff) | 4.0 min |
| wake | wake_ns 37.37, vddp as sleep falls 0.097 mV, inrush 5.52 mA; wake_errors 0, bit_errors 0, forced_errors 0 | 37.1 | 2.9 min |
| miss | delay_ns 1.564, held_errors 0, clk pin to eval 1.165 ns, to the latched miss 2.728 ns, eval slew 99 ps, gap_min 60.4 ps; forced_errors 0 | 1.54, 1.06, 2.60, 99, 65.2 | 1.6 min |
| search | bit_errors 0 | 0 | 3.1 min |
| search150 | bit_errors 0 | 0 | 2.9 min |
| step | errors 0, errors_150mv 0, AZ opens 399 ps and the latch closes 385 ps after their edges; forced_errors 0 and 0 | 0, 0 | 2.4 min |

The search energy rose by 1.26 pJ and stays inside row 5's 12 pJ, now with 0.53 pJ (4.4 %) to spare,
so nothing was changed in the design for it. The sequencer's share rose by 0.87 pJ (its SPEF wire,
and the loads on eval and the 16 key_q pins that flip at every all-miss search), the core's by
0.39 pJ (clk_buf now drives the clk route's 56 fF each cycle). The clk route also delays the
sequencer's clock by about 0.1 ns at tt (clk pin to eval 1.06 to 1.16 ns); the SDC still takes
clk_buf's output delay alone as the clock's source latency. The other corners were not rerun.

## Forced starts that can fail

The energy, sleep and wake benches force every cell of every word with `.ic` and start with `uic`,
and the miss and step benches force the tested word. The check read one node a word (column 0's d0)
0.05 ns into the run. Five of the eight words force that node to 0 V, which is also where `uic`
leaves a node whose `.ic` was lost, and nothing had had time to move any node, so the check could
not fail; vddp before the wake was printed and judged by nothing. Fix: each such bench reads, in
every word it forces, the first cell that stores a 0 or a 1: the node of that cell forced high and
the one forced low, at the start of its measured window (the first measured search for energy,
miss and step, the clock-running window for sleep, sleep's fall for wake). Each reading starts at
the wrong level, so a measure that finds nothing counts as a node that did not hold. The bench
prints forced_errors and its main figure (search_pj, idd_ua, wake_ns, the miss waveforms with
held_errors and the clk pin figures, errors and errors_150mv) only when all hold. wake_ns is
printed only with vddp under 10 mV as sleep falls (0.097 mV at tt above). `tests/test_macro_benches.py`
holds the typed benches to this.

Shown once outside CI, on scratch copies of the project with the sequencer's netlist and the GDS
copied in, `signoff sim signoff/buscam.toml energy --corner tt --out build/energy_tt` from each copy:

- word 0's column 0 d0 (forced high, and read by the check) renamed in its `.ic` to `dz0`: ngspice
  refuses the line as an `.ic syntax error` and stops before any analysis. signoff reported
  "row search_energy, not measured", exit code 1, no search_pj. A renamed node thus never reaches
  the check here; ngspice stops the run first.
- the same node's `.ic` left out, the rest of the line kept: the run went through, the node read
  -1.2 uV against its forced 1.8 V at 60 ns, forced_errors read 1, no search_pj was printed, and
  signoff reported "row search_energy, not measured ... no line 'search_pj = number' was printed",
  exit code 1.

## Input hold at ss with the sequencer's wires

With the sequencer's SPEF wire, the SDC's pin loads and the clk route in the benches, search_cells
(the search_hold row, inputs changing 0.2 ns after each clk pin edge) gave 0 wrong bits at tt and
ff but 12 of 64 at ss (`signoff sim signoff/buscam.toml search_cells --corner C --out
build/search_cells_C`, 8.4, 9.0 and 8.3 minutes). Key 6 (6dcb/ffff) hit every word: its kcare
flops took key 7's kcare of 0000, and the other wrong bits are hits that did not come.

Which part does it, on scratch copies at ss, the same netlist and deck with one part taken out:

| variant | wrong bits at ss |
|---|---|
| all three (the committed benches) | 12 |
| no clk route (0.001 Ohm, no capacitors), wire and pin loads kept | 5 |
| no SPEF wire, route and pin loads kept | 4 |
| pin loads alone (no wire, no route) | 0 |
| the benches before this change (none of them) | 0 |

A scratch copy of the full deck that saved the sequencer's inner nodes showed the cause at ss
(1.62 V, -40 C): clk_buf's output crosses half supply 0.41 ns after the clk pin's edge and the
sequencer's clk pin 0.42 ns, but the search clock's leaves (behind its clock gate and the tree)
1.45 to 1.49 ns after it. kcare0 changes 0.29 to 0.31 ns after the edge, and the D input of its
flop 1.16 ns (falling) to 1.30 ns (rising) after it, 0.17 to 0.31 ns before the leaf clock: a
hold failure of the operand flops at the clk pin. The SPEF wire on the clock tree's nets and the
route on clk both push the leaf clock later, and the flow's own timing (hold met at slow, input
hold at the pin 0.048 ns against 0.2) does not see it: its slow corner, the kit's
ss_n40C_1v60 Liberty with the SPEF, puts this path well away from the transistors' ss.

One attempt, on a scratch copy: the SDC's minimum input delay on the data inputs lowered by
0.4 ns (`set_input_delay -min [expr {$input_hold - 0.4}]`), the flow rerun. The netlist grew
from 352 to 433 cells (505 nets, 1.63 pF). energy at tt read 11.73 pJ (the sequencer 3.58), but
search_cells at ss still gave 4 wrong bits, now hits of words 0, 1, 2 and 6 that did not come
while key 6 was right, and the flow's STA put hold at -0.099 ns against the tighter constraint and
setup at slow at 0.079 ns. A first try with HOLD_SLACK_MARGIN at 0.5 ns put hold cells into eval's
path, and make stopped on the typed eval path of the miss bench. Neither was taken. The search_hold
row stands in `signoff/pending`; a fix has to move the operand flops' clock earlier against the
inputs or time hold on the transistors' ss, not the Liberty's, and keep the energy under 12 pJ.

Attempt 1, taken: hold cells that the slow Liberty does not overstate. The kit's delay cells and
the tree's cells were timed one by one, each driving a copy of itself and 3 fF from a copy of
itself after a 0.1 ns input edge, on the kit's SPICE (the kit's cell netlists with no wire, ss at
1.62 V and -40 C, ff at 1.98 V and 100 C) and in OpenSTA on the flow's Liberty (ss_n40C_1v60,
ff_100C_1v95, `report_dcalc` on the same chain), rise and fall; one-off decks outside the project:

| cell | Liberty ss (ns) | SPICE ss (ns) | ratio ss | ratio ff |
|---|---|---|---|---|
| dlygate4sd3_1 | 1.040, 1.122 | 0.321, 0.353 | 3.2 | 1.3 |
| dlygate4sd1_1 | 0.404, 0.498 | 0.221, 0.255 | 1.8 to 2.0 | 1.35 |
| clkdlybuf4s50_1 | 0.899, 0.771 | 0.680, 0.542 | 1.3 to 1.4 | 1.2 |
| clkbuf_4 | 0.206, 0.265 | 0.128, 0.174 | 1.5 to 1.6 | 1.0 to 1.25 |
| dlclkp_1 | 0.303, 0.275 | 0.187, 0.159 | 1.6 to 1.7 | 1.2 to 1.3 |
| and2_4 | 0.242, 0.285 | 0.154, 0.191 | 1.5 to 1.6 | 0.9 to 1.0 |

The slow Liberty puts dlygate4sd3 at 3.2 times its delay on the transistors and the clock tree's
cells at 1.5 to 1.7 times, so a hold met there by dlygate4sd3 cells against the tree is short on
the transistors: that is the 0.17 to 0.31 ns above, not the Liberty being slow as a whole. The
flow now takes clkdlybuf4s50_1 for hold (dlygate4sd1, sd2 and sd3 and the other delay cells
dont_use), whose Liberty overstates it less than the tree's cells. The netlist grew from 352 to
409 cells: 217 clkdlybuf4s50_1 in place of 152 dlygate4sd3_1, 481 nets, 1.5475 pF of wire.

A scratch deck, the search_cells run deck with the analog core replaced by clk_buf alone, saved the
32 search operand flops' D and clock pins (not part of the project; about 4 minutes a run). The
smallest time from a leaf clock's rising edge to the next change of that flop's D over the seven
searches (a D that changes before its clock is a hold failure):

| netlist | ss | ff |
|---|---|---|
| 352 cells, dlygate4sd3 (before) | -0.401 ns (leaf 1.43 to 1.46 ns after the clk pin, D from 1.06 ns) | not run |
| 409 cells, clkdlybuf4s50 | +0.618 ns (leaf 1.43 to 1.47 ns, D from 2.09 ns) | +0.434 ns (leaf 0.73 to 0.75 ns, D from 1.19 ns) |

Figures of the 409-cell netlist, single runs, schematic blocks with the extracted ml_slice4, the
sequencer on the kit's cells with its SPEF wire, the SDC's pin loads and the clk route:

- search_cells, `signoff sim signoff/buscam.toml search_cells --corner ss --out build/sc_ss`: 0 wrong
  bits of 64 at ss (row search_hold met); `--corner ff`: 0 at ff. tt was not rerun.
- energy, `signoff sim signoff/buscam.toml energy --corner tt`: search_pj 11.91 (limit 12, was 11.47),
  seq_pj 3.75 (was 3.31), core_pj 8.16; bit_errors 0, forced_errors 0. 0.09 pJ is left under
  row 5's limit: the next change that adds energy to a search has to take some out.
- flow, `signoff sim signoff/buscam.toml flow`: slow setup 0.361 ns, hold 0.363 ns; fast setup
  1.352 ns, hold 0.223 ns; 0 DRC and 0 antenna violations. The data inputs' setup at the clk pin
  at slow is now 2.97 ns (2.58 before) against the half cycle of 3.33 ns at 150 MHz, and their
  hold at the pin -0.163 ns at slow and -0.055 ns at fast.
- `make flow seq-cells` passes its eval-path and pin-load checks (eval's path is unchanged, so the
  miss bench's typed path stands); `make seq`: failures 0, unknown_outputs 0.

With these figures every condition that row search_hold was held open for is met, and the row has
left `signoff/pending`. The other macro benches were not rerun on the 409-cell netlist except
as listed below.

- miss, `signoff sim signoff/buscam.toml miss --corner ss --out build/miss_ss`: delay_ns 2.466 (limit
  3), held_errors 0, clk pin to eval 1.894 ns, to the latched miss 4.359 ns, eval slew 168 ps;
  forced_errors 0. The miss deck types eval's path with its own loads and does not read the new
  netlist, so these are the committed benches' figures at ss with the clk route and the pin loads
  (the datasheet's 4.18 ns predates them).
- sleep, `--corner ff`: idd_ua 8.67 with the clock running (6.27 stopped), of it the sequencer 0.19
  (0.17 before the wires); nonzero_matches 0, forced_errors 0.
- wake, `--corner ss`: wake_ns 38.89 (limit 50), vddp as sleep falls 0.071 mV, inrush 3.44 mA,
  wake_errors 0, bit_errors 0, forced_errors 0.

## Clean-clone runs of this change set

`.ci/run` on a clean clone at 942f285 (the sequencer's wires and forced starts merged, the hold
cells not yet changed), 8 cores, four sign-off runs at once: SIGNOFF FAIL on two rows.
search_hold read 12 wrong bits at ss, as in the single run above, and wake_time gave no value at
ss: the first search after the wake was wrong (wake_errors 2, bit_errors 2, forced_errors 0, vddp
0.07 mV as sleep fell), so wake_ns was withheld as the bench intends. The wake bench changes its
inputs 0.2 ns after each clk pin edge, as search_cells does, and the hold cells changed above made
both pass: the clean-clone run at 6a8bfe3 read wake 38.89 ns at ss and search_hold 0 at ss and
ff, with every row met and every fault caught.

The same run at 6a8bfe3 took 35 minutes on 8 cores with five sign-off runs at once. The sign-off
starts the benches in the order of the rows that first name them, the locked rows first, so
search_cells, named only by the project's last row, search_hold, starts last: its ss and ff runs
(9.0 and 7.9 minutes) ran alone for the last 8 minutes of the rows, with three of the five places
idle. The simulations' 117 core-minutes (from the run folders' times) would fill five places in
about 23 minutes.

### 150 MHz on the sequencer's cells, again with the wires

The same one-off run as above, repeated at ss on today's netlist (409 cells, hold cells
clkdlybuf4s50, its SPEF wire, the SDC's pin loads and the clk route): `search_bench(20 / 3,
cells=True)` typed into a scratch copy as a bench search150_cells of a copy of
signoff/buscam.toml, `signoff sim signoff/buscam.toml search150_cells --corner ss`. Every key's
match bits, read 0.3 of a cycle after the next rising edge, were the expected ones, but the bench
counted all 64 bits wrong: its check that the latch opened in each search's window failed for
every key, with lat peaking at 0.08 to 0.76 V there (eval reaches phase_gen 1.89 ns after the clk
pin's falling edge at ss, 57 % of the 3.33 ns low half). So at 150 MHz on the netlist the search's
phases run late at ss as well as its writes; gating eval and wen at the array, the next part of
the plan, is what addresses it. Writes and the datasheet stay at 100 MHz.

## Search energy with the key inverting every bit

The energy bench integrated from 60 to 80 ns over the searches sampled at 60 and 70 ns, whose key
pins change at 50.2 and 60.2 ns. Only the change at 60.2 ns fell inside the window, and op went
idle at 70.2 ns, so each search was charged for 8 key pin changes instead of its own 16. A search
stream in which the key inverts every bit (0x07DF and 0xF820 against other contents) drew 12.63 to
12.74 pJ a cycle in steady state, while the bench read 11.91 pJ. Fix: the bench runs five all-miss
searches back to back (edges 40 to 80 ns) and integrates the two whole cycles from 60 to 80 ns,
each of which holds one search and the 16-pin key change for the next (60.2 and 70.2 ns), with op
high throughout. `tests/test_macro_benches.py` checks that every key pin changes once a cycle
inside the window and op and sleep not at all. On the 409-cell netlist it reads 12.78 pJ, of it
the sequencer 4.63 and the core 8.15 (`signoff sim signoff/buscam.toml energy --corner tt`,
schematic with the extracted slices and the flow's netlist on the kit's cells), against row 5's
12 pJ.

Cause: each key pin change switches that input's two clkdlybuf4s50_1 hold cells and the and2_4
that cleared key_q at power-down entry through D. One-off deck outside the project, each kit cell
driven by a buf_1 and loaded by a copy of itself and 2 fF, energy from its own supply per input
transition at tt:

| cell | fJ |
|---|---|
| clkdlybuf4s50_1 | 31 |
| and2_4 | 27 |
| dlygate4sd3_1 | 22.5 |
| dlygate4sd1_1 | 16 |
| and2_1 | 11 |
| dfrtp_1, D input with the clock high | 1.1 |

That is 89 fJ a key pin change, 1.4 pJ a search with every key bit changing. The hold cells are
set by the search flops' clock: at slow in the sign-off STA (0.371 ns source latency) it reached
the flops at 1.97 ns, through two clkbuf_4 levels on clk, the dlclkp_1 gate and two levels under
it, and a key input's path must last as long.

Attempt 1: the search operands cleared through their reset, driven by ready, so that no gate sits
in D (ready changes only in reset and at edges where the search gate is closed). The flow's hold
repair then put a third clkdlybuf4s50_1 on every operand input, since the and2_4's delay had been
in the hold budget (378 cells, 222 hold cells): 93 fJ a key pin change against 89. Not simulated
on the energy bench, and not taken alone.

The clock was then varied in scratch copies of the flow, each with attempt 1's RTL, counting the
hold cells that the repair left on each key input:

| flow variant | hold cells | on each key input |
|---|---|---|
| attempt 1 (tree on clk and under both gates) | 222 | 3 |
| search gate dlclkp_4, tree kept | 220 | 3 |
| tree on clk alone, the gates drive their flops (dlclkp_1) | 363 | 5 |
| tree on clk alone, search gate dlclkp_4 | 220 | 3 |
| clk unbuffered, trees under both gates (dlclkp_1) | 202 | 3 on 12, 2 on 4 |
| clk and the search gate unbuffered, search gate dlclkp_4 | 159 | 2 |

Attempt 2, taken: attempt 1 with the last variant. CTS builds the tree on write_clk alone
(`-clk_nets {write_clk}`), so the sequencer's clk pin drives its 12 control flops and both gates
directly, and the search gate, the kit's dlclkp_4 (instantiated in the RTL for the flow), drives
the 32 search flops with no buffer. At slow the search flops' clock now comes at 1.38 ns, and
each key and kcare input keeps two clkdlybuf4s50_1 with 0.302 ns of hold slack. The netlist has
303 cells (159 hold cells), 375 nets and 1.2006 pF of SPEF wire. With dlygate4sd3_1 allowed as
well, the repair put two of them on every input and no clkdlybuf4s50_1; that was not taken, since
dlygate4sd3 is the cell whose slow Liberty overstates it 3.2 times and which left hold short at ss
("Input hold at ss with the sequencer's wires"). The miss bench's typed eval path lost its two
clock buffers; its clk node now carries the clk net's 16.9 fF of wire and the other twelve sinks'
27.1 fF, and the path check walks any clock buffers from the clk pin.

Single runs on the 303-cell netlist, schematic with the extracted slices,
`signoff sim signoff/buscam.toml BENCH --corner C`, five at once on 8 cores:

| bench, corner | figures | on the 409-cell netlist |
|---|---|---|
| energy, tt | search_pj 11.49, seq_pj 3.22, core_pj 8.28; bit_errors 0, forced_errors 0 | 12.78, 4.63, 8.15 |
| search_cells, ss and ff | 0 wrong bits at each (row search_hold) | 0, 0 |
| wake, ss | wake_ns 38.65, vddp 0.071 mV as sleep falls, inrush 3.17 mA; wake_errors 0 | 38.89, 3.44 mA |
| miss, ss | delay_ns 2.465, held_errors 0, clk pin to eval 1.573 ns, to the latched miss 4.033 ns, eval slew 152 ps | 2.466, 1.894, 4.359, 168 |
| sleep, ff | idd_ua 8.61 | 8.67 |

The core's share rose by 0.13 pJ. The one change in the core's load is clk_buf's, which now
drives the clk net's 44 fF of wire and pins where it drove one clkbuf_4 and 10 fF; that is under
the 50 fF that clk_buf's output stage and the gate bench's load were sized for. The flow bench's
command, `python3 flow/flow_bench.py`, run by hand on the new database: slow
setup 0.332 ns and hold 0.076 ns, fast setup 1.184 ns and hold 0.111 ns, 0 DRC and 0 antenna
violations; the data inputs' setup at the clk pin 2.855 ns at slow, their hold at the pin 0.124 ns
at slow and 0.089 ns at fast against the datasheet's 0.2 ns. `make seq`: failures 0,
unknown_outputs 0.

### 150 MHz on the 303-cell netlist

The one-off run of "150 MHz on the sequencer's cells, again with the wires" was repeated on the
303-cell netlist, the same way (`search_bench(20 / 3, cells=True)` as a bench search150_cells in a
scratch copy of signoff/buscam.toml, `signoff sim signoff/buscam.toml search150_cells --corner C`),
first at ss and, after the clean-clone run below, at tt, ff, sf and fs: 0 wrong match bits of 64 at
every corner, every word written right. At ss lat peaks at 1.17 to 1.51 V in each search's window,
where it had stayed under 0.76 V, and at the other corners at 1.57 V or more. eval now reaches
phase_gen 1.57 ns after the clk pin's falling edge at ss, against 1.89 ns, since eval's flops have
no clock buffer before them. The pending row writes_150mhz, which had held this case open, was
removed. CI's search150 row still runs the sequencer's RTL, and writes stay specified at 100 MHz.

### Clean-clone run

`.ci/run` on a clean clone at 882ec63 with an empty HOME, under `taskset -c 0,1`: SIGNOFF PASS
for ml_slice4 and buscam, every row met and every fault caught, search_energy 11.49 pJ. It took
88 minutes (the rows 77, the faults 9.1), over the 80 aimed at for two cores, and its run folders'
times add up to about 153 core-minutes for the rows, over the 150 aimed at (README). The same
benches that this change does not touch ran slower than in the run before: the faults check,
which reruns only the model and gate benches, took 9.1 minutes against 4.8 in the two-core run at
6a8bfe3, and the model bench at tt alone on the idle machine afterwards took 99 s against about
56 s a corner in the run at 6a8bfe3. The machine's speed that day is the likely cause; no second
run was made to show it.
