#!/usr/bin/env python3
"""Draws the datasheet's plots from the waveforms of a sign-off run.

Usage: python3 scripts/plot_datasheet.py [RUN_FOLDER]   (default build/signoff/buscam)
Writes doc/miss_tt.png (edge train and a single-bit miss at tt), doc/threshold_tt.png (the
search probes of the first threshold sample at tt), doc/threshold_ss.png (the 30 threshold
samples at ss), doc/step_ss.png (supply steps at ss) and doc/wake_ss.png (wake-up at ss).
Needs matplotlib, which the sign-off does not.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from buscam.waveform import read_wrdata  # noqa: E402

MISS_WINDOW_NS = (34.0, 40.5)
PROBE_WINDOW_NS = (10.0, 17.5)
STEP_WINDOW_NS = (18.0, 72.0)


def miss_plot(folder, out):
    wave = read_wrdata(folder / "spec/miss/tt/miss.txt")
    time = wave.time * 1e9
    keep = (time >= MISS_WINDOW_NS[0]) & (time <= MISS_WINDOW_NS[1])
    names = ["eval", "az", "kick", "pre_n", "sl_en", "lat", "match"]
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6.4, 5.6))
    for axis, name in zip(axes, names):
        axis.plot(time[keep], wave[name][keep], linewidth=1.0)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("Single-bit miss at column 0, tt, extracted slice", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def threshold_plot(folder, out):
    probes = sorted((folder / "spec/threshold/tt_sample_1").glob("probe_*"))
    if not probes:
        raise SystemExit(f"no threshold probes under {folder}")
    figure, (ml_axis, sense_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for path in probes:
        wave = read_wrdata(path)
        time = wave.time * 1e9
        keep = (time >= PROBE_WINDOW_NS[0]) & (time <= PROBE_WINDOW_NS[1])
        missed = wave["match"][-1] < wave["vdd"][-1] / 2
        style = {"color": "tab:red" if missed else "tab:blue", "linewidth": 0.8}
        ml_axis.plot(time[keep], wave["ml"][keep], **style)
        sense_axis.plot(time[keep], wave["sense"][keep], **style)
    ml_axis.set_ylabel("ML (V)")
    sense_axis.set_ylabel("sense input (V)")
    sense_axis.set_xlabel("time (ns)")
    ml_axis.set_title("Threshold probes, tt sample 1 (red latched a miss), extracted slice", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def threshold_histogram(folder, out, corner="ss"):
    values = []
    for log in sorted((folder / "spec/threshold").glob(f"{corner}_sample_*/post.log")):
        found = re.findall(r"^droop_mv = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{log}: expected one droop_mv line, found {len(found)}")
        values.append(float(found[0]))
    if len(values) < 2:
        raise SystemExit(f"too few threshold samples at {corner} under {folder}")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="tab:red", linestyle="--", linewidth=1.0)
    axis.set_xlabel("miss threshold in ML droop (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Threshold at {corner}, {len(values)} mismatch samples: mean {mean:.1f} mV, "
                   f"sigma {sigma:.1f} mV", fontsize=9)
    axis.text(0.01, 0.95, "dashed: mean ± 3 sigma", transform=axis.transAxes, fontsize=8, va="top")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def step_plot(folder, out, corner="ss"):
    wave = read_wrdata(folder / f"spec/step/{corner}/step_wave.txt")
    time = wave.time * 1e9
    keep = (time >= STEP_WINDOW_NS[0]) & (time <= STEP_WINDOW_NS[1])
    names = ["vdd", "ml", "sense", "lat", "match"]
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6.4, 5.2))
    for axis, name in zip(axes, names):
        axis.plot(time[keep], wave[name][keep], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"100 mV supply steps ending as AZ opens, match then miss, {corner}, extracted slice",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def wake_plot(folder, out, corner="ss"):
    wave = read_wrdata(folder / f"spec/wake/{corner}/wake.txt")
    time = wave.time * 1e9
    names = [name for name in wave.columns if name != "time"]
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6.4, 5.2))
    for axis, name in zip(axes, names):
        axis.plot(time, wave[name], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Wake-up from power-down with vddp at 0 V, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/buscam")
    miss_plot(folder, "doc/miss_tt.png")
    threshold_plot(folder, "doc/threshold_tt.png")
    threshold_histogram(folder, "doc/threshold_ss.png")
    step_plot(folder, "doc/step_ss.png")
    wake_plot(folder, "doc/wake_ss.png")


if __name__ == "__main__":
    main()
