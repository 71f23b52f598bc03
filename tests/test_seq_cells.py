import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_seq_cells  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["clk", "rst_n", "d0", "d1", "bus_in0", "bus_in1", "q0", "q1", "tied", "copy"]


def body(name):
    text = gen_seq_cells.text_for(CASES / name, ports=PORTS, subcircuit="small")
    return [line for line in text.splitlines() if line and not line.startswith(("*", "+", ".subckt"))]


def run(name):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_seq_cells.py"), str(CASES / name)],
                          capture_output=True, text=True)


def test_known_answer():
    assert body("seq_cells_small.v") == [
        "Xgate_u0 clk vdd vss vss vdd vdd n_gated_clk sky130_fd_sc_hd__dlclkp_1",
        "Xq_reg_0 n_gated_clk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1",
        "X1 clk d1 rst_n n_one vss vss vdd vdd q1 n_1__Q_N_open sky130_fd_sc_hd__dfbbn_1",
        "Xtie vss vss vdd vdd n_one n_tie_LO_open sky130_fd_sc_hd__conb_1",
        "X2 bus_in1 vss vss vdd vdd copy sky130_fd_sc_hd__inv_1",
        "X3 bus_in0 bus_in1 vss vss vdd vdd n_3__X_open sky130_fd_sc_hd__and2_1",
        "XTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1",
        "XFILLER_0_1 vss vdd vdd vss sky130_ef_sc_hd__decap_12",
        "XFILLER_0_2 vss vss vdd vdd sky130_fd_sc_hd__fill_1",
        "Vassign0 tied vss 0",
        ".ends small",
    ]


def test_pin_order_from_kit():
    ports = gen_seq_cells.kit_ports()
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__tapvpwrvgnd_1"] == ["VGND", "VPWR"]
    assert ports["sky130_ef_sc_hd__decap_12"] == ["VGND", "VPWR", "VPB", "VNB"]


def test_escaped_names():
    lines = body("seq_cells_small.v")
    # \gated.clk and the bus \state[0] become plain nodes; \state[0] [0] reaches q0 through its assign
    assert lines[0].split()[-2] == "n_gated_clk"
    assert lines[1].split()[1] == "n_gated_clk" and lines[1].split()[-2] == "q0"


def test_assign_and_constant():
    lines = body("seq_cells_small.v")
    # 1'b1 on GATE is vdd; a constant on a port goes through a 0 V source
    assert lines[0].split()[2] == "vdd"
    assert "Vassign0 tied vss 0" in lines


def test_subcircuit_header():
    text = gen_seq_cells.text_for(CASES / "seq_cells_small.v", ports=PORTS, subcircuit="small")
    assert ".subckt small clk rst_n d0 d1 bus_in0 bus_in1 q0 q1 tied copy vdd vss" in text
    assert "typed out by scripts/gen_seq_cells.py" in text


@pytest.mark.parametrize("name, words", [
    ("seq_cells_garbled.v", "expected ,"),
    ("seq_cells_unknown.v", "sky130_fd_sc_hd__inv_7 is not a cell of the kit"),
    ("seq_cells_open_input.v", "input RESET_B of _1_ (sky130_fd_sc_hd__dfbbn_1) is unconnected"),
])
def test_faults_stop(name, words):
    with pytest.raises(gen_seq_cells.NetlistError, match=re.escape(words)):
        body(name)
    result = run(name)
    assert result.returncode != 0 and not result.stdout
    assert words in result.stderr


def test_ports_must_match():
    with pytest.raises(gen_seq_cells.NetlistError, match="ports differ"):
        gen_seq_cells.text_for(CASES / "seq_cells_small.v", ports=PORTS[:-1], subcircuit="small")
