import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fet_cards  # noqa: E402
import gen_seq_cells  # noqa: E402

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIMITS = ROOT / "signoff" / "buscam.limits.toml"
PMOS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
TOLERANCE = 1e-3
FLOOR_A = 1e-15
FLOOR_C = 1e-21


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def library_sizes():
    """Every (device, w, l) of a 1.8 V FET in the kit's standard cells, which the cards may serve."""
    sizes = set()
    for lines in gen_seq_cells.kit_cells().values():
        for line in lines:
            words = line.split()
            device = next((word for word in words[1:] if word in fet_cards.DEVICES), None)
            if device and words[0][0] in "xX":
                values = dict(word.split("=", 1) for word in words if "=" in word)
                sizes.add((device, fet_cards.spice_number(values["w"]), fet_cards.spice_number(values["l"])))
    return sorted(sizes)


def header(corner):
    """The models as the sign-off's header loads them at this corner."""
    passive = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    rescap = {"high": "res_high__cap_high", "low": "res_low__cap_low"}.get(corner.get("res"), "res_typical__cap_typical")
    process = corner["process"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{process}.spice", f"rescap/{rescap}.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = COMBINED / name
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    return lines + [f".temp {corner['temp']}"]


def deck(corner, sizes):
    """Each size twice, the kit's device and its card, on shared gate and drain with own ammeters."""
    vdd = corner["vdd"]
    out = [f"* model cards against the kit at {corner['name']}"] + header(corner)
    out += fet_cards.cards([(device, width, length, 1.0) for device, width, length in sizes])
    out += [f"Vsup sup 0 {vdd}", f"Vg g 0 dc 0 pwl(0 0 0.1n 0 1.1n {vdd})", "Vd d 0 0",
            # the same bias for PMOS, from the other rail
            "Bdp dp 0 v=v(sup)-v(d)", "Bgp gp 0 v=v(sup)-v(g)"]
    names = []
    for index, (device, width, length) in enumerate(sizes):
        for tag, model in (("k", device), ("c", fet_cards.card_name(device, width, length))):
            name = f"{tag}{index}"
            names.append(name)
            if device in PMOS:
                drain, gate, rail = "dp", "gp", "sup"
            else:
                drain, gate, rail = "d", "g", "0"
            out += [f"Vid{name} {drain} d{name} 0", f"Vig{name} {gate} g{name} 0",
                    f"X{name} d{name} g{name} {rail} {rail} {model} w={width:g} l={length:g}"]
    drains = " ".join(f"i(Vid{name})" for name in names)
    gates = " ".join(f"i(Vig{name})" for name in names)
    out += [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=10",
            f"alter Vd dc = 0.05", f"dc Vg 0 {vdd} {vdd / 6:.6g}", f"wrdata linear.txt {drains}",
            f"alter Vd dc = {vdd}", f"dc Vg 0 {vdd} {vdd / 6:.6g}", f"wrdata saturated.txt {drains}",
            f"alter Vd dc = {vdd / 2:.6g}", "tran 2p 1.3n", f"wrdata gate.txt {gates}", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n", names


def table(path, count):
    """wrdata columns with one scale: the sweep or time, then each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1:
        raise ValueError(f"{path}: {data.shape[1]} columns for {count} vectors")
    return data[:, 0], data[:, 1:]


@pytest.fixture(scope="module")
def sizes():
    found = library_sizes()
    assert len(found) > 10, "the kit's standard cells gave too few FET sizes"
    return found


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "sf", "fs"])
def test_cards_match_the_kit(name, sizes, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text, names = deck(corners()[name], sizes)
    (tmp_path / "cards.sp").write_text(text)
    # ngspice's settings as the sign-off's runs have them
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "cards.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"(?im)^\s*error|singular matrix|timestep too small", log), log[-3000:]

    for label in ("linear", "saturated"):
        _, currents = table(tmp_path / f"{label}.txt", len(names))
        kit, card = currents[:, 0::2], currents[:, 1::2]
        assert np.abs(kit).max() > 1e-5, f"{label}: no device conducts"
        error = np.abs(card - kit) / np.maximum(np.abs(kit), FLOOR_A)
        worst = np.unravel_index(error.argmax(), error.shape)
        assert error.max() < TOLERANCE, f"{label} at {name}: {sizes[worst[1]]} off by {error.max():.2e}"

    time, currents = table(tmp_path / "gate.txt", len(names))
    charge = (np.diff(time)[:, None] * (currents[1:] + currents[:-1]) / 2).sum(axis=0)
    kit, card = charge[0::2], charge[1::2]
    assert np.abs(kit).min() > 1e-17, "a gate took no charge"
    error = np.abs(card - kit) / np.maximum(np.abs(kit), FLOOR_C)
    assert error.max() < TOLERANCE, f"gate charge at {name}: {sizes[error.argmax()]} off by {error.max():.2e}"


def test_card_keeps_the_kit_text():
    fets = fet_cards.read_fets()
    fet = fets["sky130_fd_pr__nfet_01v8"]
    lines = fet_cards.card(fet, 0.65, 0.15)
    text = "\n".join(lines)
    assert "rsh = 580.5769231" in text
    assert "{swx_nrds}" not in text
    assert text.count(".model card_nfet_01v8_w0p65_l0p15_nf1 ") == 1
    # mismatch stays an instance parameter, drawn per device
    assert "AGAUSS" in "\n".join(line for line in lines if not line.startswith(".model"))


def test_card_names():
    assert fet_cards.card_name("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15) == "card_pfet_01v8_hvt_w1_l0p15_nf1"
    assert fet_cards.card_name("sky130_fd_pr__nfet_01v8", 0.42, 0.5, 2) == "card_nfet_01v8_w0p42_l0p5_nf2"
    assert fet_cards.spice_number("650000u") == pytest.approx(0.65)
    assert fet_cards.spice_number("1e+06u") == pytest.approx(1.0)
    with pytest.raises(fet_cards.CardError):
        fet_cards.spice_number("wide")


def test_missing_device_fails(tmp_path):
    with pytest.raises(fet_cards.CardError):
        fet_cards.read_fets(names=["sky130_fd_pr__nfet_nokit"])
    empty = tmp_path / "models.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(fet_cards.CardError):
        fet_cards.read_fets(empty)


def test_bin_that_reads_the_instance_fails(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
                      ".param l = 1 w = 1 nf = 1 swx_nrds = {89.1*nf/w+443.5}\n"
                      "M1 d g s b nshort_model l = {l} w = {w} nf = {nf}\n"
                      ".model nshort_model.1 nmos\n+ lmin = 1.5E-7 lmax = 1E-5 wmin = 4.2E-7 wmax = 1E-5\n"
                      "+ level = 54 rsh = {swx_nrds} k2 = {0.1/w}\n.ends\n")
    fet = fet_cards.read_fets(models, names=["sky130_fd_pr__nfet_01v8"])["sky130_fd_pr__nfet_01v8"]
    with pytest.raises(fet_cards.CardError):
        fet_cards.card(fet, 0.42, 0.15)


def test_bin_edges():
    fet = fet_cards.read_fets()["sky130_fd_pr__nfet_01v8"]
    # l = 0.18 sits on an edge; the kit's device takes the bin that starts there
    chosen = fet_cards.bin_range(fet_cards.select_bin(fet, 0.42, 0.18))
    assert chosen[0] == pytest.approx(1.8e-7) and chosen[1] > 1.8e-7
    chosen = fet_cards.bin_range(fet_cards.select_bin(fet, 0.42, 0.15))
    assert chosen[0] == pytest.approx(1.5e-7) and chosen[1] == pytest.approx(1.8e-7)
    with pytest.raises(fet_cards.CardError):
        fet_cards.select_bin(fet, 0.42, 0.01)


def test_carded_cell_renames_only_fets():
    cells = gen_seq_cells.kit_cells()
    lines, used = gen_seq_cells.carded_cell("sky130_fd_sc_hd__nand2_4", cells["sky130_fd_sc_hd__nand2_4"])
    assert lines[0].split()[:2] == [".subckt", "cards__sky130_fd_sc_hd__nand2_4"]
    assert lines[-1] == ".ends cards__sky130_fd_sc_hd__nand2_4"
    assert len(lines) == len(cells["sky130_fd_sc_hd__nand2_4"])
    assert set(used) == {("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1.0), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1.0)}
    for kit, card in zip(cells["sky130_fd_sc_hd__nand2_4"][1:-1], lines[1:-1]):
        kit_words, card_words = kit.split(), card.split()
        assert kit_words[:-3] == card_words[:-3] and kit_words[-2:] == card_words[-2:]
        assert card_words[-3].startswith("card_")
