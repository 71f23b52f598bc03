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
about 4.6 uA of the sleep budget. The header and trickle devices are drawn at L = 0.18, which costs
about a third of the drive. The main device is 600 um for about 10 Ohm at ss.

## Control-language comparisons

`let g = k > vhalf` inside `.control` is an output redirect in ngspice. It leaves g equal to k and
writes a file named vhalf. `max([a, b])` is not a two-element maximum either. The benches compare
with `gt` and `lt` and pick a larger value with `if`.

## Quick runs of d_cosim decks

Outside signoff, `$ROOT` in an included file is not replaced, and ngspice then cannot open the
sequencer image. A quick run needs a copy of the d_cosim wrapper with the path filled in; signoff
fills it in by itself.
