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
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_seq_cells.py"), str(CASES / name),
                           "--spef", str(CASES / "seq_cells_small.spef")], capture_output=True, text=True)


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


SPEF = CASES / "seq_cells_small.spef"


def wires(spef=SPEF):
    text = gen_seq_cells.text_for(CASES / "seq_cells_small.v", ports=PORTS, subcircuit="small", spef=spef)
    return [line for line in text.splitlines() if line.startswith("Cw_")], text


def changed_spef(tmp_path, old, new):
    text = SPEF.read_text()
    assert old in text
    path = tmp_path / "changed.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_wire_known_totals():
    lines, text = wires()
    # one capacitor a net in fF; q0 takes its own net and the flop's net joined to it by an assign
    assert lines == [
        "Cw_clk clk vss 2f",
        "Cw_n_gated_clk n_gated_clk vss 1.5f",
        "Cw_d0 d0 vss 1f",
        "Cw_rst_n rst_n vss 3f",
        "Cw_q0 q0 vss 0.75f",
        "Cw_d1 d1 vss 1.2f",
        "Cw_n_one n_one vss 0.4f",
        "Cw_q1 q1 vss 2.1f",
        "Cw_bus_in1 bus_in1 vss 3.3f",
        "Cw_copy copy vss 0.7f",
        "Cw_bus_in0 bus_in0 vss 0.9f",
        "Cw_tied tied vss 0.1f",
    ]
    assert f"* wire: 13 nets of {SPEF}, 0.0170 pF in all" in text
    assert text.index("Cw_clk") < text.index(".ends small")


def test_wire_bus_bit_and_escaped_name():
    assert gen_seq_cells.spef_bit("key_q[3]") == ("key_q", 3)
    assert gen_seq_cells.spef_bit(r"word_q\[3\]") == ("word_q[3]", None)
    assert gen_seq_cells.spef_bit(r"state\[0\][1]") == ("state[0]", 1)
    assert gen_seq_cells.spef_bit(r"search_gate\.E") == ("search_gate.E", None)


@pytest.mark.parametrize("old, new, words", [
    # a net that the netlist does not have
    ("*D_NET tied 0.0001", "*D_NET ghost 0.0001", "SPEF net ghost is not a net of module small"),
    # a net of the netlist left out
    ("*D_NET copy 0.0007\n*CONN\n*P copy O\n*CAP\n1 copy 0.0007\n*RES\n*END\n", "",
     "no *D_NET in the SPEF for 1 nets of small: copy"),
    ("*D_NET d[1] 0.0012", "*D_NET d[1] 0.0O12", "'0.0O12' is not a number"),
    ("*D_NET d[1] 0.0012", "*D_NET d[1]", "a *D_NET line needs a net and a total"),
    ("1 d[1] 0.0012", "1 d[1] 0.0024", "the *CAP lines of d[1] add up to 0.0024, not its total 0.0012"),
    ("2 *5:RESET_B 0.001", "2 *5:RESET_B", "cannot read '2 *5:RESET_B' in net rst_n"),
    ("*3 one", "*3", "cannot read '*3'"),
    ("*D_NET *3 0.0004", "*D_NET *9 0.0004", "*9 is not in the *NAME_MAP"),
    ("*END\n\n*D_NET d[0]", "\n*D_NET d[0]", "*D_NET inside net gated\\.clk, whose *END is missing"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF", "capacitance unit '1 FF', not PF"),
    ("*C_UNIT 1 PF", "*C_UNIT 1", "capacitance unit '1', not PF"),
    ("*C_UNIT 1 PF\n", "", "*D_NET before any *C_UNIT"),
    ("*BUS_DELIMITER []", "*BUS_DELIMITER <>", "bus delimiter '<>', not []"),
])
def test_wire_faults_stop(old, new, words, tmp_path):
    with pytest.raises(gen_seq_cells.NetlistError, match=re.escape(words)):
        wires(changed_spef(tmp_path, old, new))


def test_wire_total_in_pf(tmp_path):
    # a *C_UNIT of 0.5 PF halves every capacitor
    lines, _ = wires(changed_spef(tmp_path, "*C_UNIT 1 PF", "*C_UNIT 0.5 PF"))
    assert lines[0] == "Cw_clk clk vss 1f" and lines[3] == "Cw_rst_n rst_n vss 1.5f"


def test_wire_command_needs_spef(tmp_path):
    command = [sys.executable, str(ROOT / "scripts" / "gen_seq_cells.py"), str(CASES / "seq_cells_small.v")]
    without = subprocess.run(command, capture_output=True, text=True)
    assert without.returncode != 0 and "--spef" in without.stderr
    missing = subprocess.run(command + ["--spef", str(tmp_path / "none.spef")], capture_output=True, text=True)
    assert missing.returncode != 0 and not missing.stdout and "none.spef" in missing.stderr
