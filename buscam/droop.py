"""Miss threshold in match-line droop, from the threshold bench's bisection probes.

Run as the threshold bench's post script: reads every probe_* file in $SIGNOFF_DIR. Each probe is one
evaluate phase in which a bench capacitor stepped the floating match line down by a set amount. The
droop of a probe is read from its ML waveform. The threshold is the middle of the last bracket: the
largest droop that held a match and the smallest that latched a miss.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from buscam.waveform import WaveformError, read_wrdata, value_at


def probe_result(wave, step, sample, az_end, decide):
    """(droop in V, latched a miss, sense level at the end of auto-zero) for one probe.

    The droop is read from the step to the decision: once the latch has closed, the kick plate
    falls on a line that precharge has not yet caught, and that dip comes after the decision.
    """
    if not step < decide <= sample:
        raise WaveformError(f"the decision at {decide:.4g} s must lie after the step and not after the sample")
    time = wave.time
    ml = wave["ml"]
    before = (time >= step - 0.3e-9) & (time <= step - 0.05e-9)
    after = (time >= step) & (time <= decide)
    if not before.any() or not after.any() or time[-1] < sample:
        raise WaveformError(f"the waveform does not cover the step at {step:.4g} s and the sample at {sample:.4g} s")
    droop = float(ml[before].mean() - ml[after].min())
    half = value_at(time, wave["vdd"], sample) / 2
    miss = value_at(time, wave["match"], sample) < half
    sense = value_at(time, wave["sense"], az_end)
    return droop, miss, sense


def threshold(results):
    """Smallest droop that latched a miss, checked against the largest droop that did not."""
    misses = [droop for droop, miss, _ in results if miss]
    hits = [droop for droop, miss, _ in results if not miss]
    if not misses:
        raise WaveformError("no probe latched a miss")
    if not hits:
        raise WaveformError("every probe latched a miss")
    if min(misses) <= 0:
        raise WaveformError(f"a probe latched a miss with the match line not drooping ({min(misses) * 1e3:.1f} mV)")
    if max(hits) >= min(misses):
        raise WaveformError(f"a droop of {max(hits) * 1e3:.1f} mV held a match while {min(misses) * 1e3:.1f} mV missed")
    return min(misses), max(hits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ns", type=float, required=True, help="time of the bench step on the match line")
    parser.add_argument("--decide-ns", type=float, required=True,
                        help="end of the droop window, where eval starts to fall, before the latch closes")
    parser.add_argument("--sample-ns", type=float, required=True, help="time, after the latch closed, when match is read")
    parser.add_argument("--az-end-ns", type=float, required=True, help="time just before auto-zero opens")
    parser.add_argument("--max-bracket-mv", type=float,
                        help="widest last bracket, in droop, that the bisection may leave")
    parser.add_argument("--pattern", default="probe_*")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("threshold droop: $SIGNOFF_DIR is not set: run as the threshold bench's post script", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        files = sorted(folder.glob(args.pattern))
        if not files:
            raise WaveformError(f"no probe files {args.pattern} in {folder}")
        results = [probe_result(read_wrdata(path), args.step_ns * 1e-9, args.sample_ns * 1e-9, args.az_end_ns * 1e-9,
                                args.decide_ns * 1e-9)
                   for path in files]
        miss, hit = threshold(results)
        bracket = miss - hit
        if args.max_bracket_mv is not None and bracket * 1e3 > args.max_bracket_mv:
            raise WaveformError(f"the last bracket, {hit * 1e3:.2f} to {miss * 1e3:.2f} mV, is wider than "
                                f"{args.max_bracket_mv} mV")
        senses = np.array([sense for _, _, sense in results])
    except (WaveformError, ValueError) as error:
        print(f"threshold droop: {error}", file=sys.stderr)
        return 1

    print(f"probes = {len(results)}")
    print(f"droop_hit_mv = {hit * 1e3:.2f}")
    print(f"droop_miss_mv = {miss * 1e3:.2f}")
    print(f"droop_bracket_mv = {bracket * 1e3:.3f}")
    print(f"droop_mv = {(miss + hit) / 2 * 1e3:.2f}")
    print(f"vm_spread_mv = {(senses.max() - senses.min()) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
