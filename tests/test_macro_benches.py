"""The macro and line benches as scripts/gen_macro_benches.py types them: forced starts, pin loads, clk route."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_macro_benches as gen  # noqa: E402

# bench: (its main figure, the words it forces, the prefix of a forced word's nodes)
FORCED = {
    "energy": ("search_pj", gen.WORD_SET, gen.core_word),
    "sleep": ("idd_ua", gen.WORD_SET, gen.core_word),
    "wake": ("wake_ns", gen.WORD_SET, gen.core_word),
    "miss": ("held_errors", [gen.MISS_WORD], gen.line_word),
    "step": ("errors", [gen.MISS_WORD], gen.line_word),
}
BENCHES = {
    "energy": gen.energy_bench, "sleep": gen.sleep_bench, "wake": gen.wake_bench, "miss": gen.miss_bench,
    "step": gen.step_bench,
    "search": lambda: gen.search_bench(10.0, "search"),
    "search_cells": lambda: gen.search_bench(10.0, "search", cells=True),
}


def bench(name):
    return BENCHES[name]()


def forced_ic(lines):
    """Every node that an .ic line forces, with its level."""
    forced = {}
    for line in lines:
        if line.startswith((".ic", "+")):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                forced[node] = value
    return forced


@pytest.mark.parametrize("name", FORCED)
def test_forced_nodes_checked_high_and_low_in_every_word(name):
    figure, words, prefix = FORCED[name]
    lines = bench(name)
    forced = forced_ic(lines)
    checked = {}
    for line in lines:
        match = re.fullmatch(r"meas tran (forced_errors\w*) find v\((\S+)\) at=\S+", line)
        if match:
            checked[match[2]] = match[1]
    for word in range(len(words)):
        mine = {node: forced[node] for node in checked if node.startswith(prefix(word) + ".")}
        # one node forced high and one forced low, each compared with the level it was forced to
        assert sorted(mine.values()) == ["0", "{vdd}"], (name, word, mine)
    # a reading starts at the wrong level, so a measure that finds nothing counts as an error, and a node
    # forced high counts when it reads low, one forced low when it reads high
    for node, label in checked.items():
        high = forced[node] == "{vdd}"
        start = f"let {label} = {'0' if high else '2 * vhalf'}"
        assert start in lines
        count = re.compile(rf"let (forced_errors\w*) = \1 \+ \({label} {'lt' if high else 'gt'} vhalf\)")
        assert any(count.fullmatch(line) for line in lines), (name, node)


@pytest.mark.parametrize("name", FORCED)
def test_main_figure_only_when_forced_nodes_hold(name):
    figure, _, _ = FORCED[name]
    lines = bench(name)
    echoes = [number for number, line in enumerate(lines) if re.search(rf'echo "{figure} = ', line)]
    assert echoes
    for number in echoes:
        # the nearest open if above the echo tests the forced errors
        depth, guard = 0, None
        for line in reversed(lines[:number]):
            word = line.split()[:1]
            if word == ["end"]:
                depth += 1
            elif word == ["if"]:
                if depth == 0:
                    guard = line
                    if "forced_errors" in line:
                        break
                else:
                    depth -= 1
        assert guard is not None and "forced_errors" in guard, (name, guard)


def test_wake_figure_only_from_an_empty_rail():
    lines = bench("wake")
    text = "\n".join(lines)
    assert "let vddp_low = 2 * vhalf" in lines
    head, tail = text.split(f"if vddp_low_mv ge {gen.WAKE_VDDP_MAX_MV}\n", 1)
    assert 'echo "wake_ns' not in head
    assert tail.index("else") < tail.index('echo "wake_ns')
    assert gen.WAKE_VDDP_MAX_MV == 10


@pytest.mark.parametrize("name", ["energy", "sleep", "wake", "search", "search_cells"])
def test_sequencer_pins_carry_route_loads(name):
    lines = bench(name)
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cpin_")}
    assert len(loads) == 79
    assert (loads["eval"], loads["wen"], loads["awake"], loads["key_q0"], loads["run"]) == ("58f", "62f", "30f", "10f", "10f")
    core = next(line for line in lines if line.startswith("Xcore"))
    assert core.split()[4] == gen.CLK_BUF_OUTPUT


@pytest.mark.parametrize("name", ["energy", "miss", "search"])
def test_clk_route_is_evals(name):
    lines = bench(name)
    assert f"Rroute_clk {gen.CLK_BUF_OUTPUT} clk {gen.EVAL_ROUTE_OHM}" in lines
    assert f"Croute_clk clk 0 {gen.EVAL_ROUTE_FF / 2:g}f" in lines
    assert f"Croute_{gen.CLK_BUF_OUTPUT} {gen.CLK_BUF_OUTPUT} 0 {gen.EVAL_ROUTE_FF / 2:g}f" in lines


def test_committed_benches_are_the_scripts(tmp_path):
    gen.main(tmp_path)
    for typed in tmp_path.iterdir():
        assert typed.read_text() == (ROOT / "benches" / typed.name).read_text(), typed.name


def pwl_points(lines, pin):
    """(time in ns, level) of a pin's typed PWL source, its continuation lines included."""
    start = next(number for number, line in enumerate(lines) if line.startswith(f"V{pin} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return [(float(t), level == "vdd") for t, level in re.findall(r"(\d+\.\d+)n \{(0|vdd)\}", text)]


def level_at(points, at_ns):
    return [level for t, level in points if t <= at_ns][-1]


def test_energy_window_holds_each_searchs_own_key_change():
    lines = bench("energy")
    window = [re.fullmatch(r"meas tran charge integ i\(Vsupply\) from=(\S+)n to=(\S+)n", line) for line in lines]
    start, end = next((float(m[1]), float(m[2])) for m in window if m)
    period = 10.0
    cycles = round((end - start) / period)
    assert cycles >= 2 and abs(end - start - cycles * period) < 1e-9
    assert f"let search_pj = -charge * vsupply / {cycles} * 1e12" in lines
    # op is search (1) at every edge from the one before the window to the one that ends it
    op0, op1 = pwl_points(lines, "op0"), pwl_points(lines, "op1")
    for number in range(-1, cycles + 1):
        edge = start + number * period
        assert level_at(op0, edge) and not level_at(op1, edge), edge
    # every key pin changes once a cycle inside the window, and op and sleep stay
    for pin in [f"key{column}" for column in range(gen.COLUMNS)] + ["op0", "op1", "sleep"]:
        points = pwl_points(lines, pin)
        inside = [t for (t, level), (_, after) in zip(points, points[1:]) if level != after and start < t < end]
        assert len(inside) == (cycles if pin.startswith("key") else 0), (pin, inside)
    # both keys invert every key bit against the other
    (first, _), (second, _) = gen.ALL_MISS_KEYS
    assert first ^ second == gen.MASK
