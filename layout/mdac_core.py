# ---------------------------------------------------------------------------
# mdac_core.py : drawn MDAC core, capacitor array of pairs A and B
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
OUTPUT     = Path(__file__).resolve().parent.parent / "build/gds/mdac_core.gds"

# layers (sg13g2.lyp)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
TEXT      = {METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# units (um)
LARGE   = 18.21
TRIM    = 1.58
BOTTOM  = 0.6            # Metal5 beyond the MIM, as the PCell draws it
PLATE   = 0.285          # TopMetal1 inset of the large unit's plate

# main array: 4 x 4 units inside a ring of dummies
PITCH_X = 36.41          # 17 um channel between columns for four TopMetal2 tracks
PITCH_Y = 20.41
RING    = 3.0            # Metal5 strip outside the dummies
CLEAR   = 3.0            # tie strips to the top-plate buses and the buses to the trim groups
TRACK   = 2.0            # TopMetal2 width and space
MARGIN  = 1.5            # track to the Metal5 beside the channel
BUS     = 2.0            # TopMetal1 bus width
BUS_GAP = 3.0

# Rows are listed from the top. Each capacitor's two units are point symmetric about the
# centre, the n side mirrors the p side, and every top plate has one unit in each row and
# column, so that its tracks match the other three.
PLAN = ["A1p  B1p  B1n  A1n",
        "B2ap A2ap A2an B2an",
        "B2bn A2bn A2bp B2bp",
        "A1n  B1n  B1p  A1p"]
BUSES = ["tp_a", "tn_a", "tn_b", "tp_b"]
C1_NETS = ["b1p_a", "b1n_a", "outp", "outn"]

# trim groups: 3 x 5 units, the weights common-centroid, inside a ring of dummies
TRIM_PITCH = 3.7
TRIM_PLAN  = ["3 3 2 3 3",
              "2 1 0 1 2",
              "3 3 2 3 3"]
TRIM_SIDES = ["p_a", "p_b", "n_b", "n_a"]     # under columns 0 to 3
SHEET      = 0.2          # TopMetal1 sheet beyond the trim MIMs


# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def region(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(text, x, y))


def vias(cell, layer, x, y, size, pitch, columns=1, rows=1):
    """Via array centred on (x, y)."""
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * pitch
            cy = y + (row - (rows - 1) / 2) * pitch
            rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def box_region(layout, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


# ---------------------------------------------------------------------------
# unit capacitors
# ---------------------------------------------------------------------------
def unit_cells(layout):
    """The kit's cmim PCell at both sizes, made one at a time and kept as static cells."""
    sys.dont_write_bytecode = True
    sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    cells = {}
    for name, side in (("cmim_large", LARGE), ("cmim_trim", TRIM)):
        size = f"{side}u"
        variant = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
        static.name = name
        cells[name] = static
    return cells


def place(top, unit, x, y):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))


def net_names(token):
    """Top-plate and bottom-plate nets of a PLAN entry such as A2ap."""
    pair, capacitor, side = token[0].lower(), token[1:-1], token[-1]
    top = f"{'tp' if side == 'p' else 'tn'}_{pair}"
    if capacitor == "1":
        return top, f"out{side}" if pair == "b" else f"b1{side}_a"
    return top, f"b{capacitor}{side}_{pair}"


# ---------------------------------------------------------------------------
# main array
# ---------------------------------------------------------------------------
def main_array(top, large):
    """Units, dummies and their ties. Returns {(row, column): (x, y)} of the active units."""
    sites = {}
    for i in range(6):
        for j in range(6):
            x, y = i * PITCH_X, j * PITCH_Y
            place(top, large, x, y)
            if 0 < i < 5 and 0 < j < 5:
                sites[4 - j, i - 1] = (x, y)
                continue

            # dummy: top plate to the Metal5 strip outside the array
            outward = (0, -1) if j == 0 else (0, 1) if j == 5 else (-1, 0) if i == 0 else (1, 0)
            tie_dummy(top, x, y, outward)

    width, height = 5 * PITCH_X + LARGE, 5 * PITCH_Y + LARGE
    for x1, y1, x2, y2 in ((-BOTTOM - RING, -BOTTOM - RING, width + BOTTOM + RING, -BOTTOM),
                           (-BOTTOM - RING, height + BOTTOM, width + BOTTOM + RING, height + BOTTOM + RING),
                           (-BOTTOM - RING, -BOTTOM, -BOTTOM, height + BOTTOM),
                           (width + BOTTOM, -BOTTOM, width + BOTTOM + RING, height + BOTTOM)):
        rect(top, METAL5, x1, y1, x2, y2)
    label(top, METAL5, "vss", -BOTTOM - RING / 2, -BOTTOM - RING / 2)
    return sites


def tie_dummy(top, x, y, outward):
    """TopMetal1 from the plate over the edge of the MIM to TopVia1s on the Metal5 strip."""
    dx, dy = outward
    reach = BOTTOM + RING - 0.3
    if dx == 0:
        edge = y if dy < 0 else y + LARGE
        rect(top, TOPMETAL1, x + PLATE, edge - dy * 1.0, x + LARGE - PLATE, edge + dy * reach)
        via_y = edge + dy * (BOTTOM + RING / 2)
        for k in range(13):
            vias(top, TOPVIA1, x + 1.5 + k * 1.26, via_y, 0.42, 0.84, 1, 2)
    else:
        edge = x if dx < 0 else x + LARGE
        rect(top, TOPMETAL1, edge - dx * 1.0, y + PLATE, edge + dx * reach, y + LARGE - PLATE)
        via_x = edge + dx * (BOTTOM + RING / 2)
        for k in range(13):
            vias(top, TOPVIA1, via_x, y + 1.5 + k * 1.26, 0.42, 0.84, 2, 1)


# ---------------------------------------------------------------------------
# top plates: TopMetal2 tracks in the channels down to TopMetal1 buses
# ---------------------------------------------------------------------------
def bus_rows():
    """(low, high) of each top-plate bus, below the array's Metal5 strip."""
    high = -BOTTOM - RING - CLEAR
    return {net: (high - BUS - index * (BUS + BUS_GAP), high - index * (BUS + BUS_GAP))
            for index, net in enumerate(BUSES)}


def top_plates(top, sites):
    """Columns 0 and 1 reach the channel on their left, columns 2 and 3 the one on their right.
    The track of row r lies 3 - r slots from the unit, so that no stub crosses a track."""
    rows = bus_rows()
    floor = min(low for low, _ in rows.values())
    reach = []
    for (row, column), (x, y) in sites.items():
        net = net_names(PLAN[row].split()[column])[0]
        side = -1 if column < 2 else 1
        edge = x - BOTTOM if side < 0 else x + LARGE + BOTTOM
        centre = edge + side * (MARGIN + TRACK / 2 + (3 - row) * 2 * TRACK)
        middle = y + LARGE / 2

        # stub from two TopVia2s on the plate
        inside = x + PLATE + 4.5 if side < 0 else x + LARGE - PLATE - 4.5
        rect(top, TOPMETAL2, centre + side * TRACK / 2, middle - TRACK / 2, inside, middle + TRACK / 2)
        for offset in (1.335, 3.4):
            via_x = x + PLATE + offset if side < 0 else x + LARGE - PLATE - offset
            vias(top, TOPVIA2, via_x, middle, 0.9, 1.96)

        # track down over every bus, TopVia2 on its own
        rect(top, TOPMETAL2, centre - TRACK / 2, floor, centre + TRACK / 2, middle + TRACK / 2)
        vias(top, TOPVIA2, centre, sum(rows[net]) / 2, 0.9, 1.96)
        reach.append(centre)

    for net, (low, high) in rows.items():
        rect(top, TOPMETAL1, min(reach) - TRACK / 2, low, max(reach) + TRACK / 2, high)
        label(top, TOPMETAL1, net, min(reach), (low + high) / 2)


# ---------------------------------------------------------------------------
# bottom plates: Metal4 under each column up to Metal3 buses above the array
# ---------------------------------------------------------------------------
def bottom_plates(top, sites):
    ceiling = 5 * PITCH_Y + LARGE + BOTTOM + RING + CLEAR
    ends = {}
    for (row, column), (x, y) in sites.items():
        net = net_names(PLAN[row].split()[column])[1]
        track = x + LARGE / 2 + (row - 1.5) * 2.5
        vias(top, VIA4, track, y + LARGE / 2, 0.19, 0.5, 2, 8)
        rect(top, METAL4, track - 0.5, y + LARGE / 2 - 2.5, track + 0.5, ceiling + 2 * len(C1_NETS) + 1)
        ends.setdefault(net, []).append(track)

    for index, net in enumerate(C1_NETS):
        low = ceiling + 2 * index
        left, right = min(ends[net]), max(ends[net])
        rect(top, METAL3, left - 0.5, low, right + 0.5, low + 1)
        for track in ends[net]:
            vias(top, VIA3, track, low + 0.5, 0.19, 0.45, 2, 2)
        label(top, METAL3, net, (left + right) / 2, low + 0.5)
    for net, tracks in ends.items():
        if net not in C1_NETS:
            label(top, METAL4, net, tracks[0], ceiling + 2 * len(C1_NETS) + 0.5)


# ---------------------------------------------------------------------------
# trim groups beside the array, below the top-plate buses
# ---------------------------------------------------------------------------
def trim_group(top, trim, centre, suffix):
    """15 units of one pair and side in a 3 x 5 core, with a ring of dummies tied to vss."""
    layout = top.layout()
    rows = bus_rows()
    tp = ("tp_" if suffix[0] == "p" else "tn_") + suffix[-1]
    span_x, span_y = 6 * TRIM_PITCH + TRIM, 4 * TRIM_PITCH + TRIM
    x0 = centre - span_x / 2
    y0 = min(low for low, _ in rows.values()) - CLEAR - BOTTOM - span_y
    for a in range(7):
        for b in range(5):
            place(top, trim, x0 + a * TRIM_PITCH, y0 + b * TRIM_PITCH)

    # The PCell draws the 1.58 um unit's TopMetal1 1.26 um wide, under TM1.a, so a TopMetal1
    # sheet covers the core's top plates and another the dummies'.
    outer = box_region(layout, x0 - SHEET, y0 - SHEET, x0 + span_x + SHEET, y0 + span_y + SHEET)
    core = (x0 + TRIM_PITCH, y0 + TRIM_PITCH, x0 + 5 * TRIM_PITCH + TRIM, y0 + 3 * TRIM_PITCH + TRIM)
    gap = TRIM_PITCH - TRIM - SHEET
    region(top, TOPMETAL1, box_region(layout, core[0] - SHEET, core[1] - SHEET, core[2] + SHEET, core[3] + SHEET))
    region(top, TOPMETAL1, outer - box_region(layout, core[0] - gap, core[1] - gap, core[2] + gap, core[3] + gap))

    # dummies: Metal5 ring, TopVia1s in the gaps of the top and bottom rows
    gap = TRIM_PITCH - TRIM - BOTTOM
    region(top, METAL5, box_region(layout, x0 - BOTTOM, y0 - BOTTOM, x0 + span_x + BOTTOM, y0 + span_y + BOTTOM)
           - box_region(layout, core[0] - gap, core[1] - gap, core[2] + gap, core[3] + gap))
    for a in range(6):
        for y in (y0 + TRIM / 2, y0 + 4 * TRIM_PITCH + TRIM / 2):
            vias(top, TOPVIA1, x0 + a * TRIM_PITCH + (TRIM + TRIM_PITCH) / 2, y, 0.42, 0.84)

    # riser from the core sheet over every bus, TopVia2 on its own
    middle = (core[1] + core[3]) / 2
    rect(top, TOPMETAL2, centre - TRACK / 2, middle - 2, centre + TRACK / 2, max(high for _, high in rows.values()))
    vias(top, TOPVIA2, centre, middle, 0.9, 1.96, 1, 2)
    vias(top, TOPVIA2, centre, sum(rows[tp]) / 2, 0.9, 1.96)

    # bottom plates: two Metal4 tracks a column down to Metal3 buses
    floor = y0 - BOTTOM - 1.6
    columns = zip(*(line.split() for line in TRIM_PLAN))
    for a, weights in enumerate(columns, start=1):
        x = x0 + a * TRIM_PITCH + TRIM / 2
        for offset, units in ((-0.5, (0, 2)), (0.5, (1,))):
            track = x + offset
            rect(top, METAL4, track - 0.25, floor - 4.8, track + 0.25, y0 + (3 - units[0]) * TRIM_PITCH + TRIM / 2 + 0.5)
            vias(top, VIA3, track, floor - 1.2 * int(weights[units[0]]) - 0.3, 0.19, 0.45)
            for row in units:
                vias(top, VIA4, track, y0 + (3 - row) * TRIM_PITCH + TRIM / 2, 0.19, 0.45, 1, 2)
    for weight in range(4):
        bus = floor - 1.2 * weight
        rect(top, METAL3, x0 + TRIM_PITCH, bus - 0.6, x0 + 5 * TRIM_PITCH + TRIM, bus)
        label(top, METAL3, f"u{weight}{suffix}", x0 + TRIM_PITCH, bus - 0.3)
    return x0 - BOTTOM, y0 - BOTTOM, x0 + span_x + BOTTOM, y0 + span_y + BOTTOM


def tie_rings(top, rings):
    """Metal5 straps from the array's ring along the trim groups, clear of the top-plate buses."""
    middle = (rings[0][1] + rings[0][3]) / 2
    left, right = -BOTTOM - RING, 5 * PITCH_X + LARGE + BOTTOM + RING
    edges = [left] + [x for ring in rings for x in (ring[0], ring[2])] + [right]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        rect(top, METAL5, x1, middle - RING / 2, x2, middle + RING / 2)
    for x in (left, right - RING):
        rect(top, METAL5, x, middle - RING / 2, x + RING, -BOTTOM - RING)


# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
def main():
    layout = db.Layout()
    layout.dbu = 0.001
    units = unit_cells(layout)
    top = layout.create_cell("mdac_core")

    sites = main_array(top, units["cmim_large"])
    top_plates(top, sites)
    bottom_plates(top, sites)
    rings = [trim_group(top, units["cmim_trim"], (column + 1) * PITCH_X + LARGE / 2, suffix)
             for column, suffix in enumerate(TRIM_SIDES)]
    tie_rings(top, rings)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"{OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
