#!/usr/bin/env python3
"""Types out the macro benches (search, search150, search_cells, energy, sleep, wake) and the line benches (miss, step).

Usage: python3 scripts/gen_macro_benches.py benches/
A macro bench runs the analog macro (buscam_core) with the sequencer, through d_cosim or as its
gate-level netlist on the kit's standard cells (buscam_seq_cells, built by make from the flow's
netlist). Inputs change exactly one input hold time after the clk pin's rising edge, through 50 Ohm
with 200 ps edges.
A line bench runs one word on a slice of the drawn ml_slice4 with the periphery that drives them,
the sequencer's outputs as sources through 2 kOhm with 150 ps edges, and the other seven words as
loads.
"""

import re
import sys
from pathlib import Path

from spice_text import wrap

WORDS = 8
COLUMNS = 16
# d_cosim samples its inputs with no delay behind clk_buf, so its benches keep the long hold
HOLD_NS = 1.0
# the datasheet's input hold at the clk pin, for the sequencer on standard cells
CELLS_HOLD_NS = 0.2
CELLS_NETLIST = "build/flow/buscam_seq_cells.sp"
EDGE_NS = 0.2
FIRST_EDGE_NS = 10.0
MASK = (1 << COLUMNS) - 1

# Stored words: adjacent words complementary, written back to back.
WORD_SET = [
    (0xA5C3, 0xFFFF),
    (0x5A3C, 0xFFFF),
    (0x1234, 0xFF0F),
    (0xEDCB, 0xFF0F),
    (0x00FF, 0x0FF0),
    (0xFF00, 0x0FF0),
    (0x8001, 0xFFFF),
    (0x7FFE, 0xFFFF),
]

# Search keys: exact match, single-bit miss, match with stored X, masked column, multiple miss.
# The second key differs from word 0 in all 16 bits, so word 0's latched match must hold while
# the new key_q arrives with eval falling.
KEY_SET = [
    (0xA5C3, 0xFFFF),  # word 0 exactly
    (0x5A3C, 0xFFFF),  # word 1 exactly, every bit of word 0 missing
    (0xA5C2, 0xFFFF),  # single-bit miss on word 0 at column 0
    (0x12F4, 0xFFFF),  # word 2 through its stored X columns 4 to 7
    (0x8000, 0xFFFE),  # word 6 through the masked column 0
    (0x0000, 0xFFFF),  # multiple-bit miss on every word
    (0x6DCB, 0xFFFF),  # single-bit miss on word 3 at column 15
    (0xF0F0, 0x0000),  # every column masked: every word hits
]

# Keys that miss every stored word, for the energy bench; every search line flips between them.
ALL_MISS_KEYS = [(0x0000, 0xFFFF), (0xFFFF, 0xFFFF)]


def hits(key, kcare, words=WORD_SET):
    return [int(((key ^ data) & care & kcare) == 0) for data, care in words]


assert all(not any(hits(key, kcare)) for key, kcare in ALL_MISS_KEYS)
assert all(WORD_SET[index][0] ^ WORD_SET[index + 1][0] == MASK for index in range(0, WORDS, 2))



class Program:
    """Cycle-by-cycle values of the macro's input pins, sampled at rising edges 0, 1, 2, ..."""

    def __init__(self, period_ns, cells=False):
        self.period = period_ns
        self.cells = cells
        self.hold = CELLS_HOLD_NS if cells else HOLD_NS
        self.cycles = []  # values that the edge of each cycle samples
        self.pins = {"rst_n": 1, "sleep": 1, "op": 0, "addr": 0, "data": 0, "care": 0, "key": 0, "kcare": 0}
        self.searches = []  # (edge, key, kcare)
        self.reset_until_ns = 3.0
        self.clock_stop_ns = None

    def edge(self, index):
        return FIRST_EDGE_NS + index * self.period

    def cycle(self, **changes):
        values = dict(self.pins, op=0)
        values.update(changes)
        self.pins.update({name: value for name, value in changes.items() if name != "op"})
        self.cycles.append(values)
        return len(self.cycles) - 1

    def idle(self, count=1, **changes):
        for _ in range(count):
            self.cycle(**changes)

    def write(self, addr, data, care):
        return self.cycle(op=2, addr=addr, data=data, care=care)

    def search(self, key, kcare):
        edge = self.cycle(op=1, key=key, kcare=kcare)
        self.searches.append((edge, key, kcare))
        return edge

    def wake(self):
        """Sleep falls after edge 0; edge 1 trickle, edge 2 main header and ready, edge 3 first op."""
        self.cycle(sleep=1)
        self.idle(2, sleep=0)

    def pin_bits(self):
        """Each analog input pin's value at every cycle."""
        bits = {"rst_n": [], "sleep": [], "op0": [], "op1": []}
        for name, width in (("addr", 3), ("data", COLUMNS), ("care", COLUMNS), ("key", COLUMNS), ("kcare", COLUMNS)):
            for index in range(width):
                bits[f"{name}{index}"] = []
        for values in self.cycles:
            bits["rst_n"].append(values["rst_n"])
            bits["sleep"].append(values["sleep"])
            bits["op0"].append(values["op"] & 1)
            bits["op1"].append(values["op"] >> 1 & 1)
            for name, width in (("addr", 3), ("data", COLUMNS), ("care", COLUMNS), ("key", COLUMNS), ("kcare", COLUMNS)):
                for index in range(width):
                    bits[f"{name}{index}"].append(values[name] >> index & 1)
        return bits

    def pwl(self, values, first_change_ns=None):
        """Points of a PWL source: the value for edge n is set one hold time after edge n-1."""
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                start = self.edge(index - 1) + self.hold
                points.append((start, values[index - 1]))
                points.append((start + EDGE_NS, values[index]))
        return points

    def sources(self):
        out = ["* input pins through 50 Ohm"]
        for pin, values in self.pin_bits().items():
            if pin == "rst_n":
                points = [(0.0, 0), (self.reset_until_ns, 0), (self.reset_until_ns + EDGE_NS, 1)]
            else:
                points = self.pwl(values)
            text = " ".join(f"{t:.3f}n {{{'vdd' if v else '0'}}}" for t, v in points)
            out += wrap(f"V{pin} {pin}_src 0 pwl({text})")
            out.append(f"R{pin} {pin}_src {pin} 50")
        return out

    def clock(self):
        period = self.period
        start = FIRST_EDGE_NS - EDGE_NS / 2
        high = period / 2 - EDGE_NS
        if self.clock_stop_ns is None:
            line = f"Vclk clk_src 0 pulse(0 {{vdd}} {start:.4f}n {EDGE_NS}n {EDGE_NS}n {high:.4f}n {period:.4f}n)"
            return [line, "Rclk clk_src clk_pin 50"]
        points = [(0.0, 0)]
        edge = 0
        while self.edge(edge) < self.clock_stop_ns:
            rise = self.edge(edge) - EDGE_NS / 2
            points += [(rise, 0), (rise + EDGE_NS, 1), (rise + period / 2, 1), (rise + period / 2 + EDGE_NS, 0)]
            edge += 1
        text = " ".join(f"{t:.4f}n {{{'vdd' if v else '0'}}}" for t, v in points)
        return wrap(f"Vclk clk_src 0 pwl({text})") + ["Rclk clk_src clk_pin 50"]

    def stop_ns(self, extra_cycles=1.5):
        return self.edge(len(self.cycles) - 1) + extra_cycles * self.period


# The sequencer's outputs, and the route loads that its SDC (flow/buscam_seq.sdc) puts on them, in
# fF: one gate input and its wire on every output, eight isolation NAND2s on awake, phase_gen's input
# and 280 um of wire on eval and wen. They stand in for the top level's routes until it is drawn;
# make checks them against the SDC (--check-pin-loads).
SEQ_OUTPUTS = (["eval", "wen"] + [f"{bus}{index}" for bus in ("key_q", "kcare_q", "data_q", "care_q")
                                  for index in range(COLUMNS)]
               + [f"wl_req{index}" for index in range(WORDS)] + ["wake1", "wake2", "awake", "ready", "run"])
PIN_LOAD_FF = dict.fromkeys(SEQ_OUTPUTS, 10) | {"eval": 58, "wen": 62, "awake": 30}
# clk_buf's output inside buscam_core, joined to the sequencer's clk pin through eval's route
CLK_BUF_OUTPUT = "clk_buf_out"
# the wake starts from an empty vddp only below this level as sleep falls
WAKE_VDDP_MAX_MV = 10


def sequencer_routes():
    """The SDC's loads on the sequencer's outputs, and eval's route from clk_buf to its clk pin."""
    out = ["* the sequencer's output pins: the route loads of its SDC, until the top level is drawn"]
    out += [f"Cpin_{pin} {pin} 0 {load:g}f" for pin, load in PIN_LOAD_FF.items()]
    out += ["* clk_buf's output to the sequencer's clk pin: eval's route, as a pi section"]
    return out + clk_route()


def clk_route():
    return [f"Croute_{CLK_BUF_OUTPUT} {CLK_BUF_OUTPUT} 0 {EVAL_ROUTE_FF / 2:g}f",
            f"Rroute_clk {CLK_BUF_OUTPUT} clk {EVAL_ROUTE_OHM}",
            f"Croute_clk clk 0 {EVAL_ROUTE_FF / 2:g}f"]


def sdc_pin_loads(path, outputs=SEQ_OUTPUTS):
    """Load on each output in fF from the SDC's set_load lines, the last one naming a port winning."""
    loads = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("set_load"):
            continue
        match = re.fullmatch(r"set_load\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+"
                             r"\[(all_outputs|get_ports\s+(?:\{([^}]*)\}|(\S+)))\]", line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        load = float(match[1]) * 1000
        if match[2] == "all_outputs":
            ports = list(outputs)
        else:
            ports = []
            for name in (match[3] or match[4]).split():
                bus = re.fullmatch(r"(\w+)\[(\*|\d+)\]", name)
                found = ([pin for pin in outputs if re.fullmatch(rf"{bus[1]}\d+", pin)
                          and (bus[2] == "*" or pin == f"{bus[1]}{bus[2]}")] if bus
                         else [pin for pin in outputs if pin == name])
                if not found:
                    raise ValueError(f"{path}:{number}: {name} is not an output of the sequencer")
                ports += found
        loads.update(dict.fromkeys(ports, load))
    return loads


def check_pin_loads(path):
    """The loads typed into the benches must be the SDC's."""
    loads = sdc_pin_loads(path)
    wrong = [f"{pin} {PIN_LOAD_FF[pin]:g} fF against {loads[pin]:g}" if pin in loads else f"{pin} has no set_load"
             for pin in SEQ_OUTPUTS if pin not in loads or abs(loads[pin] - PIN_LOAD_FF[pin]) > 1e-6]
    if wrong:
        raise ValueError(f"{path}: the benches' pin loads differ from the SDC's: {'; '.join(wrong[:4])}; "
                         "retype PIN_LOAD_FF")


def header(title, program, forced=False):
    out = [f"* {title} (typed out by scripts/gen_macro_benches.py; edit the script, not this file)", ""]
    out += [".include $ROOT/spice/tcam_word.sp", ".include $ROOT/spice/ml_slice.sp", ".include $ROOT/spice/buscam_core.sp"]
    if program.cells:
        # the flow's netlist on copies of the kit's cells, their FETs on model cards (scripts/fet_cards.py)
        out += [f".include $ROOT/{CELLS_NETLIST}", ""]
        out += [".csparam vhalf={vdd/2}", ".csparam vsupply={vdd}", "",
                "* ngspice takes Sparse 1.3 here unless KLU is asked for by name", ".options klu", ""]
    else:
        out += [".include $ROOT/spice/buscam_seq_cosim.sp", ""]
        out += [".csparam vhalf={vdd/2}", ".csparam vsupply={vdd}", "",
                "* with d_cosim in the circuit ngspice falls back to Sparse 1.3, which takes 1.7 times as long",
                "* here as KLU, so KLU is asked for by name. It also lowers trtol from 7 to 1 for any XSPICE",
                "* device, which nearly doubled the time points; the bridges' edges are breakpoints either way,",
                "* and the analog macro keeps the truncation tolerance of every other bench",
                ".options klu xtrtol=7", ""]
    out += ["* supply through 1 Ohm", "Vsupply vdd_src 0 {vdd}", "Rsupply vdd_src vdd 1"]
    if program.cells and forced:
        # The run starts with uic, every sequencer node at 0 V. With its supply up from the start,
        # vddp stood at 0.6 to 1.4 V when the wake began, charged by the header while the
        # sequencer's nodes settled. The supply ramps up over 1 ns instead, with reset held (vddp
        # then 0.1 to 0.9 mV before the wake), and the source measures the sequencer's share once it
        # is up.
        out += ["* the sequencer's share, its supply ramped up with reset held",
                "Vseq vdd vdd_seq pwl(0 {vdd} 1n 0)"]
    elif program.cells:
        out += ["* the sequencer's share", "Vseq vdd vdd_seq 0"]
    out += ["", f"* clock through 50 Ohm, 200 ps edges; inputs change {program.hold} ns after each rising edge"]
    out += program.clock()
    out.append("")
    out += program.sources()
    out.append("")

    seq = (["clk", "rst_n", "sleep", "op0", "op1"] + [f"addr{i}" for i in range(3)]
           + [f"data{i}" for i in range(COLUMNS)] + [f"care{i}" for i in range(COLUMNS)]
           + [f"key{i}" for i in range(COLUMNS)] + [f"kcare{i}" for i in range(COLUMNS)]
           + ["eval", "wen"] + [f"key_q{i}" for i in range(COLUMNS)] + [f"kcare_q{i}" for i in range(COLUMNS)]
           + [f"data_q{i}" for i in range(COLUMNS)] + [f"care_q{i}" for i in range(COLUMNS)]
           + [f"wl_req{i}" for i in range(WORDS)] + ["wake1", "wake2", "awake", "ready", "run"]
           # The supply is node 152 of this line. ngspice drops, without a message, a node at position
           # 100 or later whose name is also a .param, so the cells' supply is vdd_seq, never vdd. The
           # d_cosim wrapper connects nothing to its vdd port.
           + (["vdd_seq", "0"] if program.cells else ["vdd", "0"]))
    core = (["clk_pin", "sleep", "run", CLK_BUF_OUTPUT, "eval", "wen"] + [f"key_q{i}" for i in range(COLUMNS)]
            + [f"kcare_q{i}" for i in range(COLUMNS)] + [f"data_q{i}" for i in range(COLUMNS)]
            + [f"care_q{i}" for i in range(COLUMNS)] + [f"wl_req{i}" for i in range(WORDS)]
            + ["wake1", "wake2", "awake"] + [f"match{i}" for i in range(WORDS)] + ["vdd", "0"])
    out.append("* sequencer and macro")
    out += wrap("Xseq " + " ".join(seq) + (" buscam_seq_cells" if program.cells else " buscam_seq_cosim"))
    out += wrap("Xcore " + " ".join(core) + " buscam_core")
    out.append("")
    out.append("* output pin loads")
    out += [f"Cmatch{i} match{i} 0 10f" for i in range(WORDS)]
    out += [""] + sequencer_routes() + [""]
    return out


def cell_levels(data, care):
    """Node levels of each cell of a word: stored 1 is d0 high, stored 0 is d1 high, X leaves both low."""
    for column in range(COLUMNS):
        bit, cared = data >> column & 1, care >> column & 1
        d0, d1 = (bit, 1 - bit) if cared else (0, 0)
        yield column, {"d0": d0, "d0b": 1 - d0, "d1": d1, "d1b": 1 - d1}


def contents(prefix, words):
    """Cell contents forced at the start, for benches whose subject is not the write."""
    out = ["* contents forced at the start; the search benches write them for real"]
    for word, (data, care) in enumerate(words):
        points = []
        for column, levels in cell_levels(data, care):
            points += [f"v({prefix(word)}.x{column}.{node})={'{vdd}' if level else '0'}" for node, level in levels.items()]
        out += wrap(".ic " + " ".join(points))
    return out


def forced_start(words):
    """Contents, rails and the header's gates forced for a transient with uic, from power-down."""
    return contents(core_word, words) + [
        "* vdd at its level and the header off from the start, as the reset leaves it; at 0 V",
        "* the header's gates would charge vddp before the gate drivers settle",
        ".ic v(vdd)={vdd} v(xcore.xheader.g1)={vdd} v(xcore.xheader.g2)={vdd}"]


def forced_nodes(prefix, words):
    """A node forced high and one forced low in every word: d0 and d1 of its first cell that stores 0 or 1."""
    out = []
    for word, (data, care) in enumerate(words):
        levels = dict(cell_levels(data, care))
        column = next((column for column in range(COLUMNS) if care >> column & 1), None)
        if column is None:
            column, high, low = 0, "d0b", "d0"
        else:
            high, low = ("d0", "d1") if levels[column]["d0"] else ("d1", "d0")
        assert levels[column][high] == 1 and levels[column][low] == 0
        out += [(f"{prefix(word)}.x{column}.{high}", 1), (f"{prefix(word)}.x{column}.{low}", 0)]
    return out


def forced_save(prefix=None, words=None):
    return " ".join(node for node, _ in forced_nodes(prefix or core_word, words or WORD_SET))


def forced_check(at_ns, prefix=None, words=None, label="forced_errors"):
    """Forced nodes against their forced levels at the start of the measured window.

    ngspice drops an .ic on a node that does not exist without a message, and uic leaves such a
    node at 0 V; a node forced high then reads low. Each reading starts at the wrong level, so a
    measure that finds nothing counts as a node that did not hold.
    """
    out = [f"let {label} = 0"]
    for number, (node, level) in enumerate(forced_nodes(prefix or core_word, words or WORD_SET)):
        name = f"{label}_{number}"
        out += [f"let {name} = {'0' if level else '2 * vhalf'}",
                f"meas tran {name} find v({node}) at={at_ns:.3f}n",
                f"let {label} = {label} + ({name} {'lt' if level else 'gt'} vhalf)"]
    return out + [f'echo "{label} = ${"&"}{label}"']


def core_word(word):
    return f"xcore.xword{word}"


# The decks with d_cosim keep every vector. Their memory is set by the circuit (about 3.2 GB with or
# without a save list), and a save list was one suspect of a crash whose cause turned out to be a
# long bridge line in the sequencer's wrapper (doc/design-notes.md).
COSIM_SAVE = "* every vector is kept"
# The sequencer's 500 cells with every vector kept take the deck from 4.4 to 6.4 GB.
CELLS_SAVE = ("save " + " ".join(f"match{word}" for word in range(WORDS))
              + " xcore.lat xcore.vddp vsupply#branch vseq#branch")


def save_line(program):
    return CELLS_SAVE if program.cells else COSIM_SAVE


def forced_tran(stop_ns):
    # The operating point with 512 forced cell nodes took about 330 s of a 500 s run: in every Newton
    # iteration ngspice zeroes each forced node's row by a walk over all of the circuit's nodes, the
    # kit devices' inner ones included. With uic the run starts from the forced cells and rails and
    # every other node at 0 V, and the periphery settles within the reset and power-down cycles that
    # open every such bench.
    return f"tran 20p {stop_ns:.3f}n 0 100p uic"


def control_start(program, extra_cycles=1.5, extra_save="", forced=False):
    save = save_line(program) + (f" {extra_save}" if extra_save and program.cells else "")
    if forced:
        save += " " + forced_save()
        tran = forced_tran(program.stop_ns(extra_cycles))
    else:
        tran = f"tran 20p {program.stop_ns(extra_cycles):.3f}n 0 100p"
    return [".control", "set num_threads=1", save, tran]


def search_checks(program, label="key"):
    """Reads every search's eight match pins in the next cycle's P and counts wrong bits."""
    out = ["let bit_errors = 0"]
    for number, (edge, key, kcare) in enumerate(program.searches):
        expected = hits(key, kcare)
        evaluate = program.edge(edge) + program.period / 2
        sample = program.edge(edge + 1) + program.period * 0.3
        out.append(f"meas tran lat{number} max v(xcore.lat) from={evaluate:.3f}n to={program.edge(edge + 1):.3f}n")
        out.append(f"let open{number} = lat{number} gt vhalf")
        got = []
        for word in range(WORDS):
            name = f"k{number}w{word}"
            out.append(f"meas tran {name} find v(match{word}) at={sample:.3f}n")
            out.append(f"let g{number}w{word} = {name} gt vhalf")
            out.append(f"let wrong = abs(g{number}w{word} - {expected[word]})")
            out.append(f"let bit_errors = bit_errors + 1 - (1 - wrong) * open{number}")
            got.append(f"$&g{number}w{word}")
        text = "".join(str(bit) for bit in expected)
        out.append(f'echo "{label} {number}: {key:04x}/{kcare:04x} expected {text} latched {" ".join(got)}"')
    return out


def search_bench(period_ns, title, cells=False):
    program = Program(period_ns, cells)
    program.wake()
    for addr, (data, care) in enumerate(WORD_SET):
        program.write(addr, data, care)
    for key, kcare in KEY_SET:
        program.search(key, kcare)
    program.idle(1)
    # the last search is read 0.3 of a cycle after the edge that follows it
    out = header(title, program) + control_start(program, extra_cycles=0.4)
    out += search_checks(program)
    out += ['echo "bit_errors = $&bit_errors"', ".endc", ".end"]
    return out


# Back-to-back all-miss searches for the energy bench, and the whole cycles that it integrates
ENERGY_SEARCHES = 5
ENERGY_WINDOW = (2, 4)


def energy_bench():
    program = Program(10.0, cells=True)
    program.wake()
    for number in range(ENERGY_SEARCHES):
        program.search(*ALL_MISS_KEYS[number % len(ALL_MISS_KEYS)])
    program.idle(1)
    # Steady state: the window starts at one search's edge and ends at the edge of a later search, so
    # it holds whole cycles, each with one search and the 16 key pins' change for the next. A search
    # goes before the window and one after, so every search in it has its own key change inside.
    first, last = (program.searches[number][0] for number in ENERGY_WINDOW)
    start, end = program.edge(first), program.edge(last)
    cycles = last - first
    out = header("Buscam search energy, every word missing, 100 MHz", program, forced=True)
    out += forced_start(WORD_SET) + [""] + control_start(program, forced=True)
    out += forced_check(start) + search_checks(program)
    out += [f"meas tran charge integ i(Vsupply) from={start:.3f}n to={end:.3f}n",
            f"meas tran charge_seq integ i(Vseq) from={start:.3f}n to={end:.3f}n",
            f"let search_pj = -charge * vsupply / {cycles} * 1e12",
            f"let seq_pj = charge_seq * vsupply / {cycles} * 1e12",
            "let core_pj = search_pj - seq_pj",
            'echo "bit_errors = $&bit_errors"', "if forced_errors = 0", '  echo "search_pj = $&search_pj"', "end",
            'echo "seq_pj = $&seq_pj"', 'echo "core_pj = $&core_pj"', ".endc", ".end"]
    return out


def power_down(program):
    """Sleep is sampled high at the next edge; three more clock cycles complete the entry."""
    program.idle(1, sleep=1)
    program.idle(3)
    return program.edge(len(program.cycles) - 1)


def sleep_bench():
    program = Program(10.0, cells=True)
    program.wake()
    key, kcare = KEY_SET[0]
    program.search(key, kcare)
    program.idle(1)
    entry_done = power_down(program)
    program.idle(3)
    running = (entry_done + 10.0, entry_done + 40.0)
    program.clock_stop_ns = entry_done + 40.0
    stopped = (program.clock_stop_ns + 20.0, program.clock_stop_ns + 50.0)
    end = stopped[1] + 2.0
    out = header("Buscam power-down current with contents kept, clock running then stopped", program, forced=True)
    out += forced_start(WORD_SET) + [""]
    out += [".control", "set num_threads=1", save_line(program) + " " + forced_save(), forced_tran(end)]
    out += forced_check(running[0])
    out += [f"meas tran q_run integ i(Vsupply) from={running[0]:.3f}n to={running[1]:.3f}n",
            f"meas tran q_stop integ i(Vsupply) from={stopped[0]:.3f}n to={stopped[1]:.3f}n",
            f"let idd_run_ua = -q_run / {(running[1] - running[0]) * 1e-9:.4e} * 1e6",
            f"let idd_stop_ua = -q_stop / {(stopped[1] - stopped[0]) * 1e-9:.4e} * 1e6",
            f"meas tran q_seq_run integ i(Vseq) from={running[0]:.3f}n to={running[1]:.3f}n",
            f"meas tran q_seq_stop integ i(Vseq) from={stopped[0]:.3f}n to={stopped[1]:.3f}n",
            f"let seq_run_ua = q_seq_run / {(running[1] - running[0]) * 1e-9:.4e} * 1e6",
            f"let seq_stop_ua = q_seq_stop / {(stopped[1] - stopped[0]) * 1e-9:.4e} * 1e6",
            "let idd_ua = idd_run_ua", "let idd_seq_ua = seq_run_ua",
            "if idd_stop_ua gt idd_run_ua", "  let idd_ua = idd_stop_ua", "  let idd_seq_ua = seq_stop_ua", "end",
            "let nonzero_matches = 0"]
    for number, at in enumerate([running[0], running[1], stopped[0], stopped[1]]):
        for word in range(WORDS):
            out.append(f"meas tran p{number}w{word} find v(match{word}) at={at:.3f}n")
            out.append(f"let nonzero_matches = nonzero_matches + (p{number}w{word} gt vhalf)")
    out += ['echo "idd_run_ua = $&idd_run_ua"', 'echo "idd_stop_ua = $&idd_stop_ua"',
            'echo "seq_run_ua = $&seq_run_ua"', 'echo "seq_stop_ua = $&seq_stop_ua"',
            "* the whole macro and the sequencer's share of it, in the window with the higher current",
            "if forced_errors = 0", '  echo "idd_ua = $&idd_ua"', "end", 'echo "idd_seq_ua = $&idd_seq_ua"',
            'echo "nonzero_matches = $&nonzero_matches"', ".endc", ".end"]
    return out


def wake_bench():
    # reset leaves the macro powered down with its clock gated; vddp starts at 0 V
    program = Program(10.0, cells=True)
    program.idle(2, sleep=1)
    sleep_edge = len(program.cycles)
    program.wake()
    first_key = KEY_SET[3]
    first = program.search(*first_key)
    program.search(*KEY_SET[0])
    program.idle(1)
    sleep_fall = program.edge(sleep_edge) + program.hold + EDGE_NS / 2
    expected = hits(*first_key)
    sample = program.edge(first + 1) + program.period * 0.3

    out = header("Buscam wake-up: power-down release to the first correct search", program, forced=True)
    out += forced_start(WORD_SET) + [".ic v(xcore.vddp)=0", ""]
    out += control_start(program, extra_save="clk_pin sleep ready", forced=True) + forced_check(sleep_fall)
    out += ["let vddp_low = 2 * vhalf", f"meas tran vddp_low find v(xcore.vddp) at={sleep_fall:.3f}n",
            f"meas tran inrush min i(Vsupply) from={sleep_fall:.3f}n to={sleep_fall + 30:.3f}n",
            "let inrush_ma = -inrush * 1e3", "let wake_errors = 0",
            f"let tfall = {sleep_fall * 1e-9:.6e}", f"let tsample = {sample * 1e-9:.6e}",
            "* the outputs are right from the first time point after the last one at which any is wrong",
            "let window = (time gt tfall) * (time lt tsample)", "let last = tfall"]
    for word in range(WORDS):
        wrong = f"v(match{word}) lt vhalf" if expected[word] else f"v(match{word}) gt vhalf"
        out += [f"let wrong{word} = ({wrong}) * window",
                f"let late{word} = vecmax(time * wrong{word})",
                f"if late{word} gt last", f"  let last = late{word}", "end",
                f"meas tran at{word} find v(match{word}) at={sample:.3f}n"]
        if expected[word]:
            out.append(f"let wake_errors = wake_errors + (at{word} lt vhalf)")
        else:
            out.append(f"let wake_errors = wake_errors + (at{word} gt vhalf)")
    out += search_checks(program)
    out += [f"let wake_ns = (last - {sleep_fall * 1e-9:.6e}) * 1e9",
            "let vddp_low_mv = vddp_low * 1e3", 'echo "vddp_before_wake_mv = $&vddp_low_mv"',
            'echo "inrush_ma = $&inrush_ma"', 'echo "wake_errors = $&wake_errors"', 'echo "bit_errors = $&bit_errors"',
            f"if vddp_low_mv ge {WAKE_VDDP_MAX_MV}",
            f'  echo "wake: vddp at $&vddp_low_mv mV as sleep falls, not a wake from an empty rail"',
            "else", "  if wake_errors + forced_errors = 0", '    echo "wake_ns = $&wake_ns"', "  else",
            '    echo "wake: the first search after wake-up is wrong, or a forced cell did not hold"', "  end",
            "end",
            "* waveforms for the datasheet", "set wr_singlescale", "set wr_vecnames",
            "let vddp_rail = v(xcore.vddp)",
            f"wrdata wake.txt clk_pin sleep vddp_rail ready match{expected.index(1)} match{expected.index(0)}",
            ".endc", ".end"]
    return out


class CorePins:
    """The sequencer's outputs as bench sources into buscam_core, through 2 kOhm with 150 ps edges."""

    BRIDGE_NS = 0.15

    def __init__(self, period_ns):
        self.period = period_ns
        self.levels = {}

    def set(self, pin, at_ns, value):
        self.levels.setdefault(pin, [(0.0, 0)])
        self.levels[pin].append((at_ns, value))

    def bus(self, name, width, at_ns, value):
        for index in range(width):
            self.set(f"{name}{index}", at_ns, value >> index & 1)

    def evaluate(self, cycle, write=False):
        """eval (and wen for a write) high in the low half of the cycle."""
        start = cycle * self.period + self.period / 2
        end = (cycle + 1) * self.period
        pins = ["eval", "wen"] if write else ["eval"]
        for pin in pins:
            self.set(pin, start, 1)
            self.set(pin, end, 0)

    def sources(self, pins):
        out = ["* sequencer outputs as sources, 2 kOhm and 150 ps edges like its dac bridges"]
        for pin in pins:
            points = []
            level = 0
            for at, value in sorted(self.levels.get(pin, [(0.0, 0)])):
                if not points:
                    points.append((0.0, value))
                    level = value
                elif value != level:
                    points += [(at, level), (at + self.BRIDGE_NS, value)]
                    level = value
            text = " ".join(f"{t:.3f}n {{{'vdd' if v else '0'}}}" for t, v in points)
            out += wrap(f"V{pin} {pin}_src 0 pwl({text})")
            out.append(f"R{pin} {pin}_src {pin} 2k")
        return out


MISS_WORD = (0xA5C3, 0xFFFF)


# Loads of the seven words and four slices that a line bench leaves out, estimated from their gate
# areas (about 8.3 fF/um2 with overlap) and their wire at 0.2 fF/um, as in scripts/gen_tcam_word.py.
SEARCH_LINE_LOAD_FF = 15    # per line: 7 compare gates of 0.9 fF and 7 word segments of 1.2 fF
SLICE_PHASE_LOAD_FF = {"az": 0.86, "az_n": 0.86, "kick": 2.0, "pre_n": 6.57, "lat": 1.57, "lat_n": 1.57}
WL_DRIVER_LOAD_FF = 3.0     # wl_en, per word-line driver
SCHEMATIC_SLICES = 4        # words 4 to 7
PHASE_WIRE_FF = 20          # each phase line, as in scripts/gen_buscam_core.py
# A word's match line in the match state, 16 cells storing ones with their ML wire (plain-ngspice AC
# run of tcam_word at tt, 1.8 V): the load of the drawn block's slices that carry no word here.
WORD_ML_FF = 34
TESTED_SLICE = 1            # an inner slice of ml_slice4, with neighbours on both sides
LINE_DRIVEN = ["eval", "wen"] + [f"key_q{i}" for i in range(COLUMNS)] + [f"kcare_q{i}" for i in range(COLUMNS)]


def line_word(word):
    return "xword"


def drawn_slices():
    """The tested word's line on one slice of ml_slice4; the other three carry a word's ML load."""
    lines = [("ml", "match") if index == TESTED_SLICE else (f"ml{index}", f"match{index}") for index in range(4)]
    out = [f"* the drawn block, the tested word on slice {TESTED_SLICE}"]
    out += wrap("Xdrawn " + " ".join(ml for ml, _ in lines) + " az az_n kick pre_n lat lat_n awake "
                + " ".join(match for _, match in lines) + " vddp vdd 0 ml_slice4")
    for ml, match in lines:
        if ml != "ml":
            out.append(f"Cword_{ml} {ml} 0 {WORD_ML_FF}f")
        out.append(f"C{match} {match} 0 10f")
    return out


def line_header(title, pins, supply, data, care):
    """One word on a slice of the drawn block with the periphery that drives them, the other seven words as loads."""
    out = [f"* {title} (typed out by scripts/gen_macro_benches.py; edit the script, not this file)", ""]
    out += [".include $ROOT/spice/tcam_word.sp", ""]
    out += [".csparam vhalf={vdd/2}", ""]
    out += ["* supply through 1 Ohm"] + supply + ["Rsupply vdd_src vdd 1", ""]
    out += ["* header on and outputs released from the start"]
    for pin in ("wake1", "wake2", "awake"):
        out += [f"V{pin} {pin}_src 0 {{vdd}}", f"R{pin} {pin}_src {pin} 2k"]
    out += ["Vwl_req wl_req_src 0 0", "Rwl_req wl_req_src wl_req 2k", ""]
    out += pins.sources(LINE_DRIVEN) + [""]
    out += ["* periphery", "Xheader wake1 wake2 vdd vddp 0 header",
            "Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp 0 phase_gen"]
    out += [f"Xsl{c} key_q{c} kcare_q{c} sl_en sl{c} slb{c} vddp 0 sl_driver" for c in range(COLUMNS)]
    out += ["Xwl wl_req wl_en wl vdd 0 wl_driver", ""]
    out += ["* the tested word; its word line stays low, so its bitlines are tied to vddp"]
    pins_word = ["wl", "ml"] + [f"sl{c}" for c in range(COLUMNS)] + [f"slb{c}" for c in range(COLUMNS)]
    pins_word += ["vddp"] * (4 * COLUMNS) + ["vdd", "0"]
    out += wrap("Xword " + " ".join(pins_word) + " tcam_word")
    out += drawn_slices() + [""]
    out += ["* the other seven words on every search line"]
    for c in range(COLUMNS):
        out += [f"Cload_sl{c} sl{c} 0 {SEARCH_LINE_LOAD_FF}f", f"Cload_slb{c} slb{c} 0 {SEARCH_LINE_LOAD_FF}f"]
    out += ["* the four schematic slices and seven other word-line drivers, and the wire, on every phase line"]
    for line, load in SLICE_PHASE_LOAD_FF.items():
        out.append(f"Cload_{line} {line} 0 {SCHEMATIC_SLICES * load + PHASE_WIRE_FF:.1f}f")
    out.append(f"Cload_wl_en wl_en 0 {(WORDS - 1) * WL_DRIVER_LOAD_FF + PHASE_WIRE_FF:.1f}f")
    out += [f"Cw_sl_en sl_en 0 {PHASE_WIRE_FF}f", ""]
    out += contents(line_word, [(data, care)]) + [""]
    return out


def core_search(pins, cycle, key, kcare=MASK):
    """key_q changes at the cycle's rising edge, as eval falls, as the sequencer drives it."""
    at = cycle * pins.period
    pins.bus("key_q", COLUMNS, at, key)
    pins.bus("kcare_q", COLUMNS, at, kcare)
    pins.evaluate(cycle)


# eval from the clk pin as the flow's netlist drives it (build/flow/buscam_seq.v, sky130hd): clk_buf,
# the falling-edge flop eval_fall and the rising-edge flop eval_rise on the sequencer's clk pin with
# no clock buffer between, the xnor2_1 that gives eval_fall its next state, their xor2_2 and the
# buf_8 that drives the port. Wire capacitance of each net from the flow's SPEF, and pin capacitance
# at tt of the loads that the deck leaves out, as OpenSTA's report_net gives them.
EVAL_PATH_CELLS = [
    ("Xeval_fall", ["clk", "eval_next", "rst_n"], "eval_fall", "dfrtn_1"),
    ("Xeval_rise", ["clk", "eval_fall", "rst_n"], "eval_rise", "dfrtp_1"),
    ("Xeval_next", ["eval_rise", "go_n"], "eval_next", "xnor2_1"),
    ("Xeval_xor", ["eval_rise", "eval_fall"], "eval_xor", "xor2_2"),
    ("Xeval_buf", ["eval_xor"], "eval_port", "buf_8"),
]
EVAL_PATH_LOAD_FF = {
    "clk": 16.9 + 27.1,                   # wire, ten flops and two clock gates
    "eval_fall": 1.8,
    "eval_rise": 1.5,
    "eval_next": 1.1,
    "eval_xor": 3.7,
    "eval_port": 2.5,                     # wire to the sequencer's eval pin
}
# From the sequencer's pin to phase_gen: 280 um (two sides of its 140 um die, as in the SDC's load)
# at 0.2 fF/um, metal 2 at 0.125 Ohm/sq and 0.14 um, as a pi section
EVAL_ROUTE_UM = 280
EVAL_ROUTE_OHM = round(EVAL_ROUTE_UM * 0.125 / 0.14)
EVAL_ROUTE_FF = EVAL_ROUTE_UM * 0.2
RESET_UNTIL_NS = 3.0
# search_go's NOR (go_n) settles about 1 ns after the rising edge that registers the search
GO_SETTLE_NS = 1.0


def netlist_eval_path(module):
    """Cell types of the eval path in the flow's netlist, in the order of EVAL_PATH_CELLS."""
    drivers = {}
    for cell_type, name, pins, _ in module.instances:
        for pin in ("X", "Y", "Q"):
            if pins.get(pin):
                drivers[pins[pin][0]] = (cell_type.replace("sky130_fd_sc_hd__", ""), pins)

    def driver(net):
        if net not in drivers:
            raise ValueError(f"nothing in the netlist drives {net}")
        return drivers[net]

    buffer, buffer_pins = driver("eval")
    xor, xor_pins = driver(buffer_pins["A"][0])
    fall, fall_pins = driver("eval_fall")
    rise, rise_pins = driver("eval_rise")
    following, _ = driver(fall_pins["D"][0])
    if {xor_pins["A"][0], xor_pins["B"][0]} != {"eval_rise", "eval_fall"} or rise_pins["D"][0] != "eval_fall":
        raise ValueError("eval is not the xor of eval_rise and eval_fall behind one buffer")
    if rise_pins["CLK"][0] != fall_pins["CLK_N"][0]:
        raise ValueError("eval_rise and eval_fall are on different clock nets")
    # clock buffers between the clk pin and the two flops, from the pin on; more than four would be a
    # loop in the netlist rather than a tree
    clock, net = [], fall_pins["CLK_N"][0]
    while net != "clk":
        cell, pins = driver(net)
        if "A" not in pins or len(clock) == 4:
            raise ValueError(f"eval's flops are clocked from {net}, not through buffers from the clk pin")
        clock.insert(0, cell)
        net = pins["A"][0]
    return clock + [fall, rise, following, xor, buffer]


def check_eval_path(path):
    """The miss bench types the eval path in by hand; a flow run that picks other cells must stop here."""
    from gen_seq_cells import parse
    found = netlist_eval_path(parse(Path(path).read_text(errors="replace")))
    typed = [cell for *_, cell in EVAL_PATH_CELLS]
    if found != typed:
        raise ValueError(f"{path}: the eval path is {found}, the miss bench has {typed}; retype EVAL_PATH_CELLS")


def eval_path(period, search_cycles):
    """The clk pin through 50 Ohm with 200 ps edges, clk_buf, and the netlist's cells up to eval."""
    start = FIRST_EDGE_NS - EDGE_NS / 2
    high = period / 2 - EDGE_NS
    out = ["* eval from the clk pin through clk_buf and the flow's netlist cells",
           f"Vclk clk_src 0 pulse(0 {{vdd}} {start:.4f}n {EDGE_NS}n {EDGE_NS}n {high:.4f}n {period:.4f}n)",
           "Rclk clk_src clk_pin 50",
           f"Xclk_buf clk_pin 0 vdd {CLK_BUF_OUTPUT} vdd 0 clk_buf", *clk_route(),
           f"Vrst_n rst_n 0 pwl(0 0 {RESET_UNTIL_NS:.3f}n 0 {RESET_UNTIL_NS + EDGE_NS:.3f}n {{vdd}})"]
    points = [(0.0, 1)]
    for cycle in range(min(search_cycles), max(search_cycles) + 2):
        level = 0 if cycle in search_cycles else 1
        if level != points[-1][1]:
            at = cycle * period + GO_SETTLE_NS
            points += [(at, points[-1][1]), (at + CorePins.BRIDGE_NS, level)]
    text = " ".join(f"{t:.3f}n {{{'vdd' if v else '0'}}}" for t, v in points)
    out += wrap(f"Vgo_n go_n_src 0 pwl({text})") + ["Rgo_n go_n_src go_n 2k"]
    for name, inputs, output, cell in EVAL_PATH_CELLS:
        out.append(f"{name} {' '.join(inputs)} 0 0 vdd vdd {output} sky130_fd_sc_hd__{cell}")
    out += [f"Cw_{net} {net} 0 {load:g}f" for net, load in EVAL_PATH_LOAD_FF.items()]
    out += [f"Croute_eval_port eval_port 0 {EVAL_ROUTE_FF / 2:g}f",
            f"Rroute_eval eval_port eval {EVAL_ROUTE_OHM}",
            f"Croute_eval eval 0 {EVAL_ROUTE_FF / 2:g}f"]
    return out


def without_eval_source(lines):
    """The line header's eval source, left at 0 V since no cycle evaluates, gives way to the real path."""
    source = [line for line in lines if line.split()[:1] in (["Veval"], ["Reval"])]
    if source != ["Veval eval_src 0 pwl(0.000n {0})", "Reval eval_src eval 2k"]:
        raise ValueError(f"unexpected eval source in the line header: {source}")
    return [line for line in lines if line not in source]


def clk_pin_measures(windows):
    """Worst time from the clk pin's falling edge to eval at phase_gen and to the latched miss, and eval's slew at the pin."""
    out = ["let vlow = 0.4 * vhalf", "let vhigh = 1.6 * vhalf"]
    for name in ("clk_to_eval", "clk_to_miss", "eval_slew"):
        out.append(f"let {name} = 0")
    for number, fall in enumerate(windows):
        after = f"td={fall - 1.0:.3f}n"
        out += [f"meas tran eval{number} trig v(clk_pin) val=vhalf fall=1 {after} targ v(eval) val=vhalf rise=1 {after}",
                f"meas tran miss{number} trig v(clk_pin) val=vhalf fall=1 {after} targ v(match) val=vhalf fall=1 {after}",
                f"meas tran slew{number} trig v(eval_port) val=$&vlow rise=1 {after} targ v(eval_port) val=$&vhigh rise=1 {after}"]
        for name, value in (("clk_to_eval", f"eval{number} * 1e9"), ("clk_to_miss", f"miss{number} * 1e9"),
                            ("eval_slew", f"slew{number} * 1e12")):
            out += [f"if {value} gt {name}", f"  let {name} = {value}", "end"]
    out += ['echo "clk_to_eval_ns = $&clk_to_eval"', 'echo "clk_to_miss_ns = $&clk_to_miss"',
            'echo "eval_slew_ps = $&eval_slew"']
    return out


def miss_bench():
    period = 10.0
    pins = CorePins(period)
    data, care = MISS_WORD
    # a match, a miss at column 0, a match, every bit missing, two matches, a miss at column 15;
    # after each match the next key arrives as eval falls and the latched match must hold. Each
    # search toggles eval_fall, so the miss at column 0 (second search) takes the flop's falling
    # output and the miss at column 15 (seventh) its rising output.
    schedule = [(2, data), (3, data ^ 0x0001), (4, data), (5, data ^ MASK), (6, data), (7, data), (8, data ^ 0x8000)]
    for cycle, key in schedule:
        pins.bus("key_q", COLUMNS, cycle * period, key)
        pins.bus("kcare_q", COLUMNS, cycle * period, MASK)
    # read 4 ns after the rising edge: the latch has closed at ss and not yet opened at ff
    held = [(cycle + 1) * period + 4.0 for (cycle, key), (_, after) in zip(schedule, schedule[1:])
            if key == data and after != data]
    misses = [cycle * period + period / 2 for cycle, key in schedule if bin(key ^ data).count("1") == 1]
    stop = (schedule[-1][0] + 1) * period + 7.0
    supply = ["Vsupply vdd_src 0 {vdd}"]
    out = line_header("Buscam miss delay: single-bit miss at columns 0 and 15, eval from the clk pin", pins,
                      supply, data, care)
    out = without_eval_source(out)
    out += eval_path(period, [cycle for cycle, _ in schedule]) + [""]
    names = ["vdd", "eval", "match", "az", "kick", "pre_n", "sl_en", "lat"]
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "save " + " ".join(sorted(names + ["clk_pin", "eval_port"])) + " " + forced_save(line_word, [MISS_WORD]),
            f"tran 10p {stop:.1f}n 0 25p"]
    # the word's contents against their forced levels as the first search starts; without them the
    # waveforms that give the miss delay are not written, and the post script finds no miss.txt
    out += forced_check(schedule[0][0] * period, line_word, [MISS_WORD])
    out += ["if forced_errors = 0"]
    out += [f"let {name} = v({name})" for name in names]
    out += ["wrdata miss.txt " + " ".join(names), "let held_errors = 0"]
    for number, at in enumerate(held):
        out += [f"meas tran held{number} find v(match) at={at:.3f}n",
                f"let held_errors = held_errors + (held{number} lt vhalf)"]
    out += ['echo "held_errors = $&held_errors"']
    out += clk_pin_measures(misses)
    out += ["end", ".endc", ".end"]
    return out


# Step landings that follow a phase_gen edge, whose delay after the eval source's edge moves with
# the corner and the mismatch sample (AZ opens about 0.4 ns after eval rises at tt and 0.5 ns at
# ss). The deck finds them at the corner it runs: a warm-up search gives the delays at
# the nominal supply, and a short run of the first step up and down at each edge gives the delays
# on the moving supply (up to 34 ps earlier at ss), on which alterparam lands every such step.
STEP_EDGE_GUESS_NS = 0.45
STEP_EDGE_NS = 0.5
STEP_BEFORE_LATCH_NS = 0.7
STEP_WARMUP_CYCLE = 1
STEP_FIRST_CYCLE = 2
STEP_WINDOW_NS = 1.5


def step_bench():
    period = 10.0
    pins = CorePins(period)
    data, care = MISS_WORD
    rise, fall = period / 2, period
    # warm-up search whose edges place the measured landings
    core_search(pins, STEP_WARMUP_CYCLE, data)
    # each landing's start in ns after its cycle's start; the measured ones lead, so that the
    # short run that finds their edges ends soon
    landing = {
        "az_open_end": lambda way: f"{rise - STEP_EDGE_NS}+az_{way}_ns",
        "latch_close_end": lambda way: f"{fall - STEP_BEFORE_LATCH_NS - STEP_EDGE_NS}+latch_{way}_ns",
        "precharge": lambda way: "2.0",
        "az_open": lambda way: f"{rise}",
        "evaluate": lambda way: f"{rise + 1.5}",
    }
    measured = ["az_open_end", "latch_close_end"]
    order = [(phase, kind) for kind in ("match", "miss") for phase in measured]
    order += [(phase, kind) for phase in landing if phase not in measured for kind in ("match", "miss")]
    # for each landing and kind, a search whose supply steps up by astep, then one that steps back down
    cases = []
    cycle = STEP_FIRST_CYCLE
    for phase, kind in order:
        for direction in (1, -1):
            key = data if kind == "match" else data ^ 0x0001
            core_search(pins, cycle, key)
            way = "up" if direction > 0 else "down"
            cases.append((cycle, phase, direction, kind, f"{cycle * period:.1f}+{landing[phase](way)}"))
            cycle += 1
    stop = cycle * period + 4.0
    # the first step up and down at each measured landing, and where its edge is
    first = {(phase, direction): cycle_at for cycle_at, phase, direction, kind, _ in cases[:2 * len(measured)]}
    edge_at = {"az_open_end": lambda c: c * period + rise, "latch_close_end": lambda c: (c + 1) * period}
    line = {"az_open_end": ("az", "az"), "latch_close_end": ("lat", "latch")}
    short_stop = (max(first.values()) + 1) * period + STEP_WINDOW_NS

    points = [("0", 0)]
    level = 0
    for cycle_at, _, direction, _, at in cases:
        points += [(f"{{({at})*1e-9}}", level), (f"{{({at}+{STEP_EDGE_NS})*1e-9}}", level + direction)]
        level += direction
    supply_level = {0: "{vdd}", 1: "{vdd+astep}"}
    text = " ".join(f"{t} {supply_level[d]}" for t, d in points)
    edges = " ".join(f"{name}_{way}_ns={STEP_EDGE_GUESS_NS}" for name in ("az", "latch") for way in ("up", "down"))
    supply = [".param astep=0.1", f".param {edges}", "* supply steps of astep with 0.5 ns edges"]
    # the mismatch run outside CI sets steps_150mv=0 (--at) to leave the stretch searches out
    supply += [".param steps_150mv=1", ".csparam run_150mv={steps_150mv}"]
    supply += wrap(f"Vsupply vdd_src 0 pwl({text})")
    out = line_header("Buscam supply steps in precharge, around the AZ-open edge, in evaluate and before the latch closes",
                      pins, supply, data, care)

    def crossing(name, phase, cycle_at):
        node = line[phase][0]
        at = edge_at[phase](cycle_at)
        return (f"meas tran {name} when v({node})=vhalf fall=1 from={at:.1f}n to={at + STEP_WINDOW_NS:.1f}n",
                f"{at * 1e-9:.4e}")

    warm_rise = STEP_WARMUP_CYCLE * period + rise
    warm_fall = STEP_WARMUP_CYCLE * period + fall
    # vectors end with their plot, so the delays go on from run to run as variables
    out += [".control", "set num_threads=1",
            "save match lat az vdd ml xdrawn.x1.sense " + forced_save(line_word, [MISS_WORD]),
            "* edges of the warm-up search at the nominal supply",
            f"tran 20p {warm_fall + STEP_WINDOW_NS:.1f}n 0 50p",
            f"meas tran az_fall when v(az)=vhalf fall=1 from={warm_rise:.1f}n to={warm_rise + STEP_WINDOW_NS:.1f}n",
            f"meas tran lat_fall when v(lat)=vhalf fall=1 from={warm_fall:.1f}n to={warm_fall + STEP_WINDOW_NS:.1f}n",
            f"let az_open_ps = (az_fall - {warm_rise * 1e-9:.3e}) * 1e12",
            f"let latch_close_ps = (lat_fall - {warm_fall * 1e-9:.3e}) * 1e12",
            'echo "az_open_ps = $&az_open_ps"', 'echo "latch_close_ps = $&latch_close_ps"',
            "let az_ns = az_open_ps / 1000", "let latch_ns = latch_close_ps / 1000"]
    out += [f'set {name}_{way} = "$&{name}_ns"' for name in ("az", "latch") for way in ("up", "down")]
    alter = [f"alterparam {name}_{way}_ns=${name}_{way}" for name in ("az", "latch") for way in ("up", "down")]
    for run, (label, amplitude) in enumerate((("errors", 0.1), ("errors_150mv", 0.15))):
        if run:
            out.append("if run_150mv gt 0")
        out += [f"* the first step up and down at each measured landing, on the supply they move",
                f"alterparam astep={amplitude}"] + alter + ["reset", f"tran 20p {short_stop:.1f}n 0 50p"]
        for (phase, direction), cycle_at in first.items():
            node, name = line[phase]
            way = "up" if direction > 0 else "down"
            meas, at = crossing(f"s{run}{name}{way}", phase, cycle_at)
            out += [meas, f"let {name}_ns = (s{run}{name}{way} - {at}) * 1e9", f'set {name}_{way} = "$&{name}_ns"']
        out += alter + ["reset", f"tran 20p {stop:.1f}n 0 50p"]
        forced_label = "forced_errors" + label[len("errors"):]
        out += forced_check(STEP_FIRST_CYCLE * period, line_word, [MISS_WORD], forced_label)
        out += [f"let {label} = 0"]
        for number, (cycle_at, phase, direction, kind, _) in enumerate(cases):
            sample = (cycle_at + 1) * period + 3.0
            expected = 1 if kind == "match" else 0
            name = f"r{run}c{number}"
            out.append(f"meas tran {name} find v(match) at={sample:.3f}n")
            out.append(f"let got = {name} gt vhalf")
            out.append(f"let {label} = {label} + abs(got - {expected})")
            sign = "+" if direction > 0 else "-"
            text = f"step {sign}{amplitude * 1000:.0f} mV in {phase} on a {kind}: latched $&got"
            # where the step really ended against the edge it aims at, read in this run
            if phase in measured:
                way = "up" if direction > 0 else "down"
                meas, at = crossing(f"e{name}", phase, cycle_at)
                target = f"${line[phase][1]}_{way} * 1e-9"
                if phase == "az_open_end":
                    out += [meas, f"let lead{name} = (e{name} - {at} - {target}) * 1e12"]
                    text += f", ends $&lead{name} ps before AZ opens"
                else:
                    out += [meas, f"let lead{name} = (e{name} - {at} - {target} + {STEP_BEFORE_LATCH_NS * 1e-9:.1e}) * 1e12"]
                    text += f", ends $&lead{name} ps before the latch closes"
            out.append(f'echo "{text}"')
        out += [f"if {forced_label} = 0", f'  echo "{label} = ${"&"}{label}"', "end"]
        if not run:
            out += ["* waveforms for the datasheet", "set wr_singlescale", "set wr_vecnames",
                    "let sense = v(xdrawn.x1.sense)", "wrdata step_wave.txt vdd ml sense lat match"]
        if run:
            out.append("end")
    out += [".endc", ".end"]
    return out


def main(folder):
    folder = Path(folder)
    benches = {
        "search.sp": search_bench(10.0, "Buscam search: wake, 8 writes, 8 keys at 100 MHz"),
        "search150.sp": search_bench(20.0 / 3.0, "Buscam search: wake, 8 writes, 8 keys at 150 MHz"),
        "search_cells.sp": search_bench(10.0, "Buscam search on the sequencer's standard cells: wake, 8 writes, "
                                        f"8 keys at 100 MHz, inputs {CELLS_HOLD_NS} ns after the clk pin", cells=True),
        "energy.sp": energy_bench(),
        "sleep.sp": sleep_bench(),
        "wake.sp": wake_bench(),
        "miss.sp": miss_bench(),
        "step.sp": step_bench(),
    }
    for name, lines in benches.items():
        (folder / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--check-eval-path":
        try:
            check_eval_path(sys.argv[2])
        except (ValueError, KeyError, OSError) as error:
            sys.exit(f"miss bench: {error}")
    elif len(sys.argv) == 3 and sys.argv[1] == "--check-pin-loads":
        try:
            check_pin_loads(sys.argv[2])
        except (ValueError, OSError) as error:
            sys.exit(f"macro benches: {error}")
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "benches")
