# ---------------------------------------------------------------------------
# test_layout_tables.py : layout device tables against the schematics
# ---------------------------------------------------------------------------
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import mdac_core  # noqa: E402

KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def device(line, rename=str, prefix=""):
    """(name, (kind, w, l, {drain, source}, gate, bulk)) of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in KINDS:
        return None
    drain, gate, source, bulk = (rename(net) for net in words[1:5])
    values = dict(word.split("=") for word in words[6:])
    w, l = (float(values[key].rstrip("u")) for key in ("w", "l"))
    return prefix + words[0], (KINDS[words[5]], round(w, 3), l, frozenset((drain, source)), gate, bulk)


def subcircuits(name):
    """{subcircuit: (pins, lines)} of spice/NAME.spice."""
    text = (ROOT / f"spice/{name}.spice").read_text().replace("\n+", " ")
    return {match.group(1): (match.group(2).split(), match.group(3).splitlines())
            for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S)}


def schematic(name, instances=None):
    """{device: (kind, w, l, {drain, source}, gate, bulk)} of spice/NAME.spice, flattened one
    level through INSTANCES, which give each instance's device prefix and internal net suffix."""
    circuits = subcircuits(name)
    found = []
    for line in circuits[name][1]:
        words = line.split()
        if words and words[0] in (instances or {}):
            pins, body = circuits[words[-1]]
            prefix, suffix = instances[words[0]]
            nets = dict(zip(pins, words[1:-1]))
            found += [device(inner, lambda net: nets.get(net, net + suffix), prefix) for inner in body]
        else:
            found.append(device(line))
    return dict(item for item in found if item)


def drawn(table, rename=None):
    """The same from a layout table, with the nets of a mirrored half renamed."""
    rename = rename or {}
    widths, shapes = Counter(), {}
    for line in table:
        name, kind, w, l, _, drain, gate, source, bulk = line.split()
        drain, gate, source, bulk = (rename.get(net, net) for net in (drain, gate, source, bulk))
        shapes.setdefault(name, set()).add((kind, float(l), frozenset((drain, source)), gate, bulk))
        widths[name] += float(w)
    return widths, shapes


def check(name, halves, instances=None):
    want = schematic(name, instances)
    widths, shapes = Counter(), {}
    for table, rename in halves:
        half_widths, half_shapes = drawn(table, rename)
        widths.update(half_widths)
        for device, found in half_shapes.items():
            shapes.setdefault(device, set()).update(found)
    assert set(shapes) == set(want)
    for device, (kind, w, l, ends, gate, bulk) in want.items():
        assert shapes[device] == {(kind, l, ends, gate, bulk)}, device
        assert round(widths[device], 3) == w, device


def twins(pairs):
    return {**pairs, **{b: a for a, b in pairs.items()}}


def mirrored(table, pairs):
    """The other half's devices: twin nets, and the twin device names of the schematic."""
    names = twins(pairs)
    return [" ".join([names.get(line.split()[0], line.split()[0])] + line.split()[1:]) for line in table]


def test_tgate_table():
    check("tgate", [(mdac_core.TGATE, None)])


def test_bootswitch_table():
    check("bootswitch", [(mdac_core.BOOTSWITCH, None)])


def test_cmfb_table():
    devices = {"xm1": "xm3", "xm2": "xm4", "xm7": "xm9", "xm8": "xm10", "xm11": "xm12", "xm5": "xm6"}
    other = mirrored(mdac_core.CMFB, devices)
    check("cmfb", [(mdac_core.CMFB, None), (other, twins(mdac_core.CMFB_MIRROR))])


def test_ota_table():
    devices = {"xm1": "xm2", "xm3": "xm4", "xm5": "xm6", "xm7": "xm8", "xm9": "xm10"}
    devices.update({f"xbn.{name}": f"xbp.{name}" for name in
                    ("xf1", "xf2", "xf3", "xf4", "xp1", "xp2", "xp3", "xp4", "xp5", "xp6", "xp7")})
    instances = {"xcore": ("", ""), "xbn": ("xbn.", "_n"), "xbp": ("xbp.", "_p")}
    half = mdac_core.OTA_SOURCES + mdac_core.OTA_PMOS + mdac_core.OTA_PAIR + mdac_core.OTA_BOOSTER + mdac_core.OTA_NMOS
    other = mirrored(half, devices)
    check("ota", [(half, None), (other, twins(mdac_core.OTA_TWINS))], instances)
