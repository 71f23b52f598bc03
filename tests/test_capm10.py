import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "capm10.py"
# the Python with the klayout module, as in the Makefile
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# draws boxes given as {cell: [[layer, datatype, x0, y0, x1, y1], ...]}, with "places": [[cell, x, y], ...]
BUILDER = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
cells = {"top": top}
for name in spec["cells"]:
    if name != "top":
        cells[name] = layout.create_cell(name)
for name, boxes in spec["cells"].items():
    for number, datatype, x0, y0, x1, y1 in boxes:
        cells[name].shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
for name, x, y in spec.get("places", []):
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(db.DVector(x, y))))
layout.write(sys.argv[1])
"""

CAPM = [89, 44]
MET3 = [70, 20]

# one unit: poly across (2 edges), li inside (4), diff in from the right (3), met1 over all (0),
# and an li label and mcon and via1 inside, which the rule leaves out
UNIT = [
    CAPM + [0, 0, 2, 2],
    MET3 + [-0.2, -0.2, 2.2, 2.2],
    [66, 20, -1, 0.5, 3, 0.8],
    [67, 20, 0.5, 1.2, 1.5, 1.6],
    [67, 5, 0.2, 0.2, 0.4, 0.4],
    [67, 44, 0.2, 1.7, 0.37, 1.87],
    [68, 44, 1.7, 1.7, 1.85, 1.85],
    [65, 20, 1.2, 0.9, 3, 1.1],
    [68, 20, -0.5, -0.5, 2.5, 2.5],
]
# a second capm with a met1 pin inside (4) and nwell over its right half (1)
SINGLE = [
    CAPM + [20, 0, 22, 2],
    MET3 + [19.8, -0.2, 22.2, 2.2],
    [68, 16, 20.5, 0.5, 21, 1],
    [64, 20, 21, -1, 23, 3],
]
# capm inside met1 and nwell, poly and diff beside it
CLEAN = [
    CAPM + [0, 0, 2, 2],
    MET3 + [-0.2, -0.2, 2.2, 2.2],
    [68, 20, -0.5, -0.5, 2.5, 2.5],
    [64, 20, -1, -1, 3, 3],
    [66, 20, 3.5, 0, 3.8, 2],
    [65, 20, -2, 0, -1.5, 2],
]

LINE = re.compile(r"^capm10 (\S+) (\S+): (\d+) edges \(nwell (\d+) diff (\d+) tap (\d+) poly (\d+) "
                  r"li (\d+) met1 (\d+)\) on (\d+) capm shapes$", re.M)


def draw(path, cells, places=()):
    spec = {"cells": cells, "places": list(places)}
    subprocess.run([PYTHON_EXE, "-c", BUILDER, str(path), json.dumps(spec)], check=True)
    return path


def check(*paths):
    run = subprocess.run([PYTHON_EXE, str(CHECK)] + [str(p) for p in paths], capture_output=True, text=True)
    return run.returncode, run.stdout


def figures(output):
    found = LINE.search(output)
    assert found, output
    names = ["total", "nwell", "diff", "tap", "poly", "li", "met1", "shapes"]
    return dict(zip(names, (int(value) for value in found.groups()[2:])))


def test_straddling_edges_counted_per_layer(tmp_path):
    path = draw(tmp_path / "straddle.gds", {"unit": UNIT, "top": SINGLE}, [["unit", 0, 0], ["unit", 10, 0]])
    status, output = check(path)
    assert status == 1
    assert figures(output) == {"total": 23, "nwell": 1, "diff": 6, "tap": 0, "poly": 4, "li": 8, "met1": 4,
                               "shapes": 3}


def test_tap_counted_alone(tmp_path):
    path = draw(tmp_path / "tap.gds", {"top": CLEAN + [[65, 44, 1.5, 0.5, 2.5, 0.8]]})
    status, output = check(path)
    assert status == 1
    assert figures(output)["tap"] == 3
    assert figures(output)["total"] == 3


def test_clean_layout_passes(tmp_path):
    path = draw(tmp_path / "clean.gds", {"top": CLEAN})
    status, output = check(path)
    assert status == 0, output
    assert figures(output) == {"total": 0, "nwell": 0, "diff": 0, "tap": 0, "poly": 0, "li": 0, "met1": 0,
                               "shapes": 1}


def test_layout_without_capm_passes(tmp_path):
    path = draw(tmp_path / "devices.gds", {"top": CLEAN[2:]})
    status, output = check(path)
    assert status == 0, output
    assert figures(output)["shapes"] == 0


def test_a_failing_file_fails_the_run(tmp_path):
    clean = draw(tmp_path / "clean.gds", {"top": CLEAN})
    status, output = check(clean, tmp_path / "missing.gds")
    assert status == 2
    assert "missing.gds: cannot check" in output


def test_missing_file_fails(tmp_path):
    status, output = check(tmp_path / "missing.gds")
    assert status == 2
    assert "cannot check" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status, output = check(path)
    assert status == 2
    assert "cannot check" in output


def test_layout_without_the_layers_fails(tmp_path):
    path = draw(tmp_path / "plates.gds", {"top": [CAPM + [0, 0, 2, 2], MET3 + [-0.2, -0.2, 2.2, 2.2]]})
    status, output = check(path)
    assert status == 2
    assert "none of nwell, diff, tap, poly, li, met1 drawn" in output


def test_no_argument_fails():
    status, _ = check()
    assert status == 2
