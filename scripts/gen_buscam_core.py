#!/usr/bin/env python3
"""Types out spice/buscam_core.sp, the analog macro: 8 words of 16 cells with their drivers and slices.

Usage: python3 scripts/gen_buscam_core.py > spice/buscam_core.sp
"""

from spice_text import wrap

WORDS = 8
COLUMNS = 16
DRAWN = 4  # words on ml_slice4

# Phase-line wire: about 100 um each across the slices or drivers, at 0.2 fF/um
# (metal1/metal2 at minimum pitch, extract section of the sky130A Magic technology file).
PHASE_WIRE_FF = 20.0
PHASE_LINES = ["az", "az_n", "kick", "pre_n", "lat", "lat_n", "sl_en", "wl_en"]


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def ports():
    return (["clk_in", "sleep", "run", "clk", "eval", "wen"]
            + bus("key_q", COLUMNS) + bus("kcare_q", COLUMNS) + bus("data_q", COLUMNS) + bus("care_q", COLUMNS)
            + bus("wl_req", WORDS) + ["wake1", "wake2", "awake"] + bus("match", WORDS) + ["vdd", "vss"])


def column_nets(column):
    return {kind: f"{kind}_{column}" for kind in ("sl", "slb", "bl0", "bl0b", "bl1", "bl1b")}



def lines():
    out = ["* Buscam analog macro, typed out by scripts/gen_buscam_core.py; edit the script, not this file", ""]
    out += wrap(".subckt buscam_core " + " ".join(ports()))
    out.append("")

    out.append("* clock and power")
    out.append("Xclk clk_in sleep run clk vdd vss clk_buf")
    out.append("Xheader wake1 wake2 vdd vddp vss header")
    out.append("Xphase eval wen az az_n kick pre_n sl_en lat lat_n wl_en vddp vss phase_gen")
    out.append("")

    out.append("* column drivers")
    for column in range(COLUMNS):
        nets = column_nets(column)
        out.append(f"Xsl{column} key_q{column} kcare_q{column} sl_en {nets['sl']} {nets['slb']} vddp vss sl_driver")
    for column in range(COLUMNS):
        nets = column_nets(column)
        out.append(f"Xwr{column} data_q{column} care_q{column} {nets['bl0']} {nets['bl0b']} {nets['bl1']} {nets['bl1b']}"
                   " vddp vss wr_driver")
    out.append("")

    out.append("* words")
    for word in range(WORDS):
        out.append(f"Xwl{word} wl_req{word} wl_en wl{word} vdd vss wl_driver")
    for word in range(WORDS):
        columns = [column_nets(column) for column in range(COLUMNS)]
        pins = [f"wl{word}", f"ml{word}"]
        for kind in ("sl", "slb", "bl0", "bl0b", "bl1", "bl1b"):
            pins += [nets[kind] for nets in columns]
        out += wrap(f"Xword{word} " + " ".join(pins) + " vdd vss tcam_word")
    out.append("")

    out.append("* match-line slices: words 0 to 3 on the drawn block, the rest on the schematic slice")
    lines = " ".join(f"ml{word}" for word in range(DRAWN))
    outputs = " ".join(f"match{word}" for word in range(DRAWN))
    out.append(f"Xdrawn {lines} az az_n kick pre_n lat lat_n awake {outputs} vddp vdd vss ml_slice4")
    for word in range(DRAWN, WORDS):
        out.append(f"Xslice{word} ml{word} az az_n kick pre_n lat lat_n awake match{word} vddp vdd vss ml_slice")
    out.append("")

    out.append("* phase-line wire loads")
    for line in PHASE_LINES:
        out.append(f"Cw_{line} {line} vss {PHASE_WIRE_FF:g}f")
    out.append("")
    out.append(".ends buscam_core")
    return out


if __name__ == "__main__":
    print("\n".join(lines()))
