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


# a clock buffer that the flow puts in front of both flops: each old text and its new one
BUFFERED = ((".CLK_N(clk));", ".CLK(clk));", " wire net2;\n"),
            (".CLK_N(clknet_0_clk));", ".CLK(clknet_0_clk));",
             " wire net2;\n wire clknet_0_clk;\n sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),\n"
             "    .X(clknet_0_clk));\n"))


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__buf_8 place5", "sky130_fd_sc_hd__buf_4 place5"),
    ("sky130_fd_sc_hd__xor2_2 _45_", "sky130_fd_sc_hd__xor2_1 _45_"),
    ("sky130_fd_sc_hd__dfrtn_1 \\eval_fall", "sky130_fd_sc_hd__dfrbn_1 \\eval_fall"),
    (".B(eval_fall),\n    .X(net2)", ".B(go_n),\n    .X(net2)"),
    (".CLK(clk));", ".CLK(go_n));"),
    BUFFERED,
])
def test_other_cells_or_wiring_fail(old, new, tmp_path):
    text = CASE.read_text()
    for before, after in (zip(old, new) if isinstance(old, tuple) else [(old, new)]):
        assert before in text
        text = text.replace(before, after)
    changed = tmp_path / "changed.v"
    changed.write_text(text)
    run = check(changed)
    assert run.returncode != 0 and "miss bench:" in run.stderr


def test_missing_netlist_fails(tmp_path):
    assert check(tmp_path / "none.v").returncode != 0


SDC = ROOT / "flow" / "buscam_seq.sdc"


def check_loads(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_macro_benches.py"), "--check-pin-loads",
                           str(path)], capture_output=True, text=True)


def test_typed_pin_loads_match_sdc():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_macro_benches
    loads = gen_macro_benches.sdc_pin_loads(SDC)
    assert (loads["eval"], loads["wen"], loads["awake"], loads["key_q15"], loads["run"]) == (58, 62, 30, 10, 10)
    assert len(loads) == 79
    assert check_loads(SDC).returncode == 0


@pytest.mark.parametrize("old, new, words", [
    ("set_load 0.058 [get_ports eval]", "set_load 0.029 [get_ports eval]", "eval 58 fF against 29"),
    ("set_load 0.062 [get_ports wen]", "set_load 0.058 [get_ports wen]", "wen 62 fF against 58"),
    ("set_load 0.010 [all_outputs]", "set_load 0.010 [get_ports {eval wen awake}]", "key_q0 has no set_load"),
    ("set_load 0.030 [get_ports awake]", "set_load 0.030 [get_ports asleep]", "asleep is not an output"),
    ("set_load 0.030 [get_ports awake]", "set_load 30fF [get_ports awake]", "cannot read"),
])
def test_pin_loads_other_than_sdc_fail(old, new, words, tmp_path):
    text = SDC.read_text()
    assert old in text
    changed = tmp_path / "changed.sdc"
    changed.write_text(text.replace(old, new))
    run = check_loads(changed)
    assert run.returncode != 0 and "macro benches:" in run.stderr and words in run.stderr


def test_missing_sdc_fails(tmp_path):
    assert check_loads(tmp_path / "none.sdc").returncode != 0
