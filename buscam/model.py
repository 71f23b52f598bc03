"""Sense-path model of the miss threshold in match-line droop.

    dV_th = (vddp * Ck + q_res) / Cc + lift

q_res is the charge left on the sense input besides the kick: switch injection as auto-zero opens,
the other phase edges, the auto-zero residual and the charge that takes the input from its
auto-zero level to the level where the latch decides. A supply step after auto-zero moves the
threshold by its plate coupling, the trip point's shift and the line's own coupling.

The terms describe the design's order of edges (AZ opens, then the kick, the end of precharge, the
search lines and the latch), and are read as defined here whatever order the edges come in. The fit
prints the order it found and its own figures first, then the transistors' threshold from the
bisection and the model's error against it.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy import integrate

from buscam.droop import Bracket, probe_result
from buscam.waveform import WaveformError, first_crossing, read_wrdata, value_at

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# threshold bench timing (benches/model/threshold.sp), as in the threshold row's bench
STEP_S = 13.0e-9
SAMPLE_S = 17.0e-9
PROBES = 10

# the search lines' rise that starts the full miss (benches/model/line.sp)
FULL_MISS_S = 2.6e-9

# widest last bracket of the bisection, in droop, as in the threshold row
BRACKET_MAX_V = 1.0e-3

# the design's order of the probe cycle's edges
ORDER = ("az_open", "kick", "pre_end", "sl_en", "lat_open", "lat_close")

# held deck timing (benches/model/charge.sp)
ML_STEP_S = 15.0e-9
ML_STEP_V = 0.1
SUPPLY_STEP_S = (18.0e-9, 21.0e-9)
SUPPLY_STEP_V = 0.1
RAMP_ABOVE_V = 0.14
RAMP_BELOW_V = 0.08
RAMP_S = (23.0e-9, 35.0e-9)

# decision sweeps (benches/model/decision.ctl), about VM at the nominal and the raised supply
SWEEP_V = ((-0.05, 0.1), (-0.05, 0.2))

# decision probes at the latch's closing (benches/model/close.sp), about the transparent level
CLOSE_START_V = 0.15
CLOSE_SPAN_V = (-0.05, 0.03)
CLOSE_PROBES = 8
CLOSE_RELEASE_S = 16.0e-9

# shortest precharge phase, half of a 150 MHz cycle
SHORTEST_P_S = 0.5 / 150e6


class ModelError(Exception):
    """A simulation failed, or its output is missing, garbled or out of the model's reach."""


# ---------------------------------------------------------------- terms

def kick_term(vddp, ck, cc):
    """Kick in line droop: dV_k = vddp * Ck / Cc = Vk * C_in / Cc."""
    if cc <= 0:
        raise ModelError(f"coupling capacitance {cc} F is not positive")
    return vddp * ck / cc


def kick_voltage(vddp, ck, c_in):
    """Kick on the sense input: Vk = vddp * Ck / C_in."""
    if c_in <= 0:
        raise ModelError(f"sense input capacitance {c_in} F is not positive")
    return vddp * ck / c_in


def residual_term(residual, c_in, cc):
    """Auto-zero residual referred to the line: dV_r = v_r * C_in / Cc, v_r = v_sense(AZ opens) - VM."""
    return residual * c_in / cc


def injection_term(q_injection, cc):
    """Charge the AZ switch and its phase lines leave on the sense input as AZ opens: dV_i = q_i / Cc."""
    return q_injection / cc


def edge_term(q_edges, cc):
    """Charge from the precharge, search-enable and latch edges after the kick: dV_e = q_e / Cc."""
    return q_edges / cc


def decision_term(q_decision, cc):
    """Charge from the auto-zero level VM down to the decision level V_d: dV_d = (Q(VM) - Q(V_d)) / Cc.

    Q(V) is the sense input's charge held at V, so the inverter's Miller charge is in it.
    """
    return q_decision / cc


def lift_term(ml_before_step, ml_az_open):
    """Line level the droop starts from, against its level as AZ opened: dV_l = v_ml(t_step) - v_ml(t_AZ)."""
    return ml_before_step - ml_az_open


def supply_term(step, plate_per_volt, trip_shift_per_volt, c_in, cc, ml_per_volt):
    """Threshold shift for a supply step seen after AZ: dV_s = step * ((q_s - s * C_in) / Cc + m).

    q_s is the charge per volt into the sense input (plate, switch and inverter), s the decision
    level's shift per volt, and m the floating line's own rise per volt.
    """
    return step * ((plate_per_volt - trip_shift_per_volt * c_in) / cc + ml_per_volt)


def sampling_noise(temperature_c, c_in, cc):
    """AZ sampling noise referred to the line: sigma = sqrt(k T / C_in) * C_in / Cc."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / c_in) * c_in / cc


def band_noise(frequency, output_density, gain, f_low):
    """Output noise above f_low referred to the line by the gain at f_low:
    sigma = sqrt(integral from f_low of S_out(f) df) / |H(f_low)|."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum needs rising frequencies")
    if not frequency[0] <= f_low < frequency[-1]:
        raise ModelError(f"the band's lower edge {f_low:.3g} Hz is outside the spectrum")
    inside = frequency >= f_low
    f = np.concatenate([[f_low], frequency[inside]])
    density = np.concatenate([[np.interp(f_low, frequency, output_density)], output_density[inside]])
    variance = integrate.trapezoid(density ** 2, f)
    reference = float(np.interp(f_low, frequency, gain))
    if reference <= 0:
        raise ModelError("the sense path has no gain at the band's lower edge")
    return math.sqrt(variance) / reference


def threshold(terms):
    """dV_th = kick + lift + injection + edges + residual + decision, all in line droop."""
    return sum(terms[name] for name in ("kick", "lift", "injection", "edges", "residual", "decision"))


def error_pct(model, transistors):
    """|model - transistors| / transistors, in percent."""
    if transistors <= 0:
        raise ModelError(f"the transistors' threshold {transistors} is not positive")
    return abs(model - transistors) / transistors * 100


# ---------------------------------------------------------------- waveforms

def charge(time, current):
    """Cumulative charge of a branch current, trapezoidal on the simulator's own time points."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


def charge_between(time, cumulative, start, end):
    return value_at(time, cumulative, end) - value_at(time, cumulative, start)


def edge(wave, name, direction, after, fraction=0.5):
    level = wave["vdd"][0] * fraction
    return first_crossing(wave.time, wave[name], level, direction, after=after, what=name)


def timing(wave):
    """Edge times of the probe cycle from the reference waveform, in whatever order they come."""
    start = 10.5e-9
    times = {
        "az_close": edge(wave, "az", "rise", 5.5e-9),
        "az_open": edge(wave, "az", "fall", start),
        "kick": edge(wave, "kick", "rise", start),
        "kick_start": edge(wave, "kick", "rise", start, 0.1),
        "pre_end": edge(wave, "pre_n", "rise", start),
        "pre_start": edge(wave, "pre_n", "rise", start, 0.1),
        "sl_en": edge(wave, "sl_en", "rise", start),
        "lat_open": edge(wave, "lat", "rise", start),
    }
    times["lat_close"] = edge(wave, "lat", "fall", times["lat_open"])
    if not times["lat_open"] + 0.3e-9 < STEP_S < times["lat_close"]:
        raise ModelError("the bench step does not land between the latch opening and closing")
    return times


def edge_order(times):
    """The probe cycle's edges in the order they came, and whether that is the design's order."""
    found = tuple(sorted(ORDER, key=lambda name: times[name]))
    return found, found == ORDER


def order_line(times):
    found, designed = edge_order(times)
    if designed:
        return "edges in the design's order: " + " ".join(found)
    return "edges out of the design's order: " + " ".join(found) + " (designed: " + " ".join(ORDER) + ")"


def reference_terms(wave, times):
    """Auto-zero level, residuals and lift from the floating reference probe."""
    vm = value_at(wave.time, wave["sense"], 0.5e-9)
    before_open = times["az_open"] - 0.15e-9
    residual = value_at(wave.time, wave["sense"], before_open) - vm
    shortest = times["az_close"] + SHORTEST_P_S - 0.15e-9
    residual_shortest = value_at(wave.time, wave["sense"], shortest) - vm
    window = (wave.time >= STEP_S - 0.3e-9) & (wave.time <= STEP_S - 0.05e-9)
    ml_before = float(wave["ml"][window].mean())
    lift = lift_term(ml_before, value_at(wave.time, wave["ml"], before_open))
    return {"vm": vm, "residual_v": residual, "residual_shortest_v": residual_shortest, "lift": lift}


def settling(wave, times, vm):
    """AZ settling time constant from the sense input's approach to VM after the full miss."""
    time, sense = wave.time, wave["sense"]
    inside = (time > times["az_close"]) & (time < times["az_open"] - 0.15e-9)
    error = np.abs(sense[inside] - vm)
    t = time[inside]
    try:
        t_high = first_crossing(t, error, 10e-3, "fall", what="sense error")
        t_low = first_crossing(t, error, 1e-3, "fall", after=t_high, what="sense error")
    except WaveformError:
        raise ModelError("the sense input does not settle through 10 and 1 mV of VM in precharge") from None
    return (t_low - t_high) / math.log(10)


def droop_rate(wave, thr):
    """Droop rate of a line with all 16 stacks on, over the first threshold's worth of the full miss,
    from 20 mV below the level that the line holds before the search lines rise."""
    time, ml = wave.time, wave["ml"]
    window = (time >= FULL_MISS_S - 0.3e-9) & (time <= FULL_MISS_S - 0.05e-9)
    if not window.any():
        raise ModelError("the reference waveform does not cover the line before the full miss")
    start = float(ml[window].mean()) - 0.02
    t_start = first_crossing(time, ml, start, "fall", after=FULL_MISS_S - 0.05e-9, before=6.0e-9, what="ml")
    t_threshold = first_crossing(time, ml, start - thr, "fall", after=t_start, before=6.0e-9, what="ml")
    return thr / (t_threshold - t_start)


# ---------------------------------------------------------------- decks

def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise ModelError(f"{template}: no value for {sorted(set(left))}")
    return text


def sense_nodes(netlist):
    """Hierarchical names of slice 1's sense input, sense output and kick plate: flat in the extraction,
    nested in the schematic."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+ml_slice4\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"{netlist}: no ml_slice4 subcircuit")
    names = ("sense", "sense_out", "plate")
    if re.search(r"\bx1_sense\b", body.group(0)):
        return {name: f"xdrawn.x1_{name}" for name in names}
    return {name: f"xdrawn.x1.{name}" for name in names}


FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted|"
                     r"no such vector|source stepping failed|solution failed|iteration limit reached", re.I | re.M)


def run_deck(folder, name, text, done):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    found = FAILURE.search(output)
    if found:
        raise ModelError(f"{deck}: ngspice reported '{found.group(0).strip()}'; see {log}")
    if done not in output:
        raise ModelError(f"{deck}: the deck did not reach its end; see {log}")
    return output


def line_deck(sense, supply, hold="0 0", hold_on="0 0"):
    return fill("line.sp", root=ROOT, sense=sense, supply=supply, hold=hold, hold_on=hold_on)


def probe_droop(wave, end):
    """(droop in V, latched a miss) of one bisection probe, the droop read until end, where the latch closes.

    After the latch closes the kick plate falls before precharge returns, and the line dips with it;
    that dip comes after the decision, so the window ends at the latch's closing.
    """
    try:
        droop, miss, _ = probe_result(wave, STEP_S, SAMPLE_S, STEP_S, end)
    except WaveformError as error:
        raise ModelError(f"bisection probe: {error}") from None
    return droop, miss


def bracket(results, widest=BRACKET_MAX_V):
    """Bracket of (droop, latched a miss) probe results, in the order the probes ran."""
    return Bracket(results, widest)


def run_threshold(folder, header, netlist, sense):
    line = line_deck(sense, "0 {vdd} {tsup} {vdd} {tsup+0.5n} {vdd+dvsup}")
    text = fill("threshold.sp", header=header, netlist=netlist, line=line, sense=sense, probes=PROBES)
    run_deck(folder, "threshold", text, "model bench: threshold deck done")
    return read_wrdata(folder / "probe_0"), read_wrdata(folder / "supply_step")


def read_probes(folder, times):
    """The transistors' brackets from the bisection probes: the droop read until the latch closes, and as
    the threshold bench once read it, until the sample after the latch closed. The second reading holds
    the line's dip after the latch closed, which differs from probe to probe by more than the decided
    bracket's width, so it is held to no width."""
    waves = [read_wrdata(Path(folder) / f"probe_{index}") for index in range(PROBES)]
    decided = bracket([probe_droop(wave, times["lat_close"]) for wave in waves])
    sampled = bracket([probe_droop(wave, SAMPLE_S) for wave in waves], widest=None)
    return decided, sampled


def hold_pattern(vm):
    top, low = vm + RAMP_ABOVE_V, vm - RAMP_BELOW_V
    down, up = RAMP_S
    points = [(0.0, vm), (down - 0.5e-9, vm), (down, top), (up, low)]
    return " ".join(f"{t:.4g} {v:.6f}" for t, v in points)


def run_charge(folder, header, netlist, nodes, vm):
    rise, fall = SUPPLY_STEP_S
    raised = f"{{vdd+{SUPPLY_STEP_V}}}"
    supply = (f"0 {{vdd}} {rise:.4g} {{vdd}} {rise + 0.5e-9:.4g} {raised} {fall:.4g} {raised} "
              f"{fall + 0.5e-9:.4g} {{vdd}}")
    line = line_deck(nodes["sense"], supply, hold_pattern(vm), "0 1")
    text = fill("charge.sp", header=header, netlist=netlist, line=line, sense=nodes["sense"], plate=nodes["plate"])
    run_deck(folder, "charge", text, "model bench: charge deck done")
    return read_wrdata(folder / "held")


def decision_level(path):
    """Sense level where the transparent latch's result turns from miss to hit, from a rising DC sweep."""
    level, result, rail = read_table(path, ["v-sweep", "level", "result", "rail"])[1:]
    if np.any(np.diff(level) <= 0):
        raise ModelError(f"{path}: the sweep does not rise")
    try:
        crossing = first_crossing(level, result, rail[0] / 2, "rise", what="match")
    except WaveformError:
        raise ModelError(f"{path}: the latched result does not turn from miss to hit in the sweep "
                         f"{level[0]:.4f} to {level[-1]:.4f} V") from None
    return crossing


def run_decision(folder, header, netlist, nodes, vm):
    (low, high), (low_raised, high_raised) = SWEEP_V
    control = fill("decision.ctl", low=f"{vm + low:.5f}", high=f"{vm + high:.5f}",
                   low_raised=f"{vm + low_raised:.5f}", high_raised=f"{vm + high_raised:.5f}")
    text = fill("block.sp", title="decision level of slice 1's transparent latch", header=header, netlist=netlist,
                options="", sense=nodes["sense"], vbias=f"{vm:.6f}", control=control)
    run_deck(folder, "decision", text, "model bench: decision deck done")
    nominal = decision_level(folder / "decision_nominal")
    raised = decision_level(folder / "decision_raised")
    return nominal, (raised - nominal) / SUPPLY_STEP_V


def run_close(folder, header, netlist, nodes, vm, v_static):
    """Decision level as the latch closes: the held input steps to a test level at the bench step's time
    and is let go just before the latch closes, so the lat edges act on it as on a floating input."""
    supply = "0 {vdd}"
    hold = f"0 {vm + CLOSE_START_V:.6f} {STEP_S - 0.05e-9:.4g} {vm + CLOSE_START_V:.6f} {STEP_S + 0.05e-9:.4g} {{vtest}}"
    line = line_deck(nodes["sense"], supply, hold, f"0 1 {CLOSE_RELEASE_S:.4g} 1 {CLOSE_RELEASE_S + 0.01e-9:.4g} 0")
    low, high = v_static + CLOSE_SPAN_V[0], v_static + CLOSE_SPAN_V[1]
    text = fill("close.sp", header=header, netlist=netlist, line=line, sense=nodes["sense"], probes=CLOSE_PROBES,
                low=f"{low:.6f}", high=f"{high:.6f}")
    run_deck(folder, "close", text, "model bench: close deck done")
    results = [close_probe(read_wrdata(folder / f"close_{index}")) for index in range(CLOSE_PROBES)]
    return close_level(results, low, high)


def close_probe(wave):
    """(held input level just before it is let go, latched a miss) of one decision probe."""
    level = value_at(wave.time, wave["sense"], CLOSE_RELEASE_S - 0.1e-9)
    miss = value_at(wave.time, wave["match"], SAMPLE_S) < value_at(wave.time, wave["vdd"], SAMPLE_S) / 2
    return level, miss


def close_level(results, low, high):
    """Decision level between the highest input that missed and the lowest that held a match."""
    misses = [level for level, miss in results if miss]
    hits = [level for level, miss in results if not miss]
    if not misses or not hits:
        raise ModelError(f"the decision probes from {low:.4f} to {high:.4f} V did not both miss and hit")
    if max(misses) >= min(hits):
        raise ModelError(f"a held input of {max(misses):.4f} V missed while {min(hits):.4f} V hit")
    return (max(misses) + min(hits)) / 2


def edge_windows(az_open, kick_start, kick_end, end):
    """{term: [(start, end), ...]} of the held run's phase edges. The kick's window runs from the kick's
    start until its plate settles. Every other piece, from the first start to end, goes to whichever of
    the injection (from 0.3 ns before AZ opens) and the edges (from the plate's settling) started last
    before it. In the design's order that is one window a term: injection to the kick's start, kick, then
    edges; in another order the kick's window stays whole and the sum of the terms is unchanged."""
    injection_start = az_open - 0.3e-9
    bounds = sorted({injection_start, kick_start, kick_end, end})
    if not max(injection_start, kick_end) < end:
        raise ModelError("the held run's windows end before their last edge")
    windows = {"injection": [], "kick": [], "edges": []}
    for low, high in zip(bounds, bounds[1:]):
        if kick_start <= low < kick_end:
            owner = "kick"
        else:
            owner = max((start, name) for name, start in (("injection", injection_start), ("edges", kick_end))
                        if start <= low)[1]
        windows[owner].append((low, high))
    return windows


def held_terms(wave, times, vm, v_decision):
    """Charges and capacitances of the sense input held at VM."""
    time = wave.time
    q = charge(time, wave["charge_current"])
    vdd = wave["vdd"][0]
    # the plate lags the kick line by most of a stage, so its edge ends the kick's window
    kick_end = first_crossing(time, wave["plate"], 0.98 * vdd, "rise", after=times["kick_start"], what="plate")
    end = times["lat_open"] + 1.0e-9
    last = max(times["az_open"] - 0.3e-9, kick_end)
    if last >= end:
        end = last + 1.0e-9
    if end > ML_STEP_S - 0.2e-9:
        raise ModelError("the phase edges are not over before the line's step in the held run")
    windows = edge_windows(times["az_open"], times["kick_start"], kick_end, end)
    q_injection, q_kick, q_edges = (sum(charge_between(time, q, *piece) for piece in windows[name])
                                    for name in ("injection", "kick", "edges"))

    # coupling to the line, from its step down and back
    down = charge_between(time, q, ML_STEP_S - 0.2e-9, ML_STEP_S + 1.2e-9) / -ML_STEP_V
    up = charge_between(time, q, ML_STEP_S + 1.3e-9, ML_STEP_S + 2.9e-9) / ML_STEP_V
    cc = (down + up) / 2

    # charge per volt of supply step, up and back down
    rise = charge_between(time, q, SUPPLY_STEP_S[0] - 0.2e-9, SUPPLY_STEP_S[0] + 2.5e-9) / SUPPLY_STEP_V
    fall = charge_between(time, q, SUPPLY_STEP_S[1] - 0.2e-9, RAMP_S[0] - 0.6e-9) / -SUPPLY_STEP_V
    plate_per_volt = (rise + fall) / 2

    # charge of the held input from VM down to the decision level, and its mean capacitance
    down, up = RAMP_S
    if not vm - RAMP_BELOW_V < v_decision < vm + RAMP_ABOVE_V:
        raise ModelError(f"decision level {v_decision:.4f} V lies outside the ramp")
    t_vm = first_crossing(time, wave["sense"], vm, "fall", after=down, before=up, what="sense")
    t_decision = first_crossing(time, wave["sense"], v_decision, "fall", after=down, before=up, what="sense")
    q_decision = charge_between(time, q, t_vm, t_decision)
    c_in = charge_between(time, q, down + 0.5e-9, up - 0.5e-9) / (
        value_at(time, wave["sense"], down + 0.5e-9) - value_at(time, wave["sense"], up - 0.5e-9))
    return {
        "q_injection": q_injection, "ck": q_kick / vdd, "q_kick": q_kick, "q_edges": q_edges, "cc": cc,
        "c_in": c_in, "plate_per_volt": plate_per_volt, "q_decision": q_decision,
    }


def supply_line(wave, tsup=14.0e-9):
    """The floating line's rise per volt of supply step, less its own drift."""
    time, ml = wave.time, wave["ml"]
    drift = (value_at(time, ml, tsup - 0.1e-9) - value_at(time, ml, tsup - 1.1e-9)) / 1.0e-9
    change = value_at(time, ml, tsup + 1.5e-9) - value_at(time, ml, tsup - 0.1e-9) - drift * 1.6e-9
    return change / SUPPLY_STEP_V


def leak_rate(wave, times, tsup=14.0e-9):
    """Droop rate of a matching line in evaluate, from the end of precharge to the supply step."""
    start = times["pre_end"] + 0.5e-9
    return (value_at(wave.time, wave["ml"], start) - value_at(wave.time, wave["ml"], tsup - 0.1e-9)) / (
        tsup - 0.1e-9 - start)


def run_noise(folder, header, netlist, nodes, v_bias):
    control = fill("noise.ctl", sense=nodes["sense"], sense_out=nodes["sense_out"])
    # KLU breaks .noise
    text = fill("block.sp", title="noise of slice 1's sense path at its decision level", header=header,
                netlist=netlist, options=".options sparse", sense=nodes["sense"], vbias=f"{v_bias:.6f}",
                control=control)
    output = run_deck(folder, "noise", text, "model bench: noise deck done")
    if "Using SPARSE" not in output:
        raise ModelError("the noise deck did not run on the sparse solver, whose .noise is right")
    return read_spectrum(folder / "noise_spectrum")


def read_spectrum(path):
    """Frequency, output and input-referred noise densities as wrdata writes them from a noise plot."""
    columns = read_table(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    if np.any(columns < 0):
        raise ModelError(f"{path}: a noise density is negative")
    return columns[0], columns[1], columns[2]


def read_table(path, names):
    """Columns of a wrdata table whose first line holds exactly these names."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != names:
        raise ModelError(f"{path}: the first line must name the columns {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a row is short, or a value is not finite")
    return data.T


# ---------------------------------------------------------------- fit

def fit(folder, header, netlist, corner, vdd, temp):
    folder, header, netlist = (Path(path).resolve() for path in (folder, header, netlist))
    nodes = sense_nodes(netlist)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    started = clock.monotonic()

    reference, supply_wave = run_threshold(folder, header, netlist, nodes["sense"])
    times = timing(reference)
    base = reference_terms(reference, times)
    tau = settling(reference, times, base["vm"])

    v_static, trip_shift = run_decision(folder, header, netlist, nodes, base["vm"])
    if not times["lat_close"] > CLOSE_RELEASE_S + 0.1e-9:
        raise ModelError("the latch closes before the decision probes let the input go")
    v_decision = run_close(folder, header, netlist, nodes, base["vm"], v_static)
    held = held_terms(run_charge(folder, header, netlist, nodes, base["vm"]), times, base["vm"], v_decision)
    cc, c_in = held["cc"], held["c_in"]
    terms = {
        "kick": kick_term(vdd, held["ck"], cc),
        "lift": base["lift"],
        "injection": injection_term(held["q_injection"], cc),
        "edges": edge_term(held["q_edges"], cc),
        "residual": residual_term(base["residual_v"], c_in, cc),
        "decision": decision_term(held["q_decision"], cc),
    }
    model = threshold(terms)

    frequency, onoise, inoise = run_noise(folder, header, netlist, nodes, v_static)
    gain = onoise / np.where(inoise > 0, inoise, np.inf)
    t_eval = times["lat_close"] - times["az_open"]
    f_low = 1 / (2 * t_eval)
    sigma_band = band_noise(frequency, onoise, gain, f_low)
    sigma_sampling = sampling_noise(temp, c_in, cc)

    ml_per_volt = supply_line(supply_wave)
    rate_16 = droop_rate(reference, model)
    params = {
        "corner": corner, "vdd": vdd, "temp": temp, "folder": str(folder),
        "terms_v": terms, "threshold_v": model,
        "cc_f": cc, "ck_f": held["ck"], "c_in_f": c_in, "vk_v": kick_voltage(vdd, held["ck"], c_in),
        "vm_v": base["vm"], "v_decision_v": v_decision, "v_static_v": v_static, "residual_v": base["residual_v"],
        "residual_shortest_v": base["residual_shortest_v"], "tau_az_s": tau,
        "q_injection_c": held["q_injection"], "q_edges_c": held["q_edges"], "q_decision_c": held["q_decision"],
        "plate_per_volt_c": held["plate_per_volt"], "trip_shift_per_volt": trip_shift,
        "ml_per_volt": ml_per_volt,
        "supply_per_volt": supply_term(1.0, held["plate_per_volt"], trip_shift, c_in, cc,
                                       ml_per_volt),
        "noise_band_v": sigma_band, "noise_sampling_v": sigma_sampling,
        "noise_v": math.hypot(sigma_band, sigma_sampling), "noise_band_hz": [f_low, float(frequency[-1])],
        "times_s": times, "edge_order": list(edge_order(times)[0]), "droop_rate_16_v_per_s": rate_16,
        "leak_rate_v_per_s": leak_rate(supply_wave, times),
        "seconds": clock.monotonic() - started,
    }
    return params


def compare(params, decided, sampled):
    """The transistors' threshold as the bisection measured it, and the model's error against it.

    A closed bracket gives its middle and the error against it. Where the threshold lies beyond the probe
    range and the model lies on the range's side of that end, the error against the end is the least the
    model's error can be, and is given as the error, marked as a bound. The probe range (48 to 530 mV)
    holds the model_threshold window with room to spare, so a bound that meets the agreement limit comes
    only with a model threshold outside that window. A bracket whose probes latched out of order, or one
    wider than BRACKET_MAX_V, gives its ends as measured and no error."""
    model = params["threshold_v"]
    found = {
        "transistors_v": decided.middle, "transistors_miss_v": decided.miss, "transistors_hit_v": decided.hit,
        "transistors_bracket_v": decided.width, "transistors_problem": decided.problem,
        "transistors_to_sample_v": sampled.middle, "transistors_to_sample_problem": sampled.problem,
        "threshold_error_pct": None, "threshold_error_is_bound": False,
    }
    end = decided.beyond
    if decided.closed:
        found["threshold_error_pct"] = error_pct(model, decided.middle)
    elif end is not None and end > 0 and (model > end if decided.hit is None else model < end):
        found["threshold_error_pct"] = error_pct(model, end)
        found["threshold_error_is_bound"] = True
    return found


def transistor_notes(params):
    """Lines that say why a bracket gives no figure, or only a bound."""
    lines = []
    if params["transistors_problem"]:
        line = f"transistors: {params['transistors_problem']}"
        if params["threshold_error_is_bound"]:
            line += (", so threshold_error_pct is the model's error against that end, the least its error can "
                     "be")
        else:
            line += ", so threshold_error_pct has no value"
        lines.append(line)
    if params["transistors_to_sample_problem"]:
        lines.append(f"transistors, droop read to the sample: {params['transistors_to_sample_problem']}")
    return lines


def transistor_figures(params):
    lines = [
        ("transistors_mv", params["transistors_v"], 1e3, 2),
        ("transistors_miss_mv", params["transistors_miss_v"], 1e3, 2),
        ("transistors_hit_mv", params["transistors_hit_v"], 1e3, 2),
        ("transistors_bracket_mv", params["transistors_bracket_v"], 1e3, 3),
        ("transistors_to_sample_mv", params["transistors_to_sample_v"], 1e3, 2),
        ("threshold_error_pct", params["threshold_error_pct"], 1, 2),
    ]
    return [f"{name} = {value * scale:.{digits}f}" for name, value, scale, digits in lines if value is not None]


def figures(params):
    """The model's own figures, from its terms alone."""
    terms = params["terms_v"]
    lines = [("threshold_mv", params["threshold_v"] * 1e3, 2)]
    lines += [(f"{name}_mv", value * 1e3, 2) for name, value in terms.items()]
    lines += [
        ("vk_mv", params["vk_v"] * 1e3, 1),
        ("cc_ff", params["cc_f"] * 1e15, 2),
        ("ck_ff", params["ck_f"] * 1e15, 3),
        ("c_in_ff", params["c_in_f"] * 1e15, 2),
        ("residual_shortest_mv", params["residual_shortest_v"] * 1e3, 4),
        ("decision_offset_mv", (params["v_decision_v"] - params["vm_v"]) * 1e3, 2),
        ("latch_offset_mv", (params["v_decision_v"] - params["v_static_v"]) * 1e3, 2),
        ("tau_az_ps", params["tau_az_s"] * 1e12, 1),
        ("trip_shift_mv_per_v", params["trip_shift_per_volt"] * 1e3, 1),
        ("plate_coupling_mv_per_v", params["plate_per_volt_c"] / params["c_in_f"] * 1e3, 1),
        ("ml_coupling_mv_per_v", params["ml_per_volt"] * 1e3, 1),
        ("supply_threshold_mv_per_v", params["supply_per_volt"] * 1e3, 1),
        ("noise_rms_mv", params["noise_v"] * 1e3, 3),
        ("noise_band_rms_mv", params["noise_band_v"] * 1e3, 3),
        ("noise_sampling_rms_mv", params["noise_sampling_v"] * 1e3, 3),
        ("noise_band_low_mhz", params["noise_band_hz"][0] / 1e6, 1),
        ("noise_band_high_ghz", params["noise_band_hz"][1] / 1e9, 1),
        ("fit_s", params["seconds"], 1),
    ]
    return [f"{name} = {value:.{digits}f}" for name, value, digits in lines]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set: run the fit as a signoff command bench")
    return value


def fit_main(args):
    folder = Path(args.folder or environment("SIGNOFF_DIR"))
    header = args.header or environment("SIGNOFF_HEADER")
    netlist = args.netlist or environment("SIGNOFF_NETLIST")
    corner = args.corner or environment("SIGNOFF_CORNER")
    vdd = float(args.vdd or environment("SIGNOFF_VDD"))
    temp = float(args.temp if args.temp is not None else environment("SIGNOFF_TEMP"))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    params = fit(folder, header, netlist, corner, vdd, temp)
    (folder / "model.json").write_text(json.dumps(params, indent=1))
    print(order_line(params["times_s"]))
    for line in figures(params):
        print(line)
    sys.stdout.flush()
    params.update(compare(params, *read_probes(folder, params["times_s"])))
    (folder / "model.json").write_text(json.dumps(params, indent=1))
    for line in transistor_notes(params) + transistor_figures(params):
        print(line)
    return 0


# ---------------------------------------------------------------- error rate

WORDS = 8
BITS = 16
CYCLE_S = 10e-9
STEP_V = 0.1
STEP_EDGE_S = 0.5e-9
NOISE_REACH = 10
# the architecture's miss-delay budget for the search-line driver, which the line bench drives from
# sources, and for the sense inverter with the latch and output
DRIVER_S = 0.3e-9
SENSE_S = 0.7e-9


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no fitted model; run the model bench first")
    try:
        params = json.loads(path.read_text())
        params["threshold_v"] + params["supply_per_volt"] + params["noise_v"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a fitted model ({error})") from None
    return params


def seen_step(start, times, tau):
    """Share of a supply step that reaches the decision: the part after AZ opens and before the latch
    closes, plus what AZ has not settled of the part before. Times in seconds."""
    start = np.asarray(start)
    kind = start.dtype.type if start.dtype.kind == "f" else np.float64

    def done(t):
        return np.clip((kind(t) - start) / kind(STEP_EDGE_S), kind(0.0), kind(1.0))

    t_open, t_close = times["az_open"], times["lat_close"]
    before = done(t_open)
    middle = start + kind(STEP_EDGE_S / 2)
    unsettled = np.exp(-np.clip(kind(t_open) - middle, kind(0.0), None) / kind(tau))
    return done(t_close) - before + before * unsettled


LANES = np.uint64(0x0001000100010001)


def mismatches(rng, count):
    """Mismatching bits of each of the 8 words for random keys and random words: a column compares
    where the key's care bit and the word's care bit are both set. Four 16-bit words share a 64-bit lane."""
    raw = rng.bit_generator.random_raw(count * 5).reshape(count, 5)
    key = (raw[:, 4] & np.uint64(0xFFFF)) * LANES
    key_care = ((raw[:, 4] >> np.uint64(16)) & np.uint64(0xFFFF)) * LANES
    compared = (raw[:, 0:2] ^ key[:, None]) & raw[:, 2:4] & key_care[:, None]
    return np.bitwise_count(compared.view(np.uint16))


def search_errors(rng, params, count):
    """Searches with a wrong match bit among count random searches.

    A word misreads when its droop at the latch's closing, plus noise, falls on the wrong side of the
    threshold that the search's supply step left. The droop grows with the mismatching bits, so a
    search's words need a closer look only where a match or a one-bit miss could come within
    NOISE_REACH sigma of its threshold; there noise is drawn for every word. Beyond that reach a
    Gaussian tail is under 1e-23 a word.
    """
    times = params["times_s"]
    sigma = params["noise_v"]
    droop = droop_table(params)
    # landing of the step's start, one cycle about the AZ opening, in single precision
    start = (rng.random(count, dtype=np.float32) - np.float32(0.5)) * np.float32(CYCLE_S) + np.float32(times["az_open"])
    sign = rng.integers(0, 2, count, dtype=np.int8) * np.float32(2.0) - np.float32(1.0)
    limit = params["threshold_v"] + params["supply_per_volt"] * STEP_V * sign * seen_step(
        start, times, params["tau_az_s"])
    k = mismatches(rng, count)
    reach = NOISE_REACH * sigma
    close = np.nonzero((limit - droop[0] < reach) | (droop[1] - limit < reach))[0]
    if close.size == 0:
        return 0
    near = k[close]
    words = droop[near] + rng.standard_normal(near.shape) * sigma
    wrong = (words > limit[close, None]) != (near > 0)
    return int(np.count_nonzero(wrong.any(axis=1)))


def droop_table(params):
    """Line droop at the latch's closing for 0 to 16 mismatching bits.

    A matching line droops by its leakage from the end of precharge. A missing line droops at k/16
    of the full-miss rate from the search lines' rise (sl_en, then the driver's budget) until the
    sense and latch delay before the latch closes, and at most to ground.
    """
    times = params["times_s"]
    vdd = params["vdd"]
    available = times["lat_close"] - times["sl_en"] - DRIVER_S - SENSE_S
    if available <= 0:
        raise ModelError("no time is left for a miss to droop before the latch closes")
    rate = params["droop_rate_16_v_per_s"] / BITS
    if rate <= 0:
        raise ModelError("a missing line does not droop")
    table = np.minimum(np.arange(BITS + 1) * rate * available, vdd)
    table[0] = params["leak_rate_v_per_s"] * (times["lat_close"] - times["pre_end"])
    return table


def error_rate_main(args):
    rows = []
    for path in args.fit:
        params = load_fit(path)
        rng = np.random.default_rng(args.seed)
        started = clock.monotonic()
        total = int(args.searches)
        done = errors = 0
        while done < total:
            count = min(args.chunk, total - done)
            errors += search_errors(rng, params, count)
            done += count
        seconds = clock.monotonic() - started
        bound = 3.0 / total if errors == 0 else None
        rows.append((params, total, errors, bound, seconds, path))
    for params, total, errors, bound, seconds, path in rows:
        corner = params["corner"]
        print(f"{corner}: model fitted by the model bench at {corner} ({path})")
        print(f"{corner}: searches = {total}")
        print(f"{corner}: errors = {errors}")
        print(f"{corner}: error_rate = {errors / total:.3g}")
        if bound is not None:
            print(f"{corner}: error_rate_bound_95 = {bound:.3g}")
        print(f"{corner}: seconds = {seconds:.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="fit the terms at the signoff corner and compare with the transistors")
    fit_parser.add_argument("--folder")
    fit_parser.add_argument("--header")
    fit_parser.add_argument("--netlist")
    fit_parser.add_argument("--corner")
    fit_parser.add_argument("--vdd")
    fit_parser.add_argument("--temp", type=float)
    rate_parser = commands.add_parser("error-rate", help="search error rate of the fitted model")
    rate_parser.add_argument("--fit", action="append", required=True, help="model.json of a model bench run")
    rate_parser.add_argument("--searches", type=float, default=3.1e9)
    rate_parser.add_argument("--chunk", type=int, default=1 << 21)
    rate_parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "fit":
            return fit_main(args)
        return error_rate_main(args)
    except (ModelError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
