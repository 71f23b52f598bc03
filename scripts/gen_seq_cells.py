#!/usr/bin/env python3
"""Types out buscam_seq_cells, the sequencer's gate-level netlist as a SPICE subcircuit of kit cells.

Usage: python3 scripts/gen_seq_cells.py build/flow/buscam_seq.v --spef 6_final.spef > build/flow/buscam_seq_cells.sp
The subcircuit keeps buscam_seq_cosim's port order. Each instance lists its pins in the order of
the kit cell's .subckt line in the kit's SPICE (sky130_fd_sc_hd.spice, and the sky130_ef_sc_hd
decap and fill cells beside it); VPWR and VPB go to vdd, VGND and VNB to vss.
The kit's cell subcircuits are not copied in: signoff supplies them from the kit's SPICE.
Each net of the netlist gets one capacitor to vss, the total that the flow's SPEF gives it on its
*D_NET line (wire to ground and coupling to other nets alike, no pin capacitance).

With --cards the netlist carries its own copy of every kit cell it uses, renamed cards__CELL, with
each 1.8 V FET on a model card of its size (scripts/fet_cards.py) and nothing else changed. A macro
bench then needs one model set for each device size instead of one for each of the sequencer's
transistors: the energy bench takes 2.8 GB instead of 5.5 GB.
"""

import argparse
import functools
import os
import re
import sys
from pathlib import Path

import fet_cards
from gen_seq_cosim import INPUTS, OUTPUTS
from spice_text import wrap

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = sorted((KIT / "spice").glob("*.spice"))
KIT_LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUBCIRCUIT = "buscam_seq_cells"
CARD_CELL = "cards__{}"
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "KAPWR": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-F_xXzZ?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[()\[\]{},;.:=\#])
""", re.X)


class NetlistError(Exception):
    pass


def kit_ports(paths=KIT_SPICE):
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    for path in paths:
        text = Path(path).read_text(errors="replace").replace("\n+", " ")
        for match in re.finditer(r"(?im)^\.subckt\s+(\S+)([^\n]*)", text):
            ports.setdefault(match[1], [word for word in match[2].split() if "=" not in word])
    if not ports:
        raise NetlistError(f"no .subckt lines in {', '.join(map(str, paths)) or 'the kit (no SPICE files)'}")
    return ports


def kit_cells(paths=KIT_SPICE):
    """Each kit cell's lines, from its .subckt line to its .ends."""
    cells = {}
    for path in paths:
        lines = Path(path).read_text(errors="replace").splitlines()
        start = None
        for number, line in enumerate(lines):
            if re.match(r"(?i)\.subckt\s", line):
                start = number
            elif re.match(r"(?i)\.ends\b", line) and start is not None:
                cells.setdefault(lines[start].split()[1], lines[start:number + 1])
                start = None
    return cells


def carded_cell(name, lines):
    """A kit cell renamed, its 1.8 V FETs on cards; returns the lines and the cards' sizes."""
    out, sizes = [], []
    for line in lines:
        words = line.split()
        if re.match(r"(?i)\.subckt\s", line):
            line = " ".join([words[0], CARD_CELL.format(name)] + words[2:])
        elif re.match(r"(?i)\.ends\b", line):
            line = f".ends {CARD_CELL.format(name)}"
        elif words and words[0][0] in "xX":
            device = next((word for word in words[1:] if word in fet_cards.DEVICES), None)
            if device:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"{name}: {words[0]} has no w or l")
                size = (device, fet_cards.spice_number(values["w"]), fet_cards.spice_number(values["l"]),
                        fet_cards.spice_number(values.get("nf", "1")))
                sizes.append(size)
                line = line.replace(f" {device} ", f" {fet_cards.card_name(*size)} ", 1)
        out.append(line)
    return out, sizes


def carded_cells(types, paths=KIT_SPICE):
    """Copies of the kit cells in types on cards, and the cards themselves."""
    bodies = kit_cells(paths)
    cells, sizes = [], []
    for cell_type in types:
        if cell_type not in bodies:
            raise NetlistError(f"{cell_type} has no .subckt in the kit's SPICE")
        lines, used = carded_cell(cell_type, bodies[cell_type])
        cells += lines + [""]
        sizes += used
    try:
        return fet_cards.cards(sizes) + cells
    except (fet_cards.CardError, ValueError) as error:
        raise NetlistError(str(error)) from error


# SPEF header keywords read past; *C_UNIT and *BUS_DELIMITER are checked
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"}
# A net's *CAP lines must add up to its total within the SPEF's printed digits
SPEF_SUM_TOLERANCE = 1e-4


def spef_number(text, number):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"SPEF line {number}: {text!r} is not a number") from None
    if value < 0:
        raise NetlistError(f"SPEF line {number}: negative capacitance {text}")
    return value


def spef_totals(path):
    """Each net's total capacitance in farads from its *D_NET line, by its name in the SPEF."""
    scale, names, totals = None, {}, {}
    section, net, summed = None, None, 0.0
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if key == "*D_NET":
            if net is not None:
                raise NetlistError(f"SPEF line {number}: *D_NET inside net {net}, whose *END is missing")
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: a *D_NET line needs a net and a total: {line.strip()!r}")
            if scale is None:
                raise NetlistError(f"SPEF line {number}: *D_NET before any *C_UNIT")
            net = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if net.startswith("*"):
                raise NetlistError(f"SPEF line {number}: {words[1]} is not in the *NAME_MAP")
            if net in totals:
                raise NetlistError(f"SPEF line {number}: net {net} has a second *D_NET")
            totals[net] = spef_number(words[2], number) * scale
            section, summed = "net", 0.0
        elif net is not None:
            if key == "*END":
                if abs(summed * scale - totals[net]) > SPEF_SUM_TOLERANCE * totals[net] + 1e-21:
                    raise NetlistError(f"SPEF line {number}: the *CAP lines of {net} add up to {summed:g}, "
                                       f"not its total {totals[net] / scale:g}")
                net = None
            elif key in ("*CONN", "*CAP", "*RES"):
                section = key
            elif section == "*CONN" and key in ("*P", "*I") and len(words) >= 3:
                pass
            elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
                summed += spef_number(words[-1], number)
            elif section == "*RES" and len(words) == 4 and words[0].isdigit():
                spef_number(words[-1], number)
            else:
                raise NetlistError(f"SPEF line {number}: cannot read {line.strip()!r} in net {net}")
        elif key == "*C_UNIT":
            if len(words) != 3 or words[2] != "PF":
                raise NetlistError(f"SPEF line {number}: capacitance unit {' '.join(words[1:])!r}, not PF")
            scale = spef_number(words[1], number) * 1e-12
        elif key == "*BUS_DELIMITER" and words[1:] not in (["[]"], ["[", "]"]):
            raise NetlistError(f"SPEF line {number}: bus delimiter {' '.join(words[1:])!r}, not []")
        elif key in SPEF_HEADER:
            section = None
        elif key in ("*NAME_MAP", "*PORTS"):
            section = key
        elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", key) and len(words) == 2:
            names[key] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            pass
        else:
            raise NetlistError(f"SPEF line {number}: cannot read {line.strip()!r}")
    if net is not None:
        raise NetlistError(f"SPEF: net {net} has no *END")
    if scale is None:
        raise NetlistError("SPEF: no *C_UNIT")
    if not totals:
        raise NetlistError("SPEF: no *D_NET")
    return totals


def spef_bit(name):
    """A SPEF net name as a netlist bit: key_q[3] is bit 3 of key_q, word_q\\[3\\] the escaped name word_q[3]."""
    match = re.fullmatch(r"((?:[^\\\[]|\\.)+)\[(\d+)\]", name)
    base, index = (match[1], int(match[2])) if match else (name, None)
    return re.sub(r"\\(.)", r"\1", base), index


@functools.lru_cache(maxsize=None)
def kit_outputs(cell_type, path=KIT_LIBERTY):
    """Output pins of one kit cell, from the Liberty file."""
    outputs, inside, pin = set(), False, None
    with open(path, errors="replace") as handle:
        for line in handle:
            found = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
            if found:
                if inside:
                    break
                inside = found[1] == cell_type
                continue
            if not inside:
                continue
            found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if found:
                pin = found[1]
            found = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
            if found and pin and found[1] in ("output", "inout"):
                outputs.add(pin)
    return outputs


def tokens(text):
    """Tokens with their line numbers, comments and attributes left out."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", lambda m: " " * len(m[0].replace("\n", "")) + "\n" * m[0].count("\n"),
                  text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    out, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[at:at + 20].split()[0]!r}")
        kind = match.lastgroup
        if kind == "space":
            line += match[0].count("\n")
        elif kind == "escaped":
            out.append(("name", match[0][1:], line))
        else:
            out.append((kind, re.sub(r"\s", "", match[0]), line))
        at = match.end()
    return out


def statements(items):
    """Token lists split at semicolons; module and endmodule stand alone."""
    out, current = [], []
    for item in items:
        if item[0] == "name" and item[1] == "endmodule" and not current:
            out.append([item])
        elif item[1] == ";" and item[0] == "mark":
            if not current:
                raise NetlistError(f"line {item[2]}: empty statement")
            out.append(current)
            current = []
        else:
            current.append(item)
    if current:
        raise NetlistError(f"line {current[0][2]}: statement without its ';'")
    return out


def constant_bits(text, line):
    """Bits of a sized constant, most significant first."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_xXzZ?]+)", text)
    width = int(match[1]) if match[1] else 32
    base, digits = match[2].lower(), match[3].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"line {line}: constant {text} has unknown or floating bits")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if value >> width:
        raise NetlistError(f"line {line}: constant {text} does not fit its width")
    return [("const", str(value >> bit & 1)) for bit in reversed(range(width))]


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports          # declared order of the header
        self.ranges = {}            # name: (msb, lsb)
        self.directions = {}
        self.instances = []         # (type, name, {pin: bit or None}, line)
        self.assigns = []           # (left bits, right bits, line)

    def bits(self, name, line):
        """Bits of a whole net or port, most significant first."""
        if name not in self.ranges:
            return [(name, None)]
        msb, lsb = self.ranges[name]
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


class Reader:
    def __init__(self, items):
        self.items, self.at = items, 0

    def line(self):
        return self.items[min(self.at, len(self.items) - 1)][2]

    def peek(self, text=None):
        if self.at >= len(self.items):
            return None
        item = self.items[self.at]
        return item if text is None or item[1] == text else None

    def take(self, kind=None, text=None):
        item = self.peek()
        if item is None or kind and item[0] != kind or text and item[1] != text:
            want = text or kind or "more"
            got = repr(item[1]) if item else "the end of the statement"
            raise NetlistError(f"line {self.line()}: expected {want}, found {got}")
        self.at += 1
        return item

    def done(self):
        if self.at < len(self.items):
            raise NetlistError(f"line {self.line()}: unexpected {self.items[self.at][1]!r}")


def expression(reader, module):
    """Bits of a net, bit or part select, constant or concatenation, most significant first."""
    item = reader.peek()
    if item is None:
        raise NetlistError(f"line {reader.line()}: expected a net")
    if item[0] == "constant":
        reader.take()
        return constant_bits(item[1], item[2])
    if item[0] == "number":
        raise NetlistError(f"line {item[2]}: unsized constant {item[1]}")
    if reader.peek("{"):
        reader.take()
        bits = expression(reader, module)
        while reader.peek(","):
            reader.take()
            bits += expression(reader, module)
        reader.take("mark", "}")
        return bits
    name = reader.take("name")[1]
    if not reader.peek("["):
        return module.bits(name, item[2])
    reader.take()
    high = int(reader.take("number")[1])
    low = high
    if reader.peek(":"):
        reader.take()
        low = int(reader.take("number")[1])
    reader.take("mark", "]")
    if name not in module.ranges:
        raise NetlistError(f"line {item[2]}: {name} is indexed but not declared as a bus")
    msb, lsb = module.ranges[name]
    if not all(min(msb, lsb) <= index <= max(msb, lsb) for index in (high, low)):
        raise NetlistError(f"line {item[2]}: {name}[{high}] is outside [{msb}:{lsb}]")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def bit_range(reader):
    if not reader.peek("["):
        return None
    reader.take()
    msb = int(reader.take("number")[1])
    reader.take("mark", ":")
    lsb = int(reader.take("number")[1])
    reader.take("mark", "]")
    return msb, lsb


def parse(text):
    """The one module of a flat gate-level netlist."""
    module = None
    for statement in statements(tokens(text)):
        reader = Reader(statement)
        first = statement[0]
        word = first[1] if first[0] == "name" else None
        if word == "module":
            if module is not None:
                raise NetlistError(f"line {first[2]}: a second module; the netlist must be flat")
            reader.take()
            name = reader.take("name")[1]
            ports = []
            if reader.peek("("):
                reader.take()
                while not reader.peek(")"):
                    ports.append(reader.take("name")[1])
                    if not reader.peek(")"):
                        reader.take("mark", ",")
                reader.take("mark", ")")
            reader.done()
            module = Module(name, ports)
        elif module is None:
            raise NetlistError(f"line {first[2]}: {first[1]!r} outside a module")
        elif word == "endmodule":
            reader.take()
            module.ended = True
        elif word in ("input", "output", "inout", "wire"):
            reader.take()
            span = bit_range(reader)
            while True:
                name = reader.take("name")[1]
                if span:
                    module.ranges[name] = span
                if word != "wire":
                    module.directions[name] = word
                if not reader.peek(","):
                    break
                reader.take()
            reader.done()
        elif word == "assign":
            reader.take()
            left = expression(reader, module)
            reader.take("mark", "=")
            right = expression(reader, module)
            reader.done()
            if any(kind == "const" for kind, _ in left):
                raise NetlistError(f"line {first[2]}: a constant on the left of assign")
            if len(right) < len(left) and all(kind == "const" for kind, _ in right):
                right = [("const", "0")] * (len(left) - len(right)) + right
            if len(left) != len(right):
                raise NetlistError(f"line {first[2]}: assign of {len(right)} bits to {len(left)}")
            module.assigns.append((left, right, first[2]))
        elif first[0] == "name":
            cell_type = reader.take("name")[1]
            if reader.peek("#"):
                raise NetlistError(f"line {first[2]}: parameters on a cell instance")
            name = reader.take("name")[1]
            reader.take("mark", "(")
            pins = {}
            while not reader.peek(")"):
                reader.take("mark", ".")
                pin = reader.take("name")[1]
                reader.take("mark", "(")
                bits = None
                if not reader.peek(")"):
                    bits = expression(reader, module)
                    if len(bits) != 1:
                        raise NetlistError(f"line {reader.line()}: {name}.{pin} takes {len(bits)} bits, not one")
                    bits = bits[0]
                reader.take("mark", ")")
                if pin in pins:
                    raise NetlistError(f"line {reader.line()}: {name}.{pin} connected twice")
                pins[pin] = bits
                if not reader.peek(")"):
                    reader.take("mark", ",")
            reader.take("mark", ")")
            reader.done()
            module.instances.append((cell_type, name, pins, first[2]))
        else:
            raise NetlistError(f"line {first[2]}: cannot read a statement starting with {first[1]!r}")
    if module is None:
        raise NetlistError("no module in the netlist")
    if not getattr(module, "ended", False):
        raise NetlistError(f"module {module.name} has no endmodule")
    return module


def port_name(module, bit):
    """A port bit's name in the subcircuit: key_q[3] is key_q3."""
    name, index = bit
    return name if index is None else f"{name}{index}"


def convert(module, ports, kit, outputs_of=kit_outputs, cell_name=str, wires=None):
    """Lines of the subcircuit; ports is the subcircuit's port order less vdd and vss.

    wires, each SPEF net's total capacitance by its name, gives every net one capacitor to vss.
    """
    port_bits = {}
    for name in module.ports:
        if name not in module.directions:
            raise NetlistError(f"port {name} of {module.name} has no direction")
        for bit in module.bits(name, 0):
            port_bits[bit] = port_name(module, bit)

    # nets joined by assigns; each group is named after its constant, else its first port
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right, _ in module.assigns:
        for one, other in zip(left, right):
            parent[find(one)] = find(other)
    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)
    order = {name: index for index, name in enumerate(ports)}
    names, links, used = {}, [], {name.lower() for name in ports} | {"vdd", "vss"}

    def local(bit):
        name, index = bit
        text = re.sub(r"\W", "_", name if index is None else f"{name}_{index}").strip("_") or "net"
        text = "n_" + text
        while text.lower() in used:
            text += "_"
        used.add(text.lower())
        return text

    for members in groups.values():
        constants = sorted({CONSTANT[value] for kind, value in members if kind == "const"})
        if len(constants) > 1:
            raise NetlistError("an assign ties vdd to vss")
        joined = sorted((port_bits[bit] for bit in members if bit in port_bits), key=order.get)
        head = constants[0] if constants else joined[0] if joined else local(members[0])
        for bit in members:
            names[bit] = port_bits.get(bit, head)
        # a port that shares its net with another port or a rail, through a 0 V source
        for port in joined:
            if port != head:
                links.append((port, head))

    def net(bit):
        if bit[0] == "const":
            return CONSTANT[bit[1]]
        if bit not in names:
            names[bit] = port_bits.get(bit) or local(bit)
        return names[bit]

    out, touched = [], set()
    for cell_type, name, pins, line in module.instances:
        if cell_type not in kit:
            raise NetlistError(f"line {line}: {cell_type} is not a cell of the kit")
        order_of_pins = kit[cell_type]
        if unknown := sorted(set(pins) - set(order_of_pins)):
            raise NetlistError(f"line {line}: {cell_type} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in order_of_pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin) is not None:
                nodes.append(net(pins[pin]))
                touched.add(nodes[-1])
            elif pin in outputs_of(cell_type):
                nodes.append(local((f"{name}_{pin}_open", None)))
            else:
                raise NetlistError(f"line {line}: input {pin} of {name} ({cell_type}) is unconnected")
        label = "X" + re.sub(r"\W", "_", name).strip("_")
        while label.lower() in used:
            label += "_"
        used.add(label.lower())
        out += wrap(f"{label} {' '.join(nodes)} {cell_name(cell_type)}")
    for port, head in links:
        touched.update((port, head))
    if sorted(port_bits.values()) != sorted(ports):
        missing = sorted(set(ports) - set(port_bits.values()))
        extra = sorted(set(port_bits.values()) - set(ports))
        raise NetlistError(f"module {module.name} ports differ from the subcircuit's: missing {missing}, extra {extra}")
    if unconnected := [port for port in ports if port not in touched]:
        raise NetlistError(f"port {', '.join(unconnected)} connected to nothing")
    for number, (port, head) in enumerate(links):
        out.append(f"Vassign{number} {port} {head} 0")
    if wires is not None:
        out += wire_capacitors(module, wires, names, port_bits, touched)
    return out


def wire_capacitors(module, wires, names, port_bits, touched):
    """One capacitor to vss a net, its SPEF total; nets joined by an assign share one."""
    loads = {}
    for name, farads in wires.items():
        bit = spef_bit(name)
        node = port_bits.get(bit) or names.get(bit)
        if node is None:
            raise NetlistError(f"SPEF net {name} is not a net of module {module.name}")
        loads[node] = loads.get(node, 0.0) + farads
    nets = {node for node in touched if node not in ("vdd", "vss")}
    if missing := sorted(nets - set(loads)):
        raise NetlistError(f"no *D_NET in the SPEF for {len(missing)} nets of {module.name}: "
                           f"{', '.join(missing[:5])}")
    return [f"Cw_{node} {node} vss {farads * 1e15:.6g}f" for node, farads in loads.items()
            if node not in ("vdd", "vss")]


def text_for(path, ports=INPUTS + OUTPUTS, subcircuit=SUBCIRCUIT, kit_spice=KIT_SPICE, outputs_of=kit_outputs,
             cards=False, spef=None):
    source = Path(path).read_text(errors="replace")
    module = parse(source)
    kit = kit_ports(kit_spice)
    wires = spef_totals(spef) if spef is not None else None
    body = convert(module, ports, kit, outputs_of, CARD_CELL.format if cards else str, wires)
    made = re.search(r"/\*\s*(Generated by [^*]*?)\s*\*/", source)
    types = sorted({cell_type for cell_type, *_ in module.instances})
    out = [f"* {subcircuit}: module {module.name} of {path} on the kit's standard cells",
           f"* (typed out by scripts/gen_seq_cells.py; edit the script or remake {path}, not this file)"]
    if made:
        out.append(f"* {path}: {made[1].strip()}")
    out += [f"* {len(module.instances)} instances of {len(types)} kit cells; pin order from the kit's SPICE in "
            f"{Path(kit_spice[0]).parent}",
            ]
    if wires is not None:
        out.append(f"* wire: {len(wires)} nets of {spef}, {sum(wires.values()) * 1e12:.4f} pF in all, each net's "
                   f"total to vss")
    if cards:
        out += ["* The kit's cells are copied here as cards__CELL, every 1.8 V FET on a model card of its size",
                "* (scripts/fet_cards.py), for runs without mismatch samples.", ""]
        out += carded_cells(types, kit_spice)
    else:
        out += ["* The kit's cell subcircuits are not copied here: signoff supplies them from the kit's SPICE.", ""]
    out += wrap(f".subckt {subcircuit} " + " ".join(list(ports) + ["vdd", "vss"]))
    out += body + [f".ends {subcircuit}"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--spef", required=True, help="the flow's SPEF, whose net totals load the netlist")
    parser.add_argument("--kit-spice", nargs="+", default=KIT_SPICE)
    parser.add_argument("--cards", action="store_true", help="copy the kit's cells in, each FET on a model card")
    args = parser.parse_args()
    try:
        sys.stdout.write(text_for(args.netlist, kit_spice=args.kit_spice, cards=args.cards, spef=args.spef))
    except (NetlistError, OSError) as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
