# ---------------------------------------------------------------------------
# mdac_core.py : drawn MDAC core and its OTA cell
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
ROOT       = Path(__file__).resolve().parent.parent
OUTPUT     = ROOT / "build/gds/mdac_core.gds"

# layers (sg13g2.lyp)
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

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

# switch cells: one row of MOS under a channel of Metal3 tracks, MIMs beside it
# A device reads name, kind, w, l, ng, drain, gate, source and bulk as in the
# schematic. Each change of kind or bulk along the row starts a group with its
# own tie strip. Tracks are listed from the bottom, and nets that share one lie
# on opposite sides of the cell.
TGATE = ["xn  n 5   0.13 2  a    en   b    vss",
         "xp  p 4   0.13 2  a    en_b b    vdd"]
TGATE_TRACKS = ["vss", "en", "a", "b", "en_b", "vdd"]

BOOTSWITCH = ["xan     n 0.5 0.13 1  x    en   vss  vss",
              "xbn     n 2   0.13 1  y    x    vss  vss",
              "xcn     n 1   0.13 1  hold y    vss  vss",
              "xoffb   n 2   0.13 1  low  en_b vss  vss",
              "xoff    n 1   0.13 1  mid  hold low  vss",
              "xap     p 1   0.13 1  x    en   vdd  vdd",
              "xbp     p 1   0.13 1  y    x    vdd  vdd",
              "xcp     p 0.7 0.13 1  hold y    vdd  vdd",
              "xhold   p 1   0.13 1  mid  hold vdd  vdd",
              "xholdb  p 1   0.13 1  mid  en_b vdd  vdd",
              "xpu     p 2   0.13 1  pg   mid  vdd  vdd",
              "xsp     p 8   0.13 2  cbot hold sig  vdd",
              "xsn     n 4   0.13 1  cbot y    sig  vss",
              "xbot    n 4   0.13 1  cbot hold vss  vss",
              "xkick   n 1   0.13 1  pg   en   cbot vss",
              "xfollow n 1   0.13 1  pg   gate cbot vss",
              "xcasc   n 2   0.4  1  gate vdd  mid  vss",
              "xtop    p 3   0.13 1  gate pg   ctop ctop",
              "xch     p 2   0.4  1  vdd  gate ctop ctop"]
BOOTSWITCH_TRACKS = ["gate", "cbot", "ctop", "sig", "pg", "hold", "mid", "low", "x", "y",
                     "en", "en_b", "vss", "vdd"]
BOOST = (16, "ctop", "cbot")       # side, top plate, bottom plate

# p half only, the n half is its mirror image
CMFB = ["xm2   p 1   0.13 1  rtp  ph1_b outp vdd",
        "xm8   p 1   0.13 1  rtp  ph2_b vocm vdd",
        "xm1   n 0.5 0.13 1  rtp  ph1   outp vss",
        "xm7   n 0.5 0.13 1  rtp  ph2   vocm vss",
        "xm11  n 0.5 0.13 1  rbp  ph2   vbn  vss",
        "xm5   n 0.5 0.13 1  rbp  ph1   cmc  vss"]
CMFB_MIRROR = {"outp": "outn", "rtp": "rtn", "rbp": "rbn"}
CMFB_TRACKS = ["vss", "ph1", "ph2", "vbn", "vocm", "cmc", "outp outn", "rbp rbn", "rtp rtn",
               "ph1_b", "ph2_b", "vdd"]
CMFB_CAPS = [(10, "outp", "cmc"), (5.8, "rtp", "rbp")]   # from the row outwards

# row and channel (um)
SAME_GAP    = 0.8          # Activ to Activ inside a group
GROUP_GAP   = 2.4          # across a change of group, for the well edges
GATE_X      = 0.45         # gate riser left of its device
TIE_X       = 0.9          # tie riser left of its group
TIE_Y       = (-1.3, -0.9)
CHANNEL     = 0.8          # top of the tallest device to the first track
TRACK_PITCH = 0.5
ISLAND      = 2.4          # Metal5 under the top-plate tab
ISLAND_GAP  = 1.0          # island to its own bottom plate
CAP_GAP     = 1.5          # Metal5 between capacitors, and row to island

# OTA: the boosters and NMOS in a lower row, the PMOS turned over above a
# channel of Metal3 tracks. Each half is listed from its outer end to the axis.
# The right half is its mirror image with the p and n twins swapped, so every
# matched set reads ABBA in each half and is common-centroid about the axis,
# and the right half's booster is the mirror image of the left one's (xbn).
# Widths are the schematic's split over the units, fingers as in the schematic.
OTA_SOURCES = ["xm9   p 32  0.5  8  srcn  vbp  vdd   vdd",
               "xm10  p 32  0.5  8  srcp  vbp  vdd   vdd",
               "xm10  p 32  0.5  8  srcp  vbp  vdd   vdd",
               "xm9   p 32  0.5  8  srcn  vbp  vdd   vdd"]
OTA_PMOS    = ["xm7   p 60  0.5  6  outn  vbpc srcn  vdd",
               "xm8   p 60  0.5  6  outp  vbpc srcp  vdd",
               "xm8   p 60  0.5  6  outp  vbpc srcp  vdd",
               "xm7   p 60  0.5  6  outn  vbpc srcn  vdd",
               "xmt   p 100 0.5  25 tail  vbp  vdd   vdd"]
OTA_PAIR    = ["xm1   p 16  0.13 4  foldn inp  tail  tail",
               "xm2   p 16  0.13 4  foldp inn  tail  tail",
               "xm2   p 16  0.13 4  foldp inn  tail  tail",
               "xm1   p 16  0.13 4  foldn inp  tail  tail"]
OTA_BOOSTER = ["xbn.xp7 p 4   0.5  1  bt_n   vbp    vdd    vdd",
               "xbn.xf3 p 8   0.5  2  lift_n vbp    vdd    vdd",
               "xbn.xf1 p 8   0.13 1  lift_n foldn  vss    vdd",
               "xbn.xf2 p 4   0.13 1  lref_n vbnc   vss    vdd",
               "xbn.xf4 p 12  0.5  3  lref_n vbp    vdd    vdd",
               "xbn.xp3 p 2   0.5  1  gcn    mir_n  vdd    vdd",
               "xbn.xp4 p 2   0.5  1  mir_n  mir_n  vdd    vdd",
               "xbn.xp6 n 2   0.5  1  bt_n   bt_n   vss    vss",
               "xbn.xp5 n 4   0.5  1  tail_n bt_n   vss    vss",
               "xbn.xp1 n 8   0.5  1  gcn    lift_n tail_n vss",
               "xbn.xp2 n 8   0.5  1  mir_n  lref_n tail_n vss"]
OTA_NMOS    = ["xm3   n 40  0.5  8  foldn cmc  vss   vss",
               "xm4   n 40  0.5  8  foldp cmc  vss   vss",
               "xm4   n 40  0.5  8  foldp cmc  vss   vss",
               "xm3   n 40  0.5  8  foldn cmc  vss   vss",
               "xm5   n 40  0.2  8  outn  gcn  foldn vss",
               "xm6   n 40  0.2  8  outp  gcp  foldp vss",
               "xm6   n 40  0.2  8  outp  gcp  foldp vss",
               "xm5   n 40  0.2  8  outn  gcn  foldn vss"]
OTA_TWINS   = {"inp": "inn", "foldn": "foldp", "outn": "outp", "gcn": "gcp", "srcn": "srcp",
               "lift_n": "lift_p", "lref_n": "lref_p", "mir_n": "mir_p", "tail_n": "tail_p", "bt_n": "bt_p"}

# Metal3 tracks in two bands, each from the bottom as (net, width). The lower
# row reaches the low band and the turned-over PMOS the high band, so that no
# riser from below meets one from above. Metal2 jumpers join a net's tracks in
# both bands, at the axis or beyond the outer ends. Twins that span the axis
# lie on adjacent tracks, so that both cross the same other tracks, and each
# booster's own nets share a track with their twins on the other side.
# Every track carries under 0.35 mA/um at the schematic's currents in fast
# mode (vdd and vss about 0.65 mA, tail 0.27 mA, folding nodes 0.3 mA, sources
# 0.16 mA).
OTA_BANDS = {"low":  [("vdd", 0.5), ("vbp", 0.24), ("bt_n", 0.24), ("lift_n", 0.24), ("lref_n", 0.24),
                      ("mir_n", 0.24), ("tail_n", 0.24), ("vbnc", 0.24), ("vss", 2.0), ("foldn", 1.0), ("foldp", 1.0),
                      ("cmc", 0.24), ("gcn", 0.24), ("gcp", 0.24), ("outn", 0.5), ("outp", 0.5)],
             "high": [("vbpc", 0.24), ("outn", 0.5), ("outp", 0.5), ("vbp", 0.24), ("srcn", 0.6), ("srcp", 0.6),
                      ("foldn", 1.0), ("foldp", 1.0), ("inp", 0.24), ("inn", 0.24), ("tail", 1.0), ("vdd", 2.0)]}
OTA_AXIS_JUMPERS = [("foldn", 0.5), ("outn", 1.5)]      # left of the axis
OTA_END_JUMPERS  = [("vbp", 0.0), ("vdd", 1.0)]         # beyond the left end

WELL_GAP  = 2.0            # vdd well to tail well, NW.b1
AXIS_GAP  = 5.0            # Activ to Activ across the axis, room for the jumpers
TRACK_GAP = 0.3
BAND_GAP  = 0.6
JUMPER    = 0.7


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
def kit_cell(layout, pcell, name, parameters):
    """One of the kit's PCells, made on its own and kept as a static cell."""
    if layout.has_cell(name):
        return layout.cell(name)
    if "sg13g2_pycell_lib" not in sys.modules:
        sys.dont_write_bytecode = True
        sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    return static


def unit_cells(layout):
    """The kit's cmim PCell at both sizes."""
    return {name: kit_cell(layout, "cmim", name, {"w": f"{side}u", "l": f"{side}u"})
            for name, side in (("cmim_large", LARGE), ("cmim_trim", TRIM))}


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
    return max(reach) + TRACK / 2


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
# switch cells: row of devices
# ---------------------------------------------------------------------------
def mos_cell(layout, kind, w, l, fingers):
    name = f"{kind}mos_{w}_{l}_{fingers}".replace(".", "p")
    return kit_cell(layout, f"{kind}mos", name, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)})


def boxes(cell, layer):
    """Merged shapes of one layer of a cell, in um, from left to right."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()), key=lambda box: box.left)


def row(layout, name, devices):
    """Devices side by side, gate straps and tie strips below. Returns the cell and its pins as (net, x, y)."""
    cell = layout.create_cell(name)
    pins, groups, x = [], [], 0.0
    for line in devices:
        _, kind, w, l, fingers, drain, gate, source, bulk = line.split()
        unit = mos_cell(layout, kind, float(w), float(l), int(fingers))
        activ = boxes(unit, ACTIV)[0]
        if groups and groups[-1][:2] == [kind, bulk]:
            x += SAME_GAP
        else:
            x += GROUP_GAP if groups else TIE_X + 0.5
            groups.append([kind, bulk, x, x, 0.0])
        place(cell, unit, x, 0)

        # source and drain stripes alternate, each with a Via1 pad at its top
        for index, stripe in enumerate(boxes(unit, METAL1)):
            centre = x + stripe.center().x
            rect(cell, METAL1, centre - 0.105, stripe.top - 0.29, centre + 0.105, stripe.top)
            pins.append((drain if index % 2 else source, centre, stripe.top - 0.145))

        # poly strap under the fingers, contacted left of the device
        strap = x - GATE_X
        rect(cell, GATPOLY, strap - 0.15, -0.51, x + boxes(unit, GATPOLY)[-1].right, -0.16)
        vias(cell, CONT, strap, -0.36, 0.16, 0)
        rect(cell, METAL1, strap - 0.2, -0.49, strap + 0.2, -0.23)
        pins.append((gate, strap, -0.36))

        x += activ.width()
        groups[-1][3:] = [x, max(groups[-1][4], activ.height())]

    for kind, bulk, left, right, height in groups:
        tie(cell, kind, left - TIE_X - 0.25, right + 0.2, height)
        pins.append((bulk, left - TIE_X, sum(TIE_Y) / 2))
    return cell, pins


def tie(cell, kind, left, right, height):
    """Contacted strip under a group: a substrate tie, or a well tie inside the group's NWell."""
    low, high = TIE_Y
    rect(cell, ACTIV, left, low, right, high)
    rect(cell, METAL1, left, low, right, high)
    for k in range(int((right - left - 0.35) / 0.36) + 1):
        vias(cell, CONT, left + 0.2 + k * 0.36, (low + high) / 2, 0.16, 0)
    if kind == "n":
        rect(cell, PSD, left - 0.1, low - 0.1, right + 0.1, high + 0.1)
    else:
        rect(cell, NWELL, left - 0.31, low - 0.31, right + 0.31, height + 0.31)


# ---------------------------------------------------------------------------
# switch cells: channel and capacitors
# ---------------------------------------------------------------------------
def track_heights(tracks, bottom):
    return {net: bottom + index * TRACK_PITCH for index, line in enumerate(tracks) for net in line.split()}


def capacitor(cell, size, x, top, bottom, heights, side):
    """cap_cmim with its MIM's left edge at x, centred on its two tracks. The top plate reaches
    a Metal5 island on the side given (-1 left, 1 right). Returns the stacks as (net, x)."""
    layout = cell.layout()
    y = (heights[top] + heights[bottom] - size) / 2
    place(cell, kit_cell(layout, "cmim", f"cmim_{size}".replace(".", "p"), {"w": f"{size}u", "l": f"{size}u"}), x, y)

    edge = x if side < 0 else x + size
    island = edge + side * (BOTTOM + ISLAND_GAP + ISLAND / 2)
    level = heights[top]
    rect(cell, METAL5, island - ISLAND / 2, level - ISLAND / 2, island + ISLAND / 2, level + ISLAND / 2)
    rect(cell, TOPMETAL1, island + side * ISLAND / 2, level - ISLAND / 2, edge - side * 1.0, level + ISLAND / 2)
    vias(cell, TOPVIA1, island, level, 0.42, 0.84, 2, 2)
    plate = edge - side * 1.0
    return [(top, island), (bottom, plate)]


def caps_outward(cell, caps, start, direction, heights):
    """Capacitors in a line from start, islands facing the row. Returns the stacks and the far edge."""
    stacks, edge = [], start
    for size, top, bottom in caps:
        near = edge + direction * (ISLAND + ISLAND_GAP + BOTTOM)
        x = near if direction > 0 else near - size
        stacks += capacitor(cell, size, x, top, bottom, heights, -direction)
        edge = near + direction * (size + BOTTOM + CAP_GAP)
    return stacks, edge


def channel(cell, pins, stacks, heights, ports):
    """Metal2 risers from the pins and Metal4 stacks from above onto one Metal3 track a net.
    Returns {net: (x1, x2)} of the tracks."""
    spans = {}
    for net, x, y in pins:
        level = heights[net]
        vias(cell, VIA1, x, y, 0.19, 0)
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, level + 0.145)
        vias(cell, VIA2, x, level, 0.19, 0)
        spans.setdefault(net, []).append(x)
    for net, x in stacks:
        level = heights[net]
        vias(cell, VIA3, x, level, 0.19, 0)
        rect(cell, METAL4, x - 0.3, level - 0.3, x + 0.3, level + 0.3)
        vias(cell, VIA4, x, level, 0.19, 0)
        spans.setdefault(net, []).append(x)

    extents = {}
    for net, reach in spans.items():
        left, right = min(reach) - 0.2, max(max(reach) + 0.2, min(reach) + 1.0)
        rect(cell, METAL3, left, heights[net] - 0.12, right, heights[net] + 0.12)
        if net in ports:
            label(cell, METAL3, net, left + 0.1, heights[net])
        extents[net] = (left, right)
    return extents


def row_top(pins):
    return max(y for _, _, y in pins) + 0.145 + CHANNEL


def ports(name):
    """Pins of the subcircuit in spice/NAME.spice, to be labelled on their tracks."""
    for line in (ROOT / f"spice/{name}.spice").read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            return line.split()[2:]
    raise ValueError(f"spice/{name}.spice has no .subckt {name}")


# ---------------------------------------------------------------------------
# switch cells
# ---------------------------------------------------------------------------
def tgate(layout):
    cell = layout.create_cell("tgate")
    devices, pins = row(layout, "tgate_row", TGATE)
    place(cell, devices, 0, 0)
    channel(cell, pins, [], track_heights(TGATE_TRACKS, row_top(pins)), ports("tgate"))
    return cell


def bootswitch(layout):
    """The boost capacitor sits right of the row, next to xtop and xch on ctop."""
    cell = layout.create_cell("bootswitch")
    devices, pins = row(layout, "bootswitch_row", BOOTSWITCH)
    place(cell, devices, 0, 0)
    heights = track_heights(BOOTSWITCH_TRACKS, row_top(pins))
    stacks, _ = caps_outward(cell, [BOOST], devices.dbbox().right + CAP_GAP, 1, heights)
    extents = channel(cell, pins, stacks, heights, ports("bootswitch"))
    return cell, heights, extents


def cmfb(layout):
    """p half on the left, its mirror image on the right, capacitors outside both."""
    cell = layout.create_cell("cmfb")
    half, pins = row(layout, "cmfb_half", CMFB)
    box = half.dbbox()
    axis = box.right + 0.2
    mirror = db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))
    place(cell, half, 0, 0)
    cell.insert(db.DCellInstArray(half.cell_index(), mirror))
    pins += [(CMFB_MIRROR.get(net, net), 2 * axis - x, y) for net, x, y in pins]

    heights = track_heights(CMFB_TRACKS, row_top(pins))
    mirrored = [(size, CMFB_MIRROR.get(top, top), CMFB_MIRROR.get(bottom, bottom)) for size, top, bottom in CMFB_CAPS]
    left, _ = caps_outward(cell, CMFB_CAPS, box.left - CAP_GAP, -1, heights)
    right, _ = caps_outward(cell, mirrored, 2 * axis - box.left + CAP_GAP, 1, heights)
    extents = channel(cell, pins, left + right, heights, ports("cmfb"))
    return cell, heights, extents, axis


# ---------------------------------------------------------------------------
# pair, trim and summing-node switches
# ---------------------------------------------------------------------------
# Tgates read name, a, b, en and en_b, and are drawn as the two devices of TGATE
# inside the row, so that every pin rises straight into the cell's channel.
PAIR_TGATES = ["xs1o  outp b1p  c1g_p  c1o_b",
               "xs1i  vinp b1p  ving_p vin_b",
               "xs2ao outp b2ap c2g_p  c2o_b",
               "xs2ai vinp b2ap ving_p vin_b",
               "xs2bo outp b2bp c2g_p  c2o_b",
               "xs2bi vinp b2bp ving_p vin_b",
               "xsto  outp btp  c2g_p  c2o_b",
               "xsti  vinp btp  ving_p vin_b"]
PAIR_SWITCHES = ["xs2ar p 8 0.13 1  b2ap h1_b vrefp vdd",
                 "xs2br p 8 0.13 1  b2bp l1_b vrefp vdd",
                 "xs2an n 4 0.13 1  b2ap h0   vrefn vss",
                 "xs2bn n 4 0.13 1  b2bp l0   vrefn vss"]
PAIR_MIRROR = {"outp": "outn", "vinp": "vinn", "b1p": "b1n", "b2ap": "b2an", "b2bp": "b2bn", "btp": "btn",
               "c1g_p": "c1g_n", "c2g_p": "c2g_n", "ving_p": "ving_n",
               "h1_b": "h0_b", "h0": "h1", "l1_b": "l0_b", "l0": "l1"}
# Each p net shares its track with its n twin, split at the axis, except b2bp and b2bn, whose
# array columns lie on the other side.
PAIR_TRACKS = ["b2ap b2an", "b2bp", "b2bn", "b1p b1n", "btp btn", "outp outn", "vinp vinn",
               "c1g_p c1g_n", "c2g_p c2g_n", "ving_p ving_n", "h1_b h0_b", "h0 h1", "l1_b l0_b", "l0 l1",
               "vss", "vdd", "vrefn", "vrefp", "c1o_b", "c2o_b", "vin_b"]

# one side of one pair, the n sides are mirrored
TRIM_TGATES = ["xsu0 bt u0 trim0 trim0_b",
               "xsu1 bt u1 trim1 trim1_b",
               "xsu2 bt u2 trim2 trim2_b",
               "xsu3 bt u3 trim3 trim3_b"]
TRIM_SWITCHES = ["xstz n 1   0.13 1  bt g2      vrefn vss",
                 "xzu0 n 0.5 0.13 1  u0 trim0_b vrefn vss",
                 "xzu1 n 0.5 0.13 1  u1 trim1_b vrefn vss",
                 "xzu2 n 0.5 0.13 1  u2 trim2_b vrefn vss",
                 "xzu3 n 0.5 0.13 1  u3 trim3_b vrefn vss"]
TRIM_TRACKS = ["vss", "vdd", "trim0_b", "trim1_b", "trim2_b", "trim3_b", "trim0", "trim1", "trim2", "trim3",
               "vrefn", "g2", "bt", "u0", "u1", "u2", "u3"]

# top-plate switches of both pairs, from tp_b up to tp_a once turned
SUMMING = ["xtcpb n 3 0.13 1  tp_b topcm_b  vcmi vss",
           "xtapb n 6 0.13 1  tp_b topamp_b xp   vss",
           "xtcnb n 3 0.13 1  tn_b topcm_b  vcmi vss",
           "xtanb n 6 0.13 1  tn_b topamp_b xn   vss",
           "xtcna n 3 0.13 1  tn_a topcm_a  vcmi vss",
           "xtana n 6 0.13 1  tn_a topamp_a xn   vss",
           "xtcpa n 3 0.13 1  tp_a topcm_a  vcmi vss",
           "xtapa n 6 0.13 1  tp_a topamp_a xp   vss"]
SUMMING_TRACKS = ["vss", "xp", "xn", "vcmi", "topcm_a", "topamp_a", "topcm_b", "topamp_b",
                  "tp_b", "tn_b", "tn_a", "tp_a"]


def tgate_devices(line):
    name, a, b, en, en_b = line.split()
    nets = {"a": a, "b": b, "en": en, "en_b": en_b}
    devices = []
    for device in TGATE:
        part, kind, w, l, fingers, *terminals = device.split()
        devices.append(" ".join([name + part[1:], kind, w, l, fingers] + [nets.get(t, t) for t in terminals]))
    return devices


def by_kind(devices, first):
    return sorted(devices, key=lambda line: line.split()[1] != first)


def pair_switches(layout):
    """p half left of the axis, n half mirrored right of it, the NMOS groups meeting at the axis."""
    cell = layout.create_cell("pair_switches")
    devices = by_kind(PAIR_SWITCHES + [d for line in PAIR_TGATES for d in tgate_devices(line)], "p")
    half, pins = row(layout, "pair_half", devices)
    axis = half.dbbox().right + 0.2
    place(cell, half, 0, 0)
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))))
    pins += [(PAIR_MIRROR.get(net, net), 2 * axis - x, y) for net, x, y in pins]
    heights = track_heights(PAIR_TRACKS, row_top(pins))
    extents = channel(cell, pins, [], heights, ())
    return cell, heights, extents, axis


def trim_switches(layout):
    cell = layout.create_cell("trim_switches")
    devices = by_kind(TRIM_SWITCHES + [d for line in TRIM_TGATES for d in tgate_devices(line)], "n")
    body, pins = row(layout, "trim_row", devices)
    place(cell, body, 0, 0)
    heights = track_heights(TRIM_TRACKS, row_top(pins))
    return cell, heights, channel(cell, pins, [], heights, ())


def summing_switches(layout):
    cell = layout.create_cell("summing_switches")
    body, pins = row(layout, "summing_row", SUMMING)
    place(cell, body, 0, 0)
    heights = track_heights(SUMMING_TRACKS, row_top(pins))
    return cell, heights, channel(cell, pins, [], heights, ())


def unlabelled(cell, name):
    """Copy of a labelled cell without its texts, so that the core's nets are named only in the top cell."""
    layout = cell.layout()
    copy = layout.create_cell(name)
    copy.copy_shapes(cell)
    for instance in cell.each_inst():
        copy.insert(instance.cell_inst)
    for layer in TEXT.values():
        copy.shapes(layout.layer(*layer)).clear()
    return copy


# ---------------------------------------------------------------------------
# core: wiring in the top cell, checked net against net as it is drawn
# ---------------------------------------------------------------------------
WIDTH    = {METAL3: 0.24, METAL4: 0.28}
SPACE    = 0.21
CENTRE   = (5 * PITCH_X + LARGE) / 2      # axis of the array
GAP      = 2.0                            # between stacked cells

# vertical Metal4 lanes left of the array, joining the pair cells, the bootswitches and the trim band
LEFT_LANES  = ["vss", "vdd", "vrefn", "vrefp", "btp_a", "btp_b"]
LEFT_X      = -6.0
# and right of it, down to the summing-node switches and the OTA
RIGHT_LANES = ["vdd", "outp", "btn_a", "btn_b", "outn", "vss"]
RIGHT_X     = 204.9
LANE_PITCH  = 1.6          # wide, to keep the long lanes off each other

# array bottom-plate tracks carried up into the pair cells: (row, column) and the cell tracks they take
RISERS = {(0, 0): [("a", "b1p")],
          (0, 3): [("a", "b1n")],
          (1, 1): [("a", "b2ap")], (2, 1): [("a", "b2bn")], (1, 2): [("a", "b2an")], (2, 2): [("a", "b2bp")],
          (1, 0): [("b", "b2ap")], (2, 0): [("b", "b2bn")], (1, 3): [("b", "b2an")], (2, 3): [("b", "b2bp")],
          (0, 1): [("b", "outp"), ("b", "b1p"), ("b", "vinp"), ("a", "outp")],
          (0, 2): [("b", "outn"), ("b", "b1n"), ("b", "vinn"), ("a", "outn")]}

# bootswitch couples (xbc1ap and xbc1an, and so on), p left and its mirror right, from the pair
# cells upwards: en, en_b, the pair whose cell they drive, and its tracks for en_b and the p gate
COUPLES = [("c1o_a", "c1o_a_b", "a", "c1o_b", "c1g_p"),
           ("c2o_a", "c2o_a_b", "a", "c2o_b", "c2g_p"),
           ("c2o_b", "c2o_b_b", "b", "c2o_b", "c2g_p"),
           ("vin_a", "vin_a_b", "a", "vin_b", "ving_p")]
COUPLE_SIGNALS = {"c1o_a": ("outp", "outn"), "c2o_a": ("outp", "outn"), "c2o_b": ("outp", "outn"),
                  "vin_a": ("vinp", "vinn")}
COUPLE_DROPS = 50.0        # first Metal4 drop of the p bootswitches, clear of the array's risers
DROP_PITCH   = 0.7

# pair cell tracks and the core's net they take, where the two pairs differ
PAIR_NETS = {"a": {"b1p": "b1p_a", "b1n": "b1n_a", "btp": "btp_a", "btn": "btn_a",
                   "c1o_b": "c1o_a_b", "c2o_b": "c2o_a_b", "vin_b": "vin_a_b",
                   "c1g_p": "c1g_ap", "c1g_n": "c1g_an", "c2g_p": "c2g_ap", "c2g_n": "c2g_an",
                   "ving_p": "ving_ap", "ving_n": "ving_an"},
             "b": {"b1p": "outp", "b1n": "outn", "vinp": "outp", "vinn": "outn", "btp": "btp_b", "btn": "btn_b",
                   "c1o_b": "vdd", "c2o_b": "c2o_b_b", "vin_b": "vdd",
                   "c1g_p": "vss", "c1g_n": "vss", "c2g_p": "c2g_bp", "c2g_n": "c2g_bn",
                   "ving_p": "vss", "ving_n": "vss"}}
for pair in "ab":
    for net in ("h1", "h1_b", "h0", "h0_b", "l1", "l1_b", "l0", "l0_b", "b2ap", "b2an", "b2bp", "b2bn"):
        PAIR_NETS[pair][net] = f"{net}_{pair}"
    for net in ("h1_b", "h0_b", "l1_b", "l0_b"):
        PAIR_NETS[pair][net] = f"{net[:-2]}_{pair}_b"
PAIR_LANES = {"a": ["vss", "vdd", "vrefn", "vrefp", "btp", "btn"],
              "b": ["vss", "vdd", "vrefn", "vrefp", "btp", "btn", "c1o_b", "vin_b"]}
PAIR_GROUNDED = {"c1g_p": 60.0, "ving_p": 61.0}      # pair B's idle gates, jumpered to vss in Metal4
PAIR_PORTS = {"a": ["vinp", "vinn", "vrefp", "vrefn", "vdd", "vss", "c1o_b", "c2o_b", "vin_b",
                    "h1", "h1_b", "h0", "h0_b", "l1", "l1_b", "l0", "l0_b"],
              "b": ["c2o_b", "h1", "h1_b", "h0", "h0_b", "l1", "l1_b", "l0", "l0_b"]}

# trim cells in a row under the trim groups, and the band of Metal3 lines below them
TRIM_CELLS  = [("p_a", 1), ("p_b", 1), ("n_b", -1), ("n_a", -1)]    # side and orientation
TRIM_PITCH_CELLS = 43.0
TRIM_BAND   = ["btp_a", "btn_a", "btp_b", "btn_b", "vrefn", "vdd", "vss", "g2_a", "g2_b",
               "trim0", "trim1", "trim2", "trim3", "trim0_b", "trim1_b", "trim2_b", "trim3_b"]
TRIM_DROPS  = ["bt", "g2", "vrefn", "vdd", "vss", "trim0", "trim1", "trim2", "trim3",
               "trim0_b", "trim1_b", "trim2_b", "trim3_b"]

# right of the array: summing-node switches turned by 90 degrees, then the OTA turned by 90
# degrees with its axis between xp and xn, then the turned CMFB on the same axis
SUMMING_X   = 215.0        # tp_a track
OTA_X       = 232.0        # left edge, the input pair's side
OTA_LEFT    = {"xp": -10.1, "xn": -15.1}
OTA_AXIS    = (OTA_LEFT["xp"] + OTA_LEFT["xn"]) / 2
OTA_INPUTS  = {"xp": "inn", "xn": "inp"}
CMFB_X      = 282.0        # left edge, the tracks' side

# Metal4 across the OTA, as net, y and the band of the OTA track it lands on. The outputs and
# rails come from their lanes in Metal3 and rise at LANE_RISE. Both outputs enter above the
# summing-node switches, so that their lanes end level. The links to the CMFB stay within its
# row, because its capacitor stacks carry Metal4 pads on the same tracks.
LANE_RISE   = 231.0
OTA_ENTRIES = [("outp", OTA_AXIS + 11.2, "high"),
               ("outn", OTA_AXIS + 13.2, "high"),
               ("vdd",  OTA_AXIS - 30.0, "high"),
               ("vss",  OTA_AXIS - 31.0, "low")]
CMFB_LINKS  = [("outp", OTA_AXIS - 9.36, "low"),
               ("outn", OTA_AXIS + 9.36, "low"),
               ("cmc",  OTA_AXIS, "low"),
               ("vdd",  OTA_AXIS + 6.0, "high"),
               ("vss",  OTA_AXIS - 6.0, "low")]
OTA_BIAS    = [("vbp", "high"), ("vbpc", "high"), ("vbnc", "low")]
BIAS_TAP    = OTA_AXIS - 65.0      # within the vbpc and vbnc tracks
CMFB_PORTS  = ["vocm", "vbn", "ph1", "ph1_b", "ph2", "ph2_b"]
RING_TAP_Y  = 60.0         # array's vss ring to its lane


class Wires:
    """Metal3 and Metal4 in the top cell, each shape kept with its net to catch shorts and spacing."""

    def __init__(self, top):
        self.top = top
        self.shapes = {METAL3: [], METAL4: []}

    def keep(self, layer, net, box):
        self.shapes[layer].append((net, box))

    def line(self, layer, net, x1, y1, x2, y2, width=None):
        half = (width or WIDTH[layer]) / 2
        if y1 == y2:
            box = db.DBox(min(x1, x2) - 0.2, y1 - half, max(x1, x2) + 0.2, y1 + half)
        else:
            box = db.DBox(x1 - half, min(y1, y2) - 0.2, x1 + half, max(y1, y2) + 0.2)
        rect(self.top, layer, box.left, box.bottom, box.right, box.top)
        self.keep(layer, net, box)

    def via3(self, x, y):
        vias(self.top, VIA3, x, y, 0.19, 0)

    def riser(self, net, x, y1, y2, stops=()):
        """Metal4 from y1 to y2 with a Via3 at both ends and at every stop."""
        self.line(METAL4, net, x, y1, x, y2)
        for y in {y1, y2, *stops}:
            self.via3(x, y)

    def port(self, layer, net, x, y):
        label(self.top, layer, net, x, y)

    def check(self):
        for layer, shapes in self.shapes.items():
            ordered = sorted(shapes, key=lambda item: item[1].left)
            for index, (net, box) in enumerate(ordered):
                for other, near in ordered[index + 1:]:
                    if near.left - box.right >= SPACE:
                        break
                    if other == net:
                        continue
                    dx = max(0, near.left - box.right, box.left - near.right)
                    dy = max(0, near.bottom - box.top, box.bottom - near.top)
                    if dx < SPACE and dy < SPACE:
                        raise ValueError(f"layer {layer}: {net} at {box} against {other} at {near}")


class Placed:
    """A cell placed in the top cell with its tracks in top coordinates, as {net: (y, x1, x2)}."""

    def __init__(self, wires, cell, trans, heights, extents, nets=None):
        wires.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.wires, self.nets = wires, nets or {}
        self.tracks = {}
        for net, (x1, x2) in extents.items():
            a, b = trans * db.DPoint(x1, heights[net]), trans * db.DPoint(x2, heights[net])
            self.tracks[net] = (a, b)
            box = db.DBox(a, b).enlarged(db.DVector(0, 0.12) if a.y == b.y else db.DVector(0.12, 0))
            wires.keep(METAL3, self.net(net), box)
        self.box = trans * cell.dbbox()

    def net(self, local):
        return self.nets.get(local, local)

    def y(self, net):
        return self.tracks[net][0].y

    def column(self, net, y):
        """Via3 on a vertical track at y, the track drawn out to y where it stops short."""
        a, b = self.tracks[net]
        low, high = min(a.y, b.y), max(a.y, b.y)
        if y < low + 0.2 or y > high - 0.2:
            self.wires.line(METAL3, self.net(net), a.x, min(y, low + 0.2), a.x, max(y, high - 0.2))
        self.wires.via3(a.x, y)
        return a.x

    def tap(self, net, x):
        """Via3 on a horizontal track at x, the track drawn out to x where it stops short."""
        a, b = self.tracks[net]
        left, right = min(a.x, b.x), max(a.x, b.x)
        if x < left + 0.2 or x > right - 0.2:
            self.wires.line(METAL3, self.net(net), min(x, left + 0.2), a.y, max(x, right - 0.2), a.y)
        self.wires.via3(x, a.y)
        return a.y


def bottom_track(row, column):
    return (column + 1) * PITCH_X + LARGE / 2 + (row - 1.5) * 2.5


def core(layout, top, bus_end, bootswitch_core, cmfb_core, ota_cell):
    wires = Wires(top)
    lanes = {}                       # (side, net): [x, Metal3 arrivals, Metal4 arrivals]
    for index, net in enumerate(LEFT_LANES):
        lanes["left", net] = [LEFT_X - index * LANE_PITCH, [], []]
    for index, net in enumerate(RIGHT_LANES):
        lanes["right", net] = [RIGHT_X + index * LANE_PITCH, [], []]

    def to_lane(side, net, y, x_from):
        x = lanes[side, net][0]
        wires.line(METAL3, net, x_from, y, x, y)
        lanes[side, net][1].append(y)

    # pair cells, B over the array and A over B
    ceiling = 5 * PITCH_Y + LARGE + BOTTOM + RING + CLEAR + 2 * len(C1_NETS) + 1
    pair_cell, heights, extents, axis = pair_switches(layout)
    pairs, bottom = {}, ceiling + 3.0
    for pair in "ba":
        trans = db.DTrans(CENTRE - axis, bottom - pair_cell.dbbox().bottom)
        pairs[pair] = Placed(wires, pair_cell, trans, heights, extents, PAIR_NETS[pair])
        bottom = pairs[pair].box.top + GAP

    # bottom-plate risers from the array
    for (row_index, column), targets in RISERS.items():
        x = bottom_track(row_index, column)
        stops = [pairs[pair].tap(net, x) for pair, net in targets]
        wires.line(METAL4, pairs[targets[0][0]].net(targets[0][1]), x, ceiling - 0.5, x, max(stops))
        for y in stops:
            wires.via3(x, y)

    # pair tracks out to the left lanes, and the ports
    for pair, cell in pairs.items():
        for net in PAIR_LANES[pair]:
            a, b = cell.tracks[net]
            if ("left", cell.net(net)) in lanes:
                to_lane("left", cell.net(net), a.y, min(a.x, b.x))
            else:
                to_lane("right", cell.net(net), a.y, max(a.x, b.x))
        for net in PAIR_PORTS[pair]:
            a, b = cell.tracks[net]
            wires.port(METAL3, cell.net(net), min(a.x, b.x) + 0.3, a.y)

    for net, x in PAIR_GROUNDED.items():
        for local, position in ((net, x), (PAIR_MIRROR[net], 2 * CENTRE - x)):
            wires.riser("vss", position, pairs["b"].tap(local, position), pairs["b"].tap("vss", position))

    # bootswitch couples over pair A
    boot, boot_heights, boot_extents = bootswitch_core
    width = boot.dbbox().right
    bottom = pairs["a"].box.top + GAP
    for index, (en, en_b, pair, en_b_track, gate_p) in enumerate(COUPLES):
        dy = bottom - boot.dbbox().bottom
        left = CENTRE - GAP / 2 - width
        sig_p, sig_n = COUPLE_SIGNALS[en]
        p = Placed(wires, boot, db.DTrans(left, dy), boot_heights, boot_extents,
                   {"en": en, "en_b": en_b, "sig": sig_p, "gate": PAIR_NETS[pair][gate_p]})
        n = Placed(wires, boot, db.DTrans(db.DTrans.M90, db.DVector(2 * CENTRE - left, dy)), boot_heights,
                   boot_extents, {"en": en, "en_b": en_b, "sig": sig_n, "gate": PAIR_NETS[pair][PAIR_MIRROR[gate_p]]})

        # en, en_b and the rails run across the couple
        for net in ("en", "en_b", "vdd", "vss"):
            x1 = max(p.tracks[net][0].x, p.tracks[net][1].x)
            x2 = min(n.tracks[net][0].x, n.tracks[net][1].x)
            wires.line(METAL3, p.net(net), x1 - 0.2, p.y(net), x2 + 0.2, p.y(net))
        for net in ("vdd", "vss"):
            a, b = p.tracks[net]
            to_lane("left", net, a.y, min(a.x, b.x))
        a, b = p.tracks["en"]
        wires.port(METAL3, en, min(a.x, b.x) + 0.3, a.y)

        # drops onto the pair cells: sig, gate and en_b from the p side, sig and gate from the n side
        for slot, (local, cell_net) in enumerate((("sig", sig_p), ("gate", gate_p), ("en_b", en_b_track))):
            x = COUPLE_DROPS + (3 * index + slot) * DROP_PITCH
            target = pairs["a"] if local == "sig" else pairs[pair]
            wires.riser(p.net(local), x, target.tap(cell_net, x), p.tap(local, x))
            if local != "en_b":
                mirrored = 2 * CENTRE - x
                cell_net = PAIR_MIRROR[cell_net] if local == "gate" else sig_n
                target = pairs["a"] if local == "sig" else pairs[pair]
                wires.riser(n.net(local), mirrored, target.tap(cell_net, mirrored), n.tap(local, mirrored))
        bottom = p.box.top + GAP / 2

    # trim cells under the trim groups
    trim_cell, trim_heights, trim_extents = trim_switches(layout)
    rows = bus_rows()
    floor = min(low for low, _ in rows.values()) - CLEAR - BOTTOM - (4 * TRIM_PITCH + TRIM) - BOTTOM - 1.6
    top_edge = floor - 4.8 - GAP
    band_top = None
    trims = []
    for index, (suffix, orientation) in enumerate(TRIM_CELLS):
        centre = CENTRE + (index - 1.5) * TRIM_PITCH_CELLS
        box = trim_cell.dbbox()
        dy = top_edge - box.top
        if orientation > 0:
            trans = db.DTrans(centre - box.center().x, dy)
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(centre + box.center().x, dy))
        nets = {"bt": "bt" + suffix, "g2": f"g2_{suffix[-1]}"}
        nets.update({f"u{w}": f"u{w}{suffix}" for w in range(4)})
        cell = Placed(wires, trim_cell, trans, trim_heights, trim_extents, nets)
        trims.append((suffix, orientation, cell))
        band_top = cell.box.bottom - GAP if band_top is None else min(band_top, cell.box.bottom - GAP)

        # trim unit buses of the group above
        group_x0 = (TRIM_SIDES.index(suffix) + 1) * PITCH_X + LARGE / 2 - (6 * TRIM_PITCH + TRIM) / 2
        for weight in range(4):
            x = group_x0 + (weight + 1) * TRIM_PITCH + TRIM / 2 + 1.85
            wires.riser(f"u{weight}{suffix}", x, cell.tap(f"u{weight}", x), floor - 1.2 * weight - 0.3)

    band = {net: band_top - index * 0.5 for index, net in enumerate(TRIM_BAND)}
    reach = {net: [] for net in TRIM_BAND}
    for suffix, orientation, cell in trims:
        a, b = cell.tracks["vss"]
        start = min(a.x, b.x) + 0.5 if orientation > 0 else max(a.x, b.x) - 0.5
        for slot, local in enumerate(TRIM_DROPS):
            x = start + orientation * slot * DROP_PITCH
            net = cell.net(local)
            wires.riser(net, x, band[net], cell.tap(local, x))
            reach[net].append(x)
    for net, y in band.items():
        xs = reach[net]
        if ("left", net) in lanes:
            to_lane("left", net, y, max(xs))
        else:
            wires.line(METAL3, net, min(xs), y, max(xs), y)
            wires.port(METAL3, net, min(xs), y)
        if ("right", net) in lanes:
            to_lane("right", net, y, min(xs))

    # array's vss ring to its lane
    rect(top, METAL4, -BOTTOM - RING / 2 - 0.6, RING_TAP_Y - 0.6, -BOTTOM - RING / 2 + 0.6, RING_TAP_Y + 0.6)
    vias(top, VIA4, -BOTTOM - RING / 2, RING_TAP_Y, 0.19, 0.5, 2, 2)
    wires.keep(METAL4, "vss", db.DBox(-BOTTOM - RING / 2 - 0.6, RING_TAP_Y - 0.6, -BOTTOM - RING / 2 + 0.6, RING_TAP_Y + 0.6))
    wires.via3(-BOTTOM - RING / 2, RING_TAP_Y)
    to_lane("left", "vss", RING_TAP_Y, -BOTTOM - RING / 2)

    # outputs from the C1 buses to the right lanes
    for index, net in enumerate(C1_NETS):
        if net in ("outp", "outn"):
            to_lane("right", net, ceiling - 2 * len(C1_NETS) - 1 + 2 * index + 0.5, CENTRE)

    # summing-node switches, turned so that the buses cross their tracks
    summing_cell, summing_heights, summing_extents = summing_switches(layout)
    length = summing_cell.dbbox().width()
    trans = db.DTrans(db.DTrans.R90, db.DVector(SUMMING_X + summing_heights["tp_a"],
                                                 (rows["tp_a"][1] + rows["tp_b"][0]) / 2 - length / 2))
    summing = Placed(wires, summing_cell, trans, summing_heights, summing_extents)
    column = summing.column

    for net, (low, high) in rows.items():
        y = (low + high) / 2
        x = column(net, y)
        rect(top, TOPMETAL1, bus_end - 1.0, low, x + 1.2, high)
        rect(top, METAL5, x - 1.2, y - 0.8, x + 1.2, y + 0.8)
        vias(top, TOPVIA1, x, y, 0.42, 0.84, 2, 1)
        vias(top, VIA4, x, y, 0.19, 0)
        rect(top, METAL4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        wires.keep(METAL4, net, db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))

    # OTA turned beside the summing-node switches
    ota_body, ota_tracks = ota_cell
    box = ota_body.dbbox()
    trans = db.DTrans(db.DTrans.R90, db.DVector(OTA_X + box.top, OTA_AXIS - box.center().x))
    top.insert(db.DCellInstArray(ota_body.cell_index(), trans))
    turned, inputs, pins = {}, {local: net for net, local in OTA_INPUTS.items()}, ports("ota")
    for band, local, track in ota_tracks:
        net = inputs.get(local, local if local in pins else "ota." + local)
        placed = trans * track
        wires.keep(METAL3, net, placed)
        turned.setdefault((band, local), []).append(placed)

    def drop(band, local, y):
        """Via3 on the OTA's turned track at y, which must lie on it."""
        for placed in turned[band, local]:
            if placed.bottom + 0.2 <= y <= placed.top - 0.2:
                wires.via3(placed.center().x, y)
                return placed.center().x
        raise ValueError(f"OTA track {band} {local} does not reach y = {y}")

    for net, y in OTA_LEFT.items():
        x = column(net, y)
        end = drop("high", OTA_INPUTS[net], y)
        wires.line(METAL4, net, x, y, end, y)
        wires.port(METAL4, net, x + 0.5, y)
    for net in ("vcmi", "topcm_a", "topamp_a", "topcm_b", "topamp_b"):
        a, b = summing.tracks[net]
        wires.port(METAL3, net, a.x, (a.y + b.y) / 2)
    y = -20.1
    x = column("vss", y)
    wires.line(METAL4, "vss", lanes["right", "vss"][0], y, x, y)
    lanes["right", "vss"][2].append(y)

    # outputs and rails from the lanes across the OTA
    for net, y, band in OTA_ENTRIES:
        to_lane("right", net, y, LANE_RISE)
        wires.via3(LANE_RISE, y)
        wires.line(METAL4, net, LANE_RISE, y, drop(band, net, y), y)

    # CMFB beside the OTA, on its axis
    cmfb_body, cmfb_heights, cmfb_extents, cmfb_axis = cmfb_core
    box = cmfb_body.dbbox()
    cmfb = Placed(wires, cmfb_body, db.DTrans(db.DTrans.R90, db.DVector(CMFB_X + box.top, OTA_AXIS - cmfb_axis)),
                  cmfb_heights, cmfb_extents)
    for net, y, band in CMFB_LINKS:
        wires.line(METAL4, net, drop(band, net, y), y, cmfb.column(net, y), y)
    wires.port(METAL4, "cmc", CMFB_X - 1.0, OTA_AXIS)
    for net in CMFB_PORTS:
        a, b = cmfb.tracks[net]
        wires.port(METAL3, net, a.x, min(a.y, b.y) + 0.3)

    # bias stubs out of the OTA's lower end
    bottom = OTA_AXIS - ota_body.dbbox().width() / 2 - 1.0
    for net, band in OTA_BIAS:
        x = drop(band, net, BIAS_TAP)
        wires.line(METAL4, net, x, BIAS_TAP, x, bottom)
        wires.port(METAL4, net, x, bottom + 0.2)

    # lanes
    for (side, net), (x, ys, joins) in lanes.items():
        if ys:
            wires.line(METAL4, net, x, min(ys + joins), x, max(ys + joins))
            for y in ys:
                wires.via3(x, y)
    wires.check()


# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------
def twin(net):
    pairs = {**OTA_TWINS, **{p: n for n, p in OTA_TWINS.items()}}
    return pairs.get(net, net)


def device_right(cell):
    return max(box.right for box in boxes(cell, ACTIV) if box.bottom > TIE_Y[1])


def place_half(cell, parts, axis, turned, base=0):
    """Parts of a half row at their x and their mirror images. Returns the pins of both,
    the twins swapped on the right."""
    pins = []
    for part, x, part_pins in parts:
        if turned:
            left = db.DTrans(db.DTrans.M0, db.DVector(x, base))
            right = db.DTrans(db.DTrans.R180, db.DVector(2 * axis - x, base))
        else:
            left = db.DTrans(db.DVector(x, 0))
            right = db.DTrans(db.DTrans.M90, db.DVector(2 * axis - x, 0))
        for trans, rename in ((left, str), (right, twin)):
            cell.insert(db.DCellInstArray(part.cell_index(), trans))
            for net, px, py in part_pins:
                point = trans * db.DPoint(px, py)
                pins.append((rename(net), point.x, point.y))
    return pins


def band_levels(bottom):
    """{(band, net): (centre, width)} of the OTA's tracks, and the top of the channel.
    A net listed without its twin shares its track with it."""
    levels, y = {}, bottom
    for band, tracks in OTA_BANDS.items():
        for net, width in tracks:
            levels[band, net] = (y + width / 2, width)
            y += width + TRACK_GAP
        y += BAND_GAP - TRACK_GAP
    for band, net in list(levels):
        levels.setdefault((band, twin(net)), levels[band, net])
    return levels, y - BAND_GAP


def jumper(cell, levels, spans, net, x, bands):
    """Metal2 from a net's track in one band to its track in another, Via2 rows as wide as each."""
    ends = []
    for band in bands:
        centre, width = levels[band, net]
        rows = max(1, int((width - 0.29) / 0.41) + 1)
        vias(cell, VIA2, x, centre, 0.19, 0.41, 2, rows)
        ends += [centre - (rows - 1) * 0.205 - 0.145, centre + (rows - 1) * 0.205 + 0.145]
        spans[band, net] += [x - 0.2, x + 0.2]
    rect(cell, METAL2, x - JUMPER / 2, min(ends), x + JUMPER / 2, max(ends))


def ota_channel(cell, pins, levels, axis):
    """Metal2 risers from the pins, given as {band: [(net, x, y)]}, onto Metal3 tracks.
    Returns the tracks as (band, net, box)."""
    spans = {}
    for band, band_pins in pins.items():
        for net, x, y in band_pins:
            level = levels[band, net][0]
            vias(cell, VIA1, x, y, 0.19, 0)
            rect(cell, METAL2, x - 0.1, min(y, level) - 0.145, x + 0.1, max(y, level) + 0.145)
            vias(cell, VIA2, x, level, 0.19, 0)
            spans.setdefault((band, net), []).append(x)

    outer = min(x for band_pins in pins.values() for _, x, _ in band_pins) - 0.1 - TRACK_GAP - JUMPER / 2
    for net, offset in OTA_AXIS_JUMPERS:
        jumper(cell, levels, spans, net, axis - offset, ("low", "high"))
        jumper(cell, levels, spans, twin(net), axis + offset, ("low", "high"))
    for net, offset in OTA_END_JUMPERS:
        jumper(cell, levels, spans, net, outer - offset, ("low", "high"))
        jumper(cell, levels, spans, twin(net), 2 * axis - outer + offset, ("low", "high"))

    # The low band's vdd and vbp stop short of the axis, because the high band joins the halves.
    tracks = []
    for (band, net), reach in spans.items():
        centre, width = levels[band, net]
        split = band == "low" and net in dict(OTA_END_JUMPERS)
        sides = [[x for x in reach if x < axis], [x for x in reach if x > axis]] if split else [reach]
        for side in sides:
            rect(cell, METAL3, min(side) - 0.2, centre - width / 2, max(side) + 0.2, centre + width / 2)
            tracks.append((band, net, db.DBox(min(side) - 0.2, centre - width / 2, max(side) + 0.2, centre + width / 2)))

    names, labelled = ports("ota"), set()
    for (band, net), reach in sorted(spans.items()):
        if net in names and net not in labelled:
            label(cell, METAL3, net, min(reach), levels[band, net][0])
            labelled.add(net)
    return tracks


def ota(layout):
    """Boosters and NMOS below the channel; sources, PMOS cascodes, tail and pair turned
    over above it. Both levels are mirrored about one axis through the pair."""
    cell = layout.create_cell("ota")
    lower, lower_pins = row(layout, "ota_lower", OTA_BOOSTER + OTA_NMOS)
    upper, upper_pins = row(layout, "ota_upper", OTA_SOURCES + OTA_PMOS)
    pair, pair_pins = row(layout, "ota_pair", OTA_PAIR)

    # wells of other nets WELL_GAP apart, axis past the pair
    pair_x = upper.dbbox().right + WELL_GAP - pair.dbbox().left
    axis = pair_x + device_right(pair) + AXIS_GAP / 2
    lower_x = axis - AXIS_GAP / 2 - device_right(lower)

    pins = {"low": place_half(cell, [(lower, lower_x, lower_pins)], axis, False)}
    bottom = max(y for _, _, y in pins["low"]) + 0.145 + CHANNEL
    levels, top = band_levels(bottom)

    reach = max(y for _, _, y in upper_pins + pair_pins) + 0.145
    pins["high"] = place_half(cell, [(upper, 0, upper_pins), (pair, pair_x, pair_pins)], axis, True,
                              top + CHANNEL + reach)
    return cell, ota_channel(cell, pins, levels, axis)


# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
def main():
    layout = db.Layout()
    layout.dbu = 0.001
    units = unit_cells(layout)
    top = layout.create_cell("mdac_core")

    sites = main_array(top, units["cmim_large"])
    bus_end = top_plates(top, sites)
    bottom_plates(top, sites)
    rings = [trim_group(top, units["cmim_trim"], (column + 1) * PITCH_X + LARGE / 2, suffix)
             for column, suffix in enumerate(TRIM_SIDES)]
    tie_rings(top, rings)

    boot, boot_heights, boot_extents = bootswitch(layout)
    amplifier, cmfb_heights, cmfb_extents, cmfb_axis = cmfb(layout)
    ota_body, ota_tracks = ota(layout)
    core(layout, top, bus_end, (unlabelled(boot, "bootswitch_core"), boot_heights, boot_extents),
         (unlabelled(amplifier, "cmfb_core"), cmfb_heights, cmfb_extents, cmfb_axis), (ota_body, ota_tracks))
    cells = [top, tgate(layout), boot, amplifier, ota_body]

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    for cell in cells:
        print(f"{OUTPUT}: {cell.name} {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
