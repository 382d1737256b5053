# ---------------------------------------------------------------------------
# rules.py : latch-up and wide-line spacing checks on a GDS
# ---------------------------------------------------------------------------
import argparse
import math
import sys

import klayout.db as db

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.lyp
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
NEEDED    = (ACTIV, PSD, NWELL, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2)

TIE_REACH = 20.0

# spacing beside wide lines: (rule, layer, space, wider than, parallel run above; None is any run)
WIDE = [("M1.e",  "Metal1",    METAL1,    0.22, 0.30, None),
        ("M2.e",  "Metal2",    METAL2,    0.24, 0.39, 1.0),
        ("M2.f",  "Metal2",    METAL2,    0.60, 10.0, 10.0),
        ("M3.e",  "Metal3",    METAL3,    0.24, 0.39, 1.0),
        ("M3.f",  "Metal3",    METAL3,    0.60, 10.0, 10.0),
        ("M4.e",  "Metal4",    METAL4,    0.24, 0.39, 1.0),
        ("M4.f",  "Metal4",    METAL4,    0.60, 10.0, 10.0),
        ("M5.e",  "Metal5",    METAL5,    0.24, 0.39, 1.0),
        ("M5.f",  "Metal5",    METAL5,    0.60, 10.0, 10.0),
        ("TM2.bR", "TopMetal2", TOPMETAL2, 5.00, 5.00, 50.0)]


class CannotCheck(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"cannot read {path}: {error}") from None
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotCheck(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    if not layout.has_cell(top_name):
        raise CannotCheck(f"{path} has no cell {top_name}")
    return layout, layout.cell(top_name)


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def microns(layout, shape):
    box = shape.bbox()
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def latch_up(layout, top):
    """Parts of N+ diffusion outside NWell farther than TIE_REACH from a contacted p+ tie."""
    activ, psd, nwell = (flat(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd).interacting(flat(layout, top, CONT)) - nwell
    if nplus.is_empty():
        return None, []

    # The disc is inscribed in the 20 um circle, so that the reach is never overstated.
    radius, sides = TIE_REACH / layout.dbu, 64
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    far = nplus - ties.minkowski_sum(disc)
    return nplus.count(), list(far.each())


# ---------------------------------------------------------------------------
# spacing beside wide lines
# ---------------------------------------------------------------------------
def wide_spacing(layout, top, layer, space, width, run):
    """Edge pairs closer than space between any metal and the parts of it wider than width."""
    metal = flat(layout, top, layer)
    if metal.is_empty():
        return None, []
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    limit = None if run is None else round(run / layout.dbu) + 1
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection, None, limit, None)
    return metal.count(), list(pairs.each())


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def check(path, top_name=None):
    """({rule: what was checked}, {rule: [places]} of every violation)."""
    layout, top = read(path, top_name)
    if all(flat(layout, top, layer).is_empty() for layer in NEEDED):
        raise CannotCheck(f"{top.name} in {path} holds none of the layers that the rules need")

    checked, found = {}, {}
    count, places = latch_up(layout, top)
    checked["LU.b"] = "no N+ diffusion outside NWell" if count is None else f"{count} N+ areas"
    found["LU.b"] = [microns(layout, place) for place in places]
    for rule, name, layer, space, width, run in WIDE:
        count, places = wide_spacing(layout, top, layer, space, width, run)
        checked[rule] = f"no {name}" if count is None else f"{count} {name} shapes"
        found[rule] = [microns(layout, place) for place in places]
    return checked, {rule: places for rule, places in found.items() if places}


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the spacing beside wide lines of the SG13G2 kit.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only one)")
    arguments = parser.parse_args()
    try:
        checked, found = check(arguments.gds, arguments.top)
    except CannotCheck as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    for rule, what in checked.items():
        print(f"{rule:7s} {what}")

    for rule, places in found.items():
        for place in places:
            print(f"{rule} violated at {place}")
    total = sum(len(places) for places in found.values())
    print(f"{total} violations" if total else "clean")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
