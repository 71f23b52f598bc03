# capm.10 of the kit's periphery rules: capm must not straddle nwell, diff, tap, poly, li1 or met1.
# Neither of the sign-off's DRC decks codes it. This is the rule as the kit's older KLayout deck
# (sky130A.lydrc) codes it: every edge of capm AND layer that is not a capm edge breaks it. The
# layout is flattened, so an edge in a cell placed four times counts four times.
#
# Exit status: 0 clean, 1 on any edge, 2 when the layout can't be read or holds none of the layers.
import sys
import klayout.db as db

CAPM = (89, 44)
# li and met1 on every datatype but labels (5) and vias (44), as in the kit's deck
BELOW = {
    "nwell": (64, [20]),
    "diff": (65, [20]),
    "tap": (65, [44]),
    "poly": (66, [20]),
    "li": (67, None),
    "met1": (68, None),
}


def region(layout, top, number, datatypes):
    shapes = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != number:
            continue
        if datatypes is None and info.datatype in (5, 44):
            continue
        if datatypes is not None and info.datatype not in datatypes:
            continue
        shapes += db.Region(top.begin_shapes_rec(index))
    return shapes


def count(path):
    layout = db.Layout()
    layout.read(path)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, need one")
    top = layout.cell(tops[0])
    capm = region(layout, top, CAPM[0], [CAPM[1]]).merged()
    capm_edges = capm.edges()
    shares = {}
    found = False
    for name, (number, datatypes) in BELOW.items():
        other = region(layout, top, number, datatypes)
        found = found or not other.is_empty()
        shares[name] = (capm & other).edges().not_(capm_edges).count()
    if not found:
        raise ValueError("none of nwell, diff, tap, poly, li, met1 drawn")
    return top.name, capm.count(), shares


def main(paths):
    if not paths:
        print("usage: capm10.py GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            name, units, shares = count(path)
        except Exception as error:
            print(f"capm10 {path}: cannot check: {error}")
            status = max(status, 2)
            continue
        total = sum(shares.values())
        parts = " ".join(f"{layer} {edges}" for layer, edges in shares.items())
        print(f"capm10 {path} {name}: {total} edges ({parts}) on {units} capm shapes")
        if total:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
