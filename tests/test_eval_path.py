import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "eval_path.v"


def check(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_macro_benches.py"), "--check-eval-path",
                           str(path)], capture_output=True, text=True)


def test_typed_path_matches():
    assert check(CASE).returncode == 0


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__buf_8 place6", "sky130_fd_sc_hd__buf_4 place6"),
    ("sky130_fd_sc_hd__xor2_2 _124_", "sky130_fd_sc_hd__xor2_1 _124_"),
    ("sky130_fd_sc_hd__dfrtn_1 \\eval_fall", "sky130_fd_sc_hd__dfrbn_1 \\eval_fall"),
    (".B(eval_fall),\n    .X(net2)", ".B(go_n),\n    .X(net2)"),
])
def test_other_cells_or_wiring_fail(old, new, tmp_path):
    text = CASE.read_text()
    assert old in text
    changed = tmp_path / "changed.v"
    changed.write_text(text.replace(old, new))
    run = check(changed)
    assert run.returncode != 0 and "miss bench:" in run.stderr


def test_missing_netlist_fails(tmp_path):
    assert check(tmp_path / "none.v").returncode != 0
