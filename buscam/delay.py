"""Miss delay: evaluate edge to the latched match output, and the phase generator's edge train.

Run as the miss bench's post script: reads miss.txt from $SIGNOFF_DIR and prints figures.
"""

import argparse
import os
import sys
from pathlib import Path

from buscam.waveform import WaveformError, first_crossing, read_wrdata, value_at

# Order of the phase lines at each eval edge, with the direction each one takes.
RISE_TRAIN = [("az", "fall"), ("kick", "rise"), ("pre_n", "rise"), ("sl_en", "rise"), ("lat", "rise")]
FALL_TRAIN = [("lat", "fall"), ("sl_en", "fall"), ("pre_n", "fall"), ("kick", "fall"), ("az", "rise")]


def supply(wave, at):
    return value_at(wave.time, wave["vdd"], at)


def miss_delay(wave, window, match="match"):
    """Delay from eval rising through half supply to match falling through half supply, in seconds.

    window is (start, end) of one single-bit-miss cycle: the first eval rise inside it starts the
    measure, and match must have read 1 just before that edge and fall before eval falls again.
    """
    start, end = window
    time = wave.time
    half = supply(wave, start) / 2
    edge = first_crossing(time, wave["eval"], half, "rise", after=start, before=end, what="eval")
    if value_at(time, wave[match], edge) < half:
        raise WaveformError(f"{match} was already low at the evaluate edge at {edge:.4g} s")
    close = first_crossing(time, wave["eval"], half, "fall", after=edge, before=end, what="eval")
    latched = first_crossing(time, wave[match], half, "fall", after=edge, before=close, what=match)
    return latched - edge


def worst_miss_delay(wave, windows, match="match"):
    if not windows:
        raise WaveformError("no miss cycle to measure")
    return max(miss_delay(wave, window, match) for window in windows)


def edge_train(wave, eval_edge_after, before, direction):
    """Crossing times of the phase lines after one eval edge, and the gaps between neighbours."""
    time = wave.time
    half = supply(wave, eval_edge_after) / 2
    edge = first_crossing(time, wave["eval"], half, direction, after=eval_edge_after, before=before, what="eval")
    train = RISE_TRAIN if direction == "rise" else FALL_TRAIN
    times = [first_crossing(time, wave[name], half, sense, after=edge - 0.5e-9, before=before, what=name)
             for name, sense in train]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    return times, gaps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="miss.txt")
    parser.add_argument("--miss", action="append", required=True, metavar="START_NS,END_NS",
                        help="window of one single-bit-miss cycle")
    parser.add_argument("--train", metavar="START_NS,END_NS",
                        help="window of one whole cycle in which to measure the edge train")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("miss delay: $SIGNOFF_DIR is not set: run as the miss bench's post script", file=sys.stderr)
        return 1
    try:
        wave = read_wrdata(Path(folder) / args.file)
        windows = [tuple(float(x) * 1e-9 for x in item.split(",")) for item in args.miss]
        if any(len(window) != 2 for window in windows):
            raise WaveformError("a window needs a start and an end")
        for index, window in enumerate(windows):
            print(f"delay_{index}_ns = {miss_delay(wave, window) * 1e9:.4f}")
        print(f"delay_ns = {worst_miss_delay(wave, windows) * 1e9:.4f}")

        if args.train:
            start, end = (float(x) * 1e-9 for x in args.train.split(","))
            _, rise_gaps = edge_train(wave, start, end, "rise")
            fall_start = first_crossing(wave.time, wave["eval"], supply(wave, start) / 2, "rise",
                                        after=start, before=end, what="eval")
            _, fall_gaps = edge_train(wave, fall_start, end, "fall")
            for label, gaps in (("rise", rise_gaps), ("fall", fall_gaps)):
                for index, gap in enumerate(gaps):
                    print(f"gap_{label}_{index}_ps = {gap * 1e12:.1f}")
            print(f"gap_min_ps = {min(rise_gaps + fall_gaps) * 1e12:.1f}")
    except (WaveformError, ValueError) as error:
        print(f"miss delay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
