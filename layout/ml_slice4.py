# Drawn core of ml_slice4: four match-line slices stacked at the word-row pitch of 6 um,
# all in one orientation, ML entering on the left and match leaving on the right.
#
# Layers: li for device wiring, metal 1 across a slice, metal 2 along the column (phase
# lines and rails), metal 3 a vss plane over the devices, metal 4 the MIM bottom plates and
# metal 5 the top plates on the sense input.
# The MIM array of a slice (dummy, 3 Cc, Ck, 4 Cc, dummy) is cap_mim_m3_2 over the vss plane,
# so no capm edge crosses a device layer (capm.10), and the plane keeps the devices off the
# plates. Every unit, dummies too, has its own metal-4 plate, 1.2 um from the next (cap2m.2b).
# The ML plates drop through holes in the plane and metal-2 pads to an ML bus in metal 1,
# since metal 2 carries the column lines.
import math
import sys
import klayout.db as db

PITCH = 6.0  # word-row pitch
WIDTH = 28.8  # slice length, set by the MIM row
SLICES = 4

layout = db.Layout()
layout.dbu = 0.001
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm2": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

top = layout.create_cell("ml_slice4")
cell = layout.create_cell("ml_slice")


def box(name, x0, y0, x1, y1, target=None):
    (target or cell).shapes(layer[name]).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# rows of a slice, local y
TAP_BOTTOM = (0.15, 0.60)      # p tap and vss rail
N_TOP = 1.72                   # nfet diffusion grows down from here
P_BOTTOM = 3.02                # pfet diffusion grows up from here
LANE_LOW = 2.11                # nfet gate pads, li and metal-1 lane
LANE_HIGH = 2.66               # pfet gate pads, li and metal-1 lane
NWELL_BOTTOM = 2.75
TAP_TOP = (5.28, 5.73)         # n tap and vddp or vdd rail
ML_BUS = (0.74, 1.04)          # metal-1 ML bus and plate pads
PLATE_LANE = 1.35              # plate driver output to Ck

# contact regions: 0.18 um from licon to gate keeps a strap 0.17 um from a gate pad's li
EDGE = 0.06 + 0.17 + 0.18
INNER = 0.18 + 0.17 + 0.18


# a contact column: licons on the diffusion, li over them
def contacts(x, y0, y1):
    count = max(1, int((y1 - y0 + 0.17 + 1e-6) / 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    # down to the 5 nm grid, which a centred column on a 1.125 um diffusion misses
    start = math.floor(((y0 + y1) / 2 - span / 2) / 0.005 + 1e-6) * 0.005
    for i in range(count):
        box("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    return start - 0.08, start + span + 0.08


def gate_pad(x, y, length):
    half = max(length, 0.27) / 2
    box("poly", x - half, y - 0.165, x + half, y + 0.165)
    square("licon", x, y, 0.17)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def top_pad(x, y, length):
    gate_pad(x, y, length)
    square("npc", x, y, 0.37)


def mcon(x, y):
    square("mcon", x, y, 0.17)
    box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via1(x, y):
    square("via1", x, y, 0.15)
    box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square("via2", x, y, 0.2)
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(x, y):
    square("via3", x, y, 0.2)
    box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via4(x, y):
    square("via4", x, y, 0.8)
    box("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)


class Chain:
    """One diffusion strip: contact columns and gates from left to right."""

    def __init__(self, kind, x0, items):
        self.kind = kind
        self.x = {}
        self.span = {}
        self.length = {}
        x = x0
        widths = [item[2] for item in items if item[0] == "g"]
        gate = 0
        for index, item in enumerate(items):
            if item[0] == "c":
                edge = index in (0, len(items) - 1)
                length = item[2] if len(item) > 2 else (EDGE if edge else INNER)
                left = widths[gate - 1] if gate > 0 else widths[gate]
                right = widths[gate] if gate < len(widths) else widths[gate - 1]
                middle = x + length / 2
                self.diff(x, middle, left)
                self.diff(middle, x + length, right)
                if index == 0:
                    centre = x + 0.06 + 0.085
                elif index == len(items) - 1:
                    centre = x + length - 0.06 - 0.085
                else:
                    centre = middle
                y0, y1 = self.rows(min(left, right))
                self.span[item[1]] = contacts(centre, y0 + 0.04, y1 - 0.04)
                self.x[item[1]] = centre
                x += length
            elif item[0] == "s":
                self.diff(x, x + item[1], widths[gate - 1])
                x += item[1]
            else:
                _, name, width, length = item[:4]
                self.diff(x, x + length, width)
                self.x[name] = x + length / 2
                self.span[name] = self.rows(width)
                self.length[name] = length
                gate += 1
                x += length
        self.x1 = x

    def rows(self, width):
        if self.kind == "n":
            return N_TOP - width, N_TOP
        return P_BOTTOM, P_BOTTOM + width

    def diff(self, x0, x1, width):
        y0, y1 = self.rows(width)
        box("diff", x0, y0, x1, y1)

    # gate poly from the far end cap to a pad (or to the other row's far end cap)
    def gate(self, name, pad, other=None, other_name=None):
        x = self.x[name]
        length = self.length[name]
        y0, y1 = self.span[name]
        low, high = y0 - 0.13, y1 + 0.13
        if other is not None:
            o0, o1 = other.span[other_name]
            low, high = min(low, o0 - 0.13), max(high, o1 + 0.13)
        if pad == "low":
            low, high = min(low, LANE_LOW), max(high, LANE_LOW)
            gate_pad(x, LANE_LOW, length)
        elif pad == "high":
            low, high = min(low, LANE_HIGH), max(high, LANE_HIGH)
            gate_pad(x, LANE_HIGH, length)
        elif pad == "top":
            y = above(self.span[name])
            top_pad(x, y, length)
            high = y
        box("poly", x - length / 2, low, x + length / 2, high)
        return x

    # li over a contact column, stretched to y
    def strap(self, name, *ys):
        y0, y1 = self.span[name]
        x = self.x[name]
        box("li", x - 0.085, min((y0,) + ys), x + 0.085, max((y1,) + ys))
        return x


# a pad over a pfet: licon 0.25 um from the diffusion (licon.9 with psdm.5a)
def above(span):
    return span[1] + 0.25 + 0.085


def power(chain, name):
    # vss straps down to the tap rail, vddp or vdd straps up to theirs
    if chain.kind == "n":
        chain.strap(name, TAP_BOTTOM[0] + 0.06)
    else:
        chain.strap(name, TAP_TOP[1] - 0.06)


def li_lane(y, x0, x1):
    box("li", x0 - 0.085, y - 0.165, x1 + 0.085, y + 0.165)


def m1_lane(y, x0, x1):
    box("met1", x0 - 0.16, y - 0.145, x1 + 0.16, y + 0.145)


# ---------------------------------------------------------------- MIM array
UNIT = 1.4
# 1.53 um between capm2 edges: plates 1.25 um apart, and the dummies' metal 5 1.61 um from
# the sense input's (met5.2), which 2.88 um missed by 0.04 um
UNIT_PITCH = 2.93
ARRAY_X = 0.5
CAPM_Y = (1.2, 2.6)
PLATE_Y = (0.70, 2.74)
PAD_Y = 0.89        # via2 and via3 row in the plate extension
TOP_Y = (1.1, 2.7)  # sense input's metal 5, 1.6 um wide (met5.1)
ROLE = ["dummy", "cc", "cc", "cc", "ck", "cc", "cc", "cc", "cc", "dummy"]


def capm_x(i):
    return ARRAY_X + i * UNIT_PITCH


# ---------------------------------------------------------------- devices
CK_X = capm_x(4) + UNIT / 2

# precharge, three fingers of 1.5 um, and its turn-off compensation, two fingers of 1.125 um;
# over 1.65 um a dummy finger's top pad comes within li spacing of the n tap
precharge = Chain("p", 5.54, [("c", "vddp_a"), ("g", "pre1", 1.5, 0.15), ("c", "ml_a"), ("g", "pre2", 1.5, 0.15),
                       ("c", "vddp_b"), ("g", "pre3", 1.5, 0.15), ("c", "ml_b"), ("g", "dummy1", 1.125, 0.15),
                       ("c", "ml_c"), ("g", "dummy2", 1.125, 0.15), ("c", "ml_d")])
predriver_x = precharge.x1 + 0.4
predriver_n = Chain("n", predriver_x, [("c", "pre_d"), ("g", "g", 0.42, 0.15), ("c", "vss")])
predriver_p = Chain("p", predriver_x, [("c", "pre_d"), ("g", "g", 0.84, 0.15), ("c", "vddp")])

# plate driver, output under Ck
plate_x = CK_X + 0.145 - (EDGE + 0.15 + INNER + 0.15 + EDGE)
plate_n = Chain("n", plate_x, [("c", "kick_b"), ("g", "g1", 0.42, 0.15), ("c", "vss"), ("g", "g2", 0.42, 0.15),
                       ("c", "plate")])
plate_p = Chain("p", plate_x, [("c", "kick_b"), ("g", "g1", 0.84, 0.15), ("c", "vddp"), ("g", "g2", 0.84, 0.15),
                       ("c", "plate")])

# auto-zero gate and sense inverter; 0.65 um between the standard and the lvt pfet gate (lvtn.3b)
AZ_N_LINE = plate_p.x1 + 0.45
sense_x = AZ_N_LINE + 0.45
sense_n = Chain("n", sense_x, [("c", "sense"), ("g", "az", 0.42, 0.15), ("c", "out", 0.65), ("g", "inv", 0.6, 0.35),
                       ("c", "vss")])
sense_p = Chain("p", sense_x, [("c", "sense"), ("g", "az", 0.42, 0.15), ("c", "out", 0.65), ("g", "inv", 0.6, 0.35),
                       ("c", "vddp")])

# latch: clocked input inverter and clocked feedback inverter share the hit node
latch_x = sense_p.x1 + 0.6
latch_n = Chain("n", latch_x, [("c", "vss_a"), ("g", "in", 0.84, 0.15), ("s", 0.35), ("g", "clk_a", 0.84, 0.15),
                       ("c", "hit"), ("g", "clk_b", 0.42, 0.15), ("s", 0.35), ("g", "back", 0.42, 0.15),
                       ("c", "vss_b")])
latch_p = Chain("p", latch_x, [("c", "vddp_a"), ("g", "in", 0.42, 0.15), ("s", 0.35), ("g", "clk_a", 0.42, 0.15),
                       ("c", "hit"), ("g", "clk_b", 0.42, 0.15), ("s", 0.35), ("g", "back", 0.42, 0.15),
                       ("c", "vddp_b")])
# latch forward inverter
forward_x = latch_p.x1 + 0.4
forward_n = Chain("n", forward_x, [("c", "vss"), ("g", "g", 0.42, 0.15), ("c", "hit_b")])
forward_p = Chain("p", forward_x, [("c", "vddp"), ("g", "g", 0.42, 0.15), ("c", "hit_b")])

VDDP_WELL = (precharge.x["vddp_a"] - 0.145 - 0.3, forward_p.x1 + 0.3)

# isolation NAND2 and output inverter on vdd, in their own well
nand_x = VDDP_WELL[1] + 1.27 + 0.3
nand_n = Chain("n", nand_x, [("c", "iso"), ("g", "hit", 0.84, 0.15), ("s", INNER), ("g", "awake", 0.84, 0.15),
                       ("c", "vss")])
nand_p = Chain("p", nand_x, [("c", "vdd_a"), ("g", "hit", 0.84, 0.15), ("c", "iso"), ("g", "awake", 0.84, 0.15),
                       ("c", "vdd_b")])
output_x = nand_p.x1 + 0.4
output_n = Chain("n", output_x, [("c", "vss"), ("g", "g", 0.84, 0.15), ("c", "match")])
output_p = Chain("p", output_x, [("c", "vdd"), ("g", "g", 1.68, 0.15), ("c", "match")])
VDD_WELL = (nand_x - 0.3, output_p.x1 + 0.3)

# phase lines and rails in metal 2 along the column
COLUMN = {
    "pre_n": predriver_p.x["g"], "kick": plate_p.x["g1"], "az_n": AZ_N_LINE, "az": sense_n.x["az"],
    "lat": latch_n.x["clk_a"], "lat_n": latch_n.x["clk_b"], "awake": nand_n.x["awake"],
}
RAIL = {"vss": [1.2, 27.2], "vddp": [VDDP_WELL[0] + 0.45], "vdd": [VDD_WELL[1] - 0.45]}

# ---------------------------------------------------------------- wiring of one slice
# precharge: pre_n pads joined in metal 1 over the ML straps, ML straps down to the bus
for name in ("pre1", "pre2", "pre3"):
    precharge.gate(name, "high")
    mcon(precharge.x[name], LANE_HIGH)
precharge.gate("dummy1", "top")
precharge.gate("dummy2", "top")
pad_y = above(precharge.span["dummy1"])
for name in ("ml_a", "ml_b", "ml_c", "ml_d"):
    mcon(precharge.strap(name, PAD_Y - 0.1), PAD_Y)
power(precharge, "vddp_a")
power(precharge, "vddp_b")

# pre_d inverter, its output to the dummy's gates over the top
predriver_p.gate("g", "high", predriver_n, "g")
x = predriver_n.strap("pre_d", predriver_p.span["pre_d"][1])
predriver_p.strap("pre_d", pad_y + 0.165)
li_lane(pad_y, precharge.x["dummy1"], x)
power(predriver_n, "vss")
power(predriver_p, "vddp")
mcon(predriver_p.x["g"], LANE_HIGH)
m1_lane(LANE_HIGH, precharge.x["pre1"], predriver_p.x["g"])
via1(predriver_p.x["g"], LANE_HIGH)

# plate driver
plate_p.gate("g1", "low", plate_n, "g1")
plate_p.gate("g2", "high", plate_n, "g2")
mcon(plate_p.x["g1"], LANE_LOW)
via1(plate_p.x["g1"], LANE_LOW)
x = plate_n.strap("kick_b", plate_p.span["kick_b"][1])
li_lane(LANE_HIGH, x, plate_p.x["g2"])
x = plate_n.strap("plate", plate_p.span["plate"][1], PLATE_LANE - 0.165)
mcon(x, PLATE_LANE)
via1(x, PLATE_LANE)
box("met2", x - 0.13, PAD_Y, x + 0.13, PLATE_LANE)
power(plate_n, "vss")
power(plate_p, "vddp")

# auto-zero gate: az from the lower lane, az_n over the pfet to its line on the left
sense_n.gate("az", "low")
mcon(sense_n.x["az"], LANE_LOW)
via1(sense_n.x["az"], LANE_LOW)
sense_p.gate("az", "top")
azn_pad = above(sense_p.span["az"])
mcon(sense_p.x["az"], azn_pad)
m1_lane(azn_pad, AZ_N_LINE, sense_p.x["az"])
via1(AZ_N_LINE, azn_pad)
# sense inverter; the sense input rises in metal 1 over its gate to a metal-3 island
# 1.2 um clear of the plates, where the metal-4 top plates come down
sense_p.gate("inv", "high", sense_n, "inv")
x = sense_n.strap("sense", sense_p.span["sense"][1])
mcon(x, LANE_HIGH)
inv = sense_p.x["inv"]
mcon(inv, LANE_HIGH)
m1_lane(LANE_HIGH, x, inv)
ISLAND_Y = 4.26
box("met1", inv - 0.16, LANE_HIGH, inv + 0.16, ISLAND_Y + 0.13)
via1(inv, ISLAND_Y)
box("met2", inv - 0.13, ISLAND_Y - 0.16, inv + 0.585, ISLAND_Y + 0.16)
via2(inv + 0.4, ISLAND_Y)
box("met3", inv + 0.2, ISLAND_Y - 0.3, inv + 1.1, ISLAND_Y + 0.3)
via3(inv + 0.8, ISLAND_Y)
SENSE_BRANCH = inv + 0.8
out = sense_n.strap("out", sense_p.span["out"][1])
power(sense_n, "vss")
power(sense_p, "vddp")
# lvt implant over both nfets and the inverter's pfet only
box("lvtn", sense_n.x["az"] - 0.075 - 0.18, N_TOP - 0.6 - 0.18, sense_n.x["inv"] + 0.175 + 0.18, N_TOP + 0.18)
box("lvtn", inv - 0.175 - 0.18, P_BOTTOM - 0.18, inv + 0.175 + 0.18, P_BOTTOM + 0.6 + 0.18)

# latch input and feedback
latch_p.gate("in", "low", latch_n, "in")
li_lane(LANE_LOW, out, latch_p.x["in"])
latch_n.gate("clk_a", "low")                      # lat
mcon(latch_n.x["clk_a"], LANE_LOW)
via1(latch_n.x["clk_a"], LANE_LOW)
latch_n.gate("clk_b", "low")                      # lat_n
mcon(latch_n.x["clk_b"], LANE_LOW)
via1(latch_n.x["clk_b"], LANE_LOW)
latch_p.gate("clk_a", "top")                      # lat_n, over the top to its line
level_one = above(latch_p.span["clk_a"])
level_two = level_one + 0.525
mcon(latch_p.x["clk_a"], level_one)
m1_lane(level_one, latch_p.x["clk_a"], latch_n.x["clk_b"])
via1(latch_n.x["clk_b"], level_one)
latch_p.gate("clk_b", "top")                      # lat, over the top to its line
box("li", latch_p.x["clk_b"] - 0.085, level_one, latch_p.x["clk_b"] + 0.085, level_two + 0.145)
mcon(latch_p.x["clk_b"], level_two)
m1_lane(level_two, latch_n.x["clk_a"], latch_p.x["clk_b"])
via1(latch_n.x["clk_a"], level_two)
latch_p.gate("back", "low", latch_n, "back")
hit = latch_n.strap("hit", latch_p.span["hit"][1])
for name in ("vss_a", "vss_b"):
    power(latch_n, name)
for name in ("vddp_a", "vddp_b"):
    power(latch_p, name)

# forward inverter
forward_p.gate("g", "high", forward_n, "g")
li_lane(LANE_HIGH, hit, forward_p.x["g"])
x = forward_n.strap("hit_b", forward_p.span["hit_b"][1])
li_lane(LANE_LOW, latch_p.x["back"], x)
power(forward_n, "vss")
power(forward_p, "vddp")

# isolation NAND2, hit in metal 1 over the well gap
nand_p.gate("hit", "high", nand_n, "hit")
mcon(forward_p.x["g"], LANE_HIGH)
mcon(nand_p.x["hit"], LANE_HIGH)
m1_lane(LANE_HIGH, forward_p.x["g"], nand_p.x["hit"])
nand_p.gate("awake", "low", nand_n, "awake")
mcon(nand_p.x["awake"], LANE_LOW)
via1(nand_p.x["awake"], LANE_LOW)
x = nand_n.strap("iso", LANE_LOW + 0.165)
iso = nand_p.strap("iso", LANE_LOW - 0.165)
li_lane(LANE_LOW, x, iso)
power(nand_n, "vss")
power(nand_p, "vdd_a")
power(nand_p, "vdd_b")

# output inverter, match in metal 1 to the slice's right edge
output_p.gate("g", "high", output_n, "g")
li_lane(LANE_HIGH, iso, output_p.x["g"])
match = output_n.strap("match", output_p.span["match"][1])
mcon(match, LANE_LOW)
box("met1", match - 0.145, LANE_LOW - 0.145, WIDTH, LANE_LOW + 0.145)
power(output_n, "vss")
power(output_p, "vdd")

# ---------------------------------------------------------------- implants, wells, taps, rails
box("psdm", 0.15, 0.025, WIDTH - 0.15, 0.73)
box("nsdm", 0.15, 0.73, WIDTH - 0.15, 1.85)
box("psdm", VDDP_WELL[0], 2.895, VDD_WELL[1], 4.83)
box("npc", VDDP_WELL[0], LANE_LOW - 0.185, VDD_WELL[1], LANE_HIGH + 0.185)
box("tap", 0.3, TAP_BOTTOM[0], WIDTH - 0.3, TAP_BOTTOM[1])
box("li", 0.3, TAP_BOTTOM[0] + 0.06, WIDTH - 0.3, TAP_BOTTOM[1] - 0.06)
box("met1", 0.15, TAP_BOTTOM[0], WIDTH - 0.15, TAP_BOTTOM[1])
x = 0.5
while x < WIDTH - 0.5:
    square("licon", x, sum(TAP_BOTTOM) / 2, 0.17)
    square("mcon", x, sum(TAP_BOTTOM) / 2, 0.17)
    x += 0.6
for well in (VDDP_WELL, VDD_WELL):
    box("nwell", well[0], NWELL_BOTTOM, well[1], PITCH)
    box("nsdm", well[0] + 0.175, TAP_TOP[0] - 0.125, well[1] - 0.175, TAP_TOP[1] + 0.125)
    box("tap", well[0] + 0.3, TAP_TOP[0], well[1] - 0.3, TAP_TOP[1])
    box("li", well[0] + 0.3, TAP_TOP[0] + 0.06, well[1] - 0.3, TAP_TOP[1] - 0.06)
    box("met1", well[0] + 0.15, TAP_TOP[0], well[1] - 0.15, TAP_TOP[1])
    x = well[0] + 0.5
    while x < well[1] - 0.5:
        square("licon", x, sum(TAP_TOP) / 2, 0.17)
        square("mcon", x, sum(TAP_TOP) / 2, 0.17)
        x += 0.6

# ---------------------------------------------------------------- MIM row over the vss plane
lines = [(x, 0.13) for x in COLUMN.values()] + [(x, 0.25) for xs in RAIL.values() for x in xs]


def clear(x):
    return all(abs(x - c) >= 0.185 + 0.14 + half for c, half in lines)


holes = []


# metal-3 island in a hole of the plane: via2 from below at x, via3 to the plate 0.5 um aside
def landing(x, y, x_min, x_max):
    vx = x + 0.5 if x + 0.5 <= x_max else x - 0.5
    via2(x, y)
    via3(vx, y)
    island = (min(x, vx) - 0.19, y - 0.19, max(x, vx) + 0.19, y + 0.19)
    box("met3", *island)
    holes.append(island)


pads = []
for i, role in enumerate(ROLE):
    x0 = capm_x(i)
    box("capm2", x0, CAPM_Y[0], x0 + UNIT, CAPM_Y[1])
    box("met4", x0 - 0.14, PLATE_Y[0], x0 + UNIT + 0.14, PLATE_Y[1])
    middle = sum(CAPM_Y) / 2
    if role == "dummy":
        # top plate shorted to its own plate, which extends up for the second via4 and is
        # tied to the plane; both vias on the row's outer side keep its metal 5 off the sense
        # input's
        outer = -1 if i == 0 else 1
        vx = x0 + UNIT / 2 + outer * 0.1
        square("via4", vx, middle, 0.8)
        short_y = middle + 0.4 + 0.8 + 0.4
        square("via4", vx, short_y, 0.8)
        box("met4", x0 - 0.14, PLATE_Y[0], x0 + UNIT + 0.14, short_y + 0.59)
        inner = vx - outer * 0.71
        box("met5", inner, TOP_Y[0], inner + outer * 1.6, short_y + 0.71)
        via3(x0 + UNIT / 2, PAD_Y)
        pads.append(None)
        continue
    square("via4", x0 + UNIT / 2, middle, 0.8)
    if role == "ck":
        px = CK_X
    else:
        # the plate's via nearest its middle that keeps clear of the column lines
        px = min((x0 + 0.2 + 0.05 * j for j in range(21) if clear(x0 + 0.2 + 0.05 * j)),
                 key=lambda x: abs(x - x0 - UNIT / 2))
        via1(px, PAD_Y)
    pads.append(px)
    landing(px, PAD_Y, x0, x0 + UNIT - 0.1)

# ML bus under the Cc plates, from the slice's left edge
ml_end = max(p for p, r in zip(pads, ROLE) if r == "cc")
box("met1", 0.0, ML_BUS[0], ml_end + 0.16, ML_BUS[1])
# sense input: top plates of Cc and Ck joined in metal 5, one branch down through a metal-4
# island, 1.34 um clear of the capm2 (cap2m.11), to the metal-3 island
box("met5", capm_x(1) + UNIT / 2 - 0.71, TOP_Y[0], capm_x(8) + UNIT / 2 + 0.71, TOP_Y[1])
SENSE_VIA4 = (SENSE_BRANCH + 0.65, 4.6)
via4(*SENSE_VIA4)
box("met4", SENSE_BRANCH - 0.165, SENSE_VIA4[1] - 0.59, SENSE_VIA4[0], SENSE_VIA4[1] + 0.59)
box("met5", SENSE_VIA4[0] - 0.8, TOP_Y[1] - 0.1, SENSE_VIA4[0] + 0.8, SENSE_VIA4[1] + 0.71)
holes.append((inv + 0.2, ISLAND_Y - 0.3, inv + 1.1, ISLAND_Y + 0.3))

# ---------------------------------------------------------------- the block
HEIGHT = SLICES * PITCH
for k in range(SLICES):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0.0, k * PITCH)))


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, x, y))


for name, x in COLUMN.items():
    box("met2", x - 0.13, 0.0, x + 0.13, HEIGHT, top)
    label("met2_label", name, x, HEIGHT - 0.3)
for name, xs in RAIL.items():
    for x in xs:
        box("met2", x - 0.25, 0.0, x + 0.25, HEIGHT, top)
        for k in range(SLICES):
            rail = TAP_BOTTOM if name == "vss" else TAP_TOP
            y = k * PITCH + sum(rail) / 2
            top.shapes(layer["via1"]).insert(db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    label("met2_label", name, xs[0], HEIGHT - 0.3)
# vss plane in metal 3 over the four slices, 0.45 um clear of the islands in its holes, and
# tied to both vss rails in every slice
# Holes less than 3 um apart, one above the other, become one: Magic's met3.3c flagged the
# corners of two such holes, with the narrow plane between them. The sense input's hole and
# the ML landing below it so make one slot up the block.
holes = [(x0, y0 + k * PITCH, x1, y1 + k * PITCH) for k in range(SLICES) for x0, y0, x1, y1 in holes]
merged = True
while merged:
    merged = False
    for a in range(len(holes)):
        for b in range(len(holes)):
            upper, lower = holes[a], holes[b]
            if a != b and upper[0] < lower[2] and lower[0] < upper[2] and 0 < upper[1] - lower[3] < 3.0 + 0.9:
                holes[a] = (min(upper[0], lower[0]), lower[1], max(upper[2], lower[2]), upper[3])
                del holes[b]
                merged = True
                break
        if merged:
            break
plane = db.Region(db.DBox(0.15, 0.3, WIDTH - 0.15, HEIGHT - 0.3).to_itype(layout.dbu))
for x0, y0, x1, y1 in holes:
    hole = db.DBox(x0 - 0.45, y0 - 0.45, x1 + 0.45, y1 + 0.45)
    plane -= db.Region(hole.to_itype(layout.dbu))
top.shapes(layer["met3"]).insert(plane)
for x in RAIL["vss"]:
    for k in range(SLICES):
        for y in (3.0, 5.0):
            top.shapes(layer["via2"]).insert(db.DBox(x - 0.1, k * PITCH + y - 0.1, x + 0.1, k * PITCH + y + 0.1))
for k in range(SLICES):
    label("met1_label", f"ml{k}", 0.15, k * PITCH + sum(ML_BUS) / 2)
    label("met1_label", f"match{k}", WIDTH - 0.15, k * PITCH + LANE_LOW)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ml_slice4.gds"
layout.write(output)
