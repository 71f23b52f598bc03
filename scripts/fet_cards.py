#!/usr/bin/env python3
"""Model cards for the kit's continuous 1.8 V FETs, one family of bins for each device size.

The kit writes each FET as a subcircuit whose binned models read the source and drain sheet
resistance from the instance's nf and w (rsh = {swx_nrds}), so ngspice builds a whole model set for
every transistor: about 0.6 MB and a model setup each. A card here is the kit's subcircuit with the
one bin that its size takes moved to the top level and rsh worked out, so every device of that size
shares one model. The bin is chosen here, lmin <= l < lmax as the kit's own devices take it: a
shared family of bins would put l = 0.18 into the bin below, where the bins disagree once the
corner moves lint. Everything else is the kit's text as it stands: the corner's parameters stay
symbolic (signoff's header defines them), and the instance parameters, delvto with its mismatch
term included, are still evaluated per instance.

Usage: python3 scripts/fet_cards.py DEVICE:W:L[:NF] ... > cards.spice
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_FETS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.tech/combined/continuous/models_fet.spice")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
SIZE_PARAMETER = "swx_nrds"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CardError(Exception):
    pass


@dataclass
class Fet:
    name: str
    head: list      # .subckt line, parameters and the device line, as the kit has them
    model: str      # the kit's model family inside the subcircuit
    bins: list      # each bin's lines, from its .model line on
    locals: dict    # subcircuit parameters and their default expressions


def spice_number(text):
    """A SPICE number with its scale suffix (650000u is 0.65)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not found:
        raise CardError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def logical_lines(lines):
    """Continuation lines joined to the line they continue, as (first line, all lines)."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def subckt_parameters(head):
    """Default expressions of the subcircuit's .param section."""
    text = " ".join(" ".join(re.sub(r"^\+", " ", line) for line in group) for group in logical_lines(head)
                    if group[0].lower().startswith(".param"))
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text[len(".param"):]))


def read_fets(path=KIT_FETS, names=DEVICES):
    """The named FET subcircuits of the kit's continuous models."""
    lines = Path(path).read_text(errors="replace").splitlines()
    fets = {}
    index = 0
    while index < len(lines):
        found = re.match(r"\.subckt\s+(\S+)", lines[index], re.I)
        if not found or found[1] not in names:
            index += 1
            continue
        end = next((stop for stop in range(index, len(lines)) if re.match(r"\.ends\b", lines[stop], re.I)), None)
        if end is None:
            raise CardError(f"{path}: {found[1]} has no .ends")
        body = lines[index:end]
        starts = [number for number, line in enumerate(body) if re.match(r"\.model\s", line, re.I)]
        if not starts:
            raise CardError(f"{path}: {found[1]} holds no .model")
        head = [line for line in body[:starts[0]] if line.strip() and not line.startswith("*")]
        bins = [body[start:stop] for start, stop in zip(starts, starts[1:] + [len(body)])]
        families = {re.match(r"\.model\s+(\S+)\.\d+\s", bin_[0] + " ", re.I)[1] for bin_ in bins}
        if len(families) != 1:
            raise CardError(f"{path}: {found[1]} holds more than one model family: {sorted(families)}")
        fets[found[1]] = Fet(found[1], head, families.pop(), bins, subckt_parameters(head))
        index = end + 1
    missing = [name for name in names if name not in fets]
    if missing:
        raise CardError(f"{path}: no subcircuit {', '.join(missing)}")
    return fets


def evaluate(expression, values):
    """A kit parameter's arithmetic, with the instance's numbers put in."""
    text = expression.strip().strip("{}")
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", repr(float(value)), text)
    if re.search(r"[A-Za-df-z_]", re.sub(r"\d[eE][-+]?\d", "", text)):
        raise CardError(f"cannot evaluate {expression!r} with {values}")
    return eval(text, {"__builtins__": {}}, {})  # digits, operators and parentheses only


def bin_range(lines):
    """(lmin, lmax, wmin, wmax) of one bin, in metres."""
    text = " ".join(line.lstrip("+") for line in lines)
    values = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{key}\s*=\s*(\S+)", text, re.I)
        if not found:
            raise CardError(f"a bin has no {key}: {lines[0]}")
        values[key] = spice_number(found[1])
    return values["lmin"], values["lmax"], values["wmin"], values["wmax"]


def inside(value, low, high):
    """low <= value < high, with the instance's micron figure taken exactly at a bin's edge."""
    margin = 1e-9 * high
    return low - margin <= value < high - margin


def select_bin(fet, width, length, fingers=1):
    """The bin that the kit's device takes at this size: w per finger, l, both in microns."""
    width_m, length_m = width / fingers * 1e-6, length * 1e-6
    found = [lines for lines in fet.bins
             if inside(length_m, *bin_range(lines)[:2]) and inside(width_m, *bin_range(lines)[2:])]
    if len(found) != 1:
        raise CardError(f"{fet.name} at w = {width:g}, l = {length:g}, nf = {fingers:g} falls in {len(found)} bins")
    return found[0]


def card_name(device, width, length, fingers=1):
    """Card for one device size, for example card_nfet_01v8_w0p65_l0p15_nf1."""
    short = device.replace("sky130_fd_pr__", "")
    return f"card_{short}_w{width:g}_l{length:g}_nf{fingers:g}".replace(".", "p").replace("-", "m")


def card(fet, width, length, fingers=1):
    """The card's lines: the kit's subcircuit around a top-level copy of the bin it takes."""
    name = card_name(fet.name, width, length, fingers)
    if SIZE_PARAMETER not in fet.locals:
        raise CardError(f"{fet.name} has no {SIZE_PARAMETER} parameter")
    resistance = evaluate(fet.locals[SIZE_PARAMETER], {"nf": fingers, "w": width})
    out = [f"* {name}: {fet.name} at w = {width:g}, l = {length:g}, nf = {fingers:g}, rsh = {resistance:.10g}"]
    for line in fet.head:
        if re.match(r"\.subckt\s", line, re.I):
            line = re.sub(rf"^(\.subckt\s+){re.escape(fet.name)}\b", rf"\g<1>{name}", line, flags=re.I)
        line = re.sub(rf"(\s){re.escape(fet.model)}(\s)", rf"\g<1>{name}\g<2>", line)
        out.append(line)
    out.append(f".ends {name}")
    # one bin, so no binning: ngspice takes this card whatever the rounding of l and w
    text = "\n".join(select_bin(fet, width, length, fingers))
    text = re.sub(rf"^(\.model\s+){re.escape(fet.model)}\.\d+", rf"\g<1>{name}", text, flags=re.I)
    text = text.replace("{" + SIZE_PARAMETER + "}", f"{resistance:.10g}")
    local = set(fet.locals) | {"l", "w", "nf", "mult"}
    for expression in re.findall(r"\{([^}]*)\}", text):
        used = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"\d[eE][-+]?\d+", "", expression)))
        if used & local:
            raise CardError(f"{fet.name}: a bin still reads the instance's {sorted(used & local)}")
    out.append(text)
    return out


def cards(sizes, fets=None):
    """Cards for (device, width, length, fingers) sizes, each once."""
    fets = fets or read_fets(names=sorted({device for device, *_ in sizes}))
    unique = {card_name(*size): size for size in sizes}
    out = []
    for name in sorted(unique):
        device, width, length, fingers = unique[name]
        out += card(fets[device], width, length, fingers) + [""]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sizes", nargs="+", metavar="DEVICE:W:L[:NF]")
    parser.add_argument("--kit", default=KIT_FETS)
    args = parser.parse_args(argv)
    try:
        sizes = []
        for item in args.sizes:
            device, width, length, *fingers = item.split(":")
            sizes.append((device, spice_number(width), spice_number(length),
                          spice_number(fingers[0]) if fingers else 1.0))
        fets = read_fets(args.kit, names=sorted({device for device, *_ in sizes}))
        sys.stdout.write("\n".join(cards(sizes, fets)) + "\n")
    except (CardError, OSError, ValueError, SyntaxError) as error:
        print(f"fet cards: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
