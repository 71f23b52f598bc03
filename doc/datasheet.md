# Buscam datasheet

Buscam is a ternary CAM of 8 words by 16 bits with one search or one write per cycle of a
100 MHz clock. A search compares a key, with a care bit per column, against every word and
returns one match bit per word. A stored X matches either key bit, and a masked key column
matches every word. The contents are kept in power-down.

## Pins

| pin | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | clock, 100 MHz nominal; every input is sampled at its rising edge |
| rst_n | in | 1 | asynchronous reset, active low; reset leaves the macro powered down |
| sleep | in | 1 | power-down request, synchronous like every other input |
| op | in | 2 | 0 idle, 1 search, 2 write; taken only while ready is high |
| addr | in | 3 | word to write |
| data, care | in | 16 | value to write; care 0 stores X |
| key, kcare | in | 16 | search key; kcare 0 masks the column |
| match | out | 8 | one bit per word, 1 on a hit; 0 throughout power-down |
| ready | out | 1 | the macro takes an op at the next rising edge |
| vdd, vss | supply | | 1.62 to 1.98 V, always on |

## Operation

A search sampled at rising edge n evaluates in the low half of cycle n. Its match bits are
latched when eval falls at edge n + 1 and hold until the next search evaluates, so they are read
in the high half of cycle n + 1 or later. During a search's evaluate phase the outputs of a
missing word fall from 1 to 0, so they must not be read then.

A write sampled at edge n writes the whole word in cycle n, through a self-timed word-line pulse
that starts at the falling edge and ends inside the same cycle. A search may follow in the next
cycle.

## Input timing

Setup and hold are given at the clk pin, so they include the clock buffer in front of the
sequencer (251 ps from the clk pin to the sequencer's clock at tt, 371 ps at ss and 191 ps at ff,
gate bench, schematic).

| parameter | value | note |
|---|---|---|
| input hold after clk rising | 1.0 ns | every macro bench changes its inputs exactly 1.0 ns after a clk pin edge |
| input setup before clk rising | 8.8 ns | what the benches show at 100 MHz; a tighter figure needs the sequencer's flow timing, which is not built yet |
| clk edges | 200 ps | as driven by the benches through 50 Ohm |

## Power-down and wake-up

Raising sleep powers the periphery down: the edge that samples it drops ready and clamps the
match outputs to 0, the next edge turns both header stages off, and the one after stops the
sequencer's clock. The clock must run for three cycles after sleep rises so that the entry
completes. After that the clock may stop or keep running.

Lowering sleep just after a rising edge (edge 0) wakes the macro: edge 1 turns the trickle header
on, edge 2 the main header and raises ready, and the first op is sampled at edge 3. The clock
restarts by itself at edge 1 through the clock buffer's gate. If sleep rises again during wake-up
the macro returns to power-down, and a low on sleep that no rising edge samples has no effect.

## Layout

The four match-line slices of words 0 to 3 are drawn as one block, ml_slice4, 28.8 by 24 um
(691.2 um²), at the 6 um pitch of the array's word rows. The slices of words 4 to 7 and the rest
of the macro are not drawn yet.

![ml_slice4](ml_slice4.png)

## Figures

From the clean-clone run of `signoff run signoff/buscam.toml` named in the README, at the five
corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, high res and cap), ff (1.98 V, 100 C, low res and
cap), sf (1.62 V, -40 C) and fs (1.62 V, 100 C). Words 0 to 3 and every slice a bench tests are
the extracted ml_slice4 (capacitance only). The rest of the macro is schematic with estimated wire
loads, and the schematic slices of words 4 to 7 carry the extracted wiring of a drawn slice.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| evaluate edge to latched miss (ns) | 1.54 | 2.39 | 1.16 | 2.01 | 1.96 | 3 |
| wake, sleep falling to first correct search (ns) | 36.6 | 37.5 | 36.2 | 37.3 | 37.1 | 50 |
| miss threshold, mean ± 3 sigma of 30 samples (mV) | 247 to 266 | 242 to 282 | | | | 150 to 350 |
| AZ loop phase margin (deg) | 90.2 | 80.4 | 91.9 | 92.7 | 85.3 | at least 45 |
| start-up residual (mV) | 0.0001 | 0.074 | 0.0004 | 0.006 | 0.005 | 5 |
| sense trip current per slice (uA) | 19.6 | 6.3 | 36.7 | 8.1 | 16.9 | |
| smallest gap of the search edge train (ps) | 64.7 | 86.9 | 41.4 | 91.6 | 79.3 | |
| peak inrush at wake (mA) | 5.5 | 3.0 | 8.4 | 3.0 | 4.9 | |
| clk pin to sequencer clock (ps) | 251 | 371 | 191 | 317 | 308 | |

Every search of the search bench (8 keys at 100 and at 150 MHz) and every supply step of 100 and
150 mV, landed in precharge, at and just before AZ opening, in evaluate and 0.7 ns before the
latch closes, gave the right match bits at every corner.

The search energy with every word missing is 7.79 pJ at tt and the power-down current is 7.4 uA
at ff with the clock running (4.7 uA stopped), both for the analog core alone: the sequencer is
simulated in d_cosim, which draws no current, so its share is not in these figures.

![Single-bit miss at tt](miss_tt.png)

![Threshold probes at tt](threshold_tt.png)
