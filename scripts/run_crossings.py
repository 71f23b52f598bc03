#!/usr/bin/env python3
"""Runs the block benches at the crossings of signoff/crossings/buscam_crossings.toml, or the step
bench with its mismatch samples, and prints one line per run with its figures and rows."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/buscam_crossings.toml"
CROSSINGS = ["ss_high_hot", "ff_low_cold", "tt_low_cold", "tt_high_hot", "sf_high_hot", "fs_high_cold",
             "fs_low_cold_low_rc", "ss_low_cold_low_rc", "ff_high_hot_high_rc"]
# longest first, so that the three slots stay busy
FIGURES = {
    "step": ["errors", "errors_150mv", "az_open_ps", "latch_close_ps"],
    "miss": ["delay_ns", "held_errors", "gap_min_ps"],
    "threshold": ["droop_mv", "vm_spread_mv"],
    "azloop": ["phase_margin_deg", "unity_mhz"],
    "startup": ["residual_mv", "trip_ua"],
    "gate": ["gate_errors", "clk_delay_ps"],
}
PARALLEL = 3
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+):")


def figures(folder):
    """Every 'name = number' line of the runs' logs under folder, by run folder."""
    found = {}
    for log in sorted(folder.rglob("*.log")):
        values = found.setdefault(log.parent, {})
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                values[match.group(1)] = match.group(2)
    return found


def run(bench, corner, out, samples, at=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(PARALLEL if samples else 1), "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    with open(f"{out}.out", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    text = Path(f"{out}.out").read_text(errors="replace").splitlines()
    rows = [f"{m.group(1)} {m.group(2)}" for m in map(ROW_LINE.match, text) if m]
    return status, rows


def crossing_line(bench, corner, out):
    status, rows = run(bench, corner, out, 0)
    values = {}
    for found in figures(out).values():
        values.update(found)
    text = ", ".join(f"{name} {values.get(name, 'none')}" for name in FIGURES[bench])
    verdict = "; ".join(rows) if rows else "no row judged"
    failed = "" if status == 0 else f" (signoff sim exit {status})"
    return f"{corner:22s} {bench:10s} {text} | {verdict}{failed}"


def crossings(folder):
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in FIGURES for corner in CROSSINGS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(crossing_line, bench, corner, folder / f"{corner}_{bench}") for bench, corner in jobs]
        for future in futures:
            print(future.result(), flush=True)


def mismatch(folder, corners):
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "step"
    # the 100 mV searches alone: the stretch searches would take as long again, and their row
    # then finds no figure in this run
    status, rows = run("step", corners, out, 30, at=["steps_150mv=0"])
    worst = None
    for run_folder, values in sorted(figures(out).items()):
        if "errors" not in values:
            continue
        name = run_folder.relative_to(out / "spec" / "step")
        print(f"{str(name):16s} errors {values['errors']}", flush=True)
        errors = float(values["errors"])
        if worst is None or errors > worst[0]:
            worst = (errors, name)
    print("; ".join(rows))
    if worst is not None:
        print(f"most errors at 100 mV: {worst[0]:g} ({worst[1]})")
    if status:
        print(f"signoff sim exit {status}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", metavar="CORNERS", help="the step bench's mismatch samples at these corners")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    if args.mismatch:
        return mismatch(Path(args.out), args.mismatch)
    crossings(Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
