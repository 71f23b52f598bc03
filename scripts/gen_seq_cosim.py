#!/usr/bin/env python3
"""Types out spice/buscam_seq_cosim.sp, the sequencer under Icarus by d_cosim with its bridges.

Usage: python3 scripts/gen_seq_cosim.py > spice/buscam_seq_cosim.sp
Each pin has a bridge of its own and the digital nodes have short names, so that no instance
line grows long: a single 79-port dac_bridge and 72-port adc_bridge, with the pin names in full,
crashed ngspice in some runs with a node name written over a pointer.
"""

from spice_text import wrap

COLUMNS = 16
WORDS = 8


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


# pin order of the subcircuit, inputs first; the d_cosim vectors follow rtl/buscam_seq_cosim.sv
INPUTS = (["clk", "rst_n", "sleep", "op0", "op1"] + bus("addr", 3) + bus("data", COLUMNS) + bus("care", COLUMNS)
          + bus("key", COLUMNS) + bus("kcare", COLUMNS))
OUTPUTS = (["eval", "wen"] + bus("key_q", COLUMNS) + bus("kcare_q", COLUMNS) + bus("data_q", COLUMNS)
           + bus("care_q", COLUMNS) + bus("wl_req", WORDS) + ["wake1", "wake2", "awake", "ready", "run"])



def lines():
    out = ["* buscam_seq under Icarus by d_cosim, with bridges to its analog pins",
           "* (typed out by scripts/gen_seq_cosim.py; edit the script, not this file)", ""]
    out += wrap(".subckt buscam_seq_cosim " + " ".join(INPUTS + OUTPUTS + ["vdd", "vss"]))
    out += ["",
            "* input threshold at vdd/2",
            ".param threshold={vdd/2}",
            ".model seq_in adc_bridge in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p",
            "",
            "* output levels follow vdd, for a stand-in standard-cell driver",
            ".model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p",
            "",
            "* Icarus image of rtl/buscam_seq_cosim.sv, built by make",
            '.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/buscam_seq_cosim.vvp"]',
            "", "* inputs to digital, against vss"]
    out += [f"ain_{pin} [%vd({pin} vss)] [i{index}] seq_in" for index, pin in enumerate(INPUTS)]
    out += ["", "* sequencer"]
    out += wrap("aseq [" + " ".join(f"i{index}" for index in range(len(INPUTS))) + "] ["
                + " ".join(f"o{index}" for index in range(len(OUTPUTS))) + "] seq_logic")
    out += ["", "* outputs to analog, against vss, each through 2 kOhm"]
    for index, pin in enumerate(OUTPUTS):
        out += [f"aout_{pin} [o{index}] [%vd(a_{pin} vss)] seq_out", f"rout_{pin} a_{pin} {pin} 2k"]
    out += ["", ".ends buscam_seq_cosim"]
    return out


if __name__ == "__main__":
    print("\n".join(lines()))
