"""Miss threshold in match-line droop, from the threshold bench's bisection probes.

Run as the threshold bench's post script: reads every probe_* file in $SIGNOFF_DIR. Each probe is one
evaluate phase in which a bench capacitor stepped the floating match line down by a set amount. The
droop of a probe is read from its ML waveform. The threshold is the middle of the last bracket: the
largest droop that held a match and the smallest that latched a miss.
"""

import argparse
import os
import re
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


class Bracket:
    """The last bracket of a threshold search: the smallest droop that latched a miss and the largest that
    held a match, with the probes (numbered as run) that gave them. A bracket whose ends cross, that is
    wider than widest, or that has only one end because the threshold lies beyond the probe range, has a
    problem and no middle."""

    def __init__(self, results, widest=None):
        """results: (droop in V, latched a miss) a probe, in the order the probes ran; widest in V or None."""
        if not results:
            raise WaveformError("the search has no probes")
        misses = [(droop, index) for index, (droop, miss) in enumerate(results) if miss]
        hits = [(droop, index) for index, (droop, miss) in enumerate(results) if not miss]
        self.miss, self.miss_probe = min(misses) if misses else (None, None)
        self.hit, self.hit_probe = max(hits) if hits else (None, None)
        self.problem = ""
        if self.miss is None:
            self.problem = (f"no probe latched a miss: the threshold lies above the probe range, whose largest "
                            f"droop is {self.hit * 1e3:.2f} mV (probe {self.hit_probe})")
        elif self.hit is None:
            self.problem = (f"every probe latched a miss: the threshold lies below the probe range, whose smallest "
                            f"droop is {self.miss * 1e3:.2f} mV (probe {self.miss_probe})")
        elif self.miss <= 0:
            self.problem = (f"probe {self.miss_probe} latched a miss with the line not drooping "
                            f"({self.miss * 1e3:.2f} mV)")
        elif self.hit >= self.miss:
            self.problem = (f"the probes latched out of order: probe {self.hit_probe} held a match at a droop of "
                            f"{self.hit * 1e3:.2f} mV while probe {self.miss_probe} latched a miss at "
                            f"{self.miss * 1e3:.2f} mV")
        elif widest is not None and self.miss - self.hit > widest:
            self.problem = (f"the last bracket, from probe {self.hit_probe} at {self.hit * 1e3:.2f} mV to probe "
                            f"{self.miss_probe} at {self.miss * 1e3:.2f} mV, is wider than {widest * 1e3:.1f} mV")

    @property
    def closed(self):
        """Both ends, in order, and no wider than the widest allowed."""
        return not self.problem

    @property
    def beyond(self):
        """The end of the probe range past which the threshold lies, or None."""
        if self.miss is None:
            return self.hit
        if self.hit is None:
            return self.miss
        return None

    @property
    def middle(self):
        return (self.miss + self.hit) / 2 if self.closed else None

    @property
    def width(self):
        if self.miss is None or self.hit is None or self.hit >= self.miss:
            return None
        return self.miss - self.hit


def threshold(results, widest=None):
    """Smallest droop that latched a miss and largest that did not, from (droop, miss, sense) a probe in
    the order the probes ran; a bracket with a problem fails."""
    found = Bracket([(droop, miss) for droop, miss, _ in results], widest)
    if found.problem:
        raise WaveformError(found.problem)
    return found.miss, found.hit


def probe_number(path):
    """The run order of a probe file, from the number in its name (probe_10 runs after probe_9)."""
    found = re.search(r"(\d+)\D*$", path.name)
    if not found:
        raise WaveformError(f"{path.name}: no probe number in the name")
    return int(found[1])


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
        files = sorted(folder.glob(args.pattern), key=probe_number)
        if not files:
            raise WaveformError(f"no probe files {args.pattern} in {folder}")
        results = [probe_result(read_wrdata(path), args.step_ns * 1e-9, args.sample_ns * 1e-9, args.az_end_ns * 1e-9,
                                args.decide_ns * 1e-9)
                   for path in files]
        widest = None if args.max_bracket_mv is None else args.max_bracket_mv * 1e-3
        miss, hit = threshold(results, widest)
        bracket = miss - hit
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
