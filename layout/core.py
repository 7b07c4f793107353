# ----------------------------------------------------------------------------
# core.py      Core layout entry point and shared primitives
# ----------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["mixer", "dac", "sense", "comparator", "bias", "preamp", "caeltone"]

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "poly":     (66, 20),
    "npc":      (95, 20),
    "rpm":      (86, 20),
    "poly_res": (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "m1":       (68, 20),
    "via":      (68, 44),
    "m2":       (69, 20),
    "via2":     (69, 44),
    "m3":       (70, 20),
    "via3":     (70, 44),
    "m4":       (71, 20),
    "capm":     (89, 44),
    "hvi":      (75, 20),
    "lvtn":     (125, 44),
    "lvid":     (81, 60),
}

# label and pin purposes of each metal
LABEL = 5
PIN   = 16

# cut size, spacing and inset from the metal on both sides
CUTS = {
    "mcon": ("li",  "m1", 0.17, 0.19, 0.06),
    "via":  ("m1",  "m2", 0.15, 0.17, 0.085),
    "via2": ("m2",  "m3", 0.20, 0.20, 0.085),
    "via3": ("m3",  "m4", 0.20, 0.20, 0.09),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT_ABOVE = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3"}

# ============================================================================
# Shapes
# ============================================================================


def nm(value):
    return int(round(value * 200.0)) * 5


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(
        kdb.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut_array(cell, name, rect, size, space, inset):
    x1, y1, x2, y2 = rect
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, name, x, y, x + size, y + size)
    return columns * rows


def text(cell, name, rect, string):
    """Net name on a wire that is no port: a label without its pin shape."""
    x1, y1, x2, y2 = rect
    cell.shapes(layer(cell.layout(), name, LABEL)).insert(
        kdb.Text(string, kdb.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


def label(cell, name, rect, string):
    """Port: the pin shape over rect with its net name."""
    x1, y1, x2, y2 = rect
    cell.shapes(layer(cell.layout(), name, PIN)).insert(kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    text(cell, name, rect, string)

# ============================================================================
# Via stack
# ============================================================================


def via_stack(cell, rect, bottom, top):
    """Fill rect with cuts from metal bottom up to metal top, drawing each metal on the way."""
    first, last = STACK.index(bottom), STACK.index(top)
    for index in range(first, last + 1):
        box(cell, STACK[index], *rect)
    for index in range(first, last):
        cut = CUT_ABOVE[STACK[index]]
        _, _, size, space, inset = CUTS[cut]
        cut_array(cell, cut, rect, size, space, inset)
    return rect


# metal half widths and cuts of the narrow pad
HALF = {"m1": 0.145, "m2": 0.145, "m3": 0.2}
CUT  = {("m1", "m2"): ("via", 0.15), ("m2", "m3"): ("via2", 0.20)}


def stack(cell, x, y, top, bottom="m1"):
    """Narrow via pad, so that it fits on one strip of a 0.15 um finger."""
    metals = ["m1", "m2", "m3"]
    chosen = metals[metals.index(bottom):metals.index(top) + 1]
    for metal in chosen:
        box(cell, metal, x - HALF[metal], y - 0.225, x + HALF[metal], y + 0.225)
    for lower, upper in zip(chosen, chosen[1:]):
        name, size = CUT[lower, upper]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

# ============================================================================
# Transistor row
# ============================================================================

SD     = 0.29   # source and drain strip
ENDCAP = 0.13
BAR    = 0.33   # poly contact bar height
BAR_GAP = 0.20  # diffusion to bar


def mos_row(cell, x, y, w, nf, l=0.15, kind="n", gate="top"):
    """nf vertical fingers of width w on one diffusion island, lower left at (x, y).

    Returns the diffusion box, the metal1 strap of every source and drain strip (left
    to right, strip 0 first) and the metal1 bar of each contacted gate side.
    """
    pitch = SD + l
    width = (nf + 1) * SD + nf * l
    diff = box(cell, "diff", x, y, x + width, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "p":
        box(cell, "nwell", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

    # strips
    straps = []
    for strip in range(nf + 1):
        left = x + strip * pitch
        centre = left + SD / 2
        licons = cut_array(cell, "licon", (left, y, left + SD, y + w), 0.17, 0.17, 0.06)
        rows = licons
        span = (rows - 1) * 0.34 + 0.17
        bottom = y + (w - span) / 2
        box(cell, "li", centre - 0.085, bottom - 0.08, centre + 0.085, bottom + span + 0.08)
        mcons = max(1, int((span - 0.17) / 0.36 + 1e-6) + 1)
        mspan = (mcons - 1) * 0.36 + 0.17
        mbottom = y + (w - mspan) / 2
        for row in range(mcons):
            yy = mbottom + row * 0.36
            box(cell, "mcon", centre - 0.085, yy, centre + 0.085, yy + 0.17)
        straps.append(box(cell, "m1", centre - 0.145, mbottom - 0.06, centre + 0.145, mbottom + mspan + 0.06))

    # fingers
    fingers = []
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], None: []}[gate]
    low = y - (BAR_GAP + BAR if "bottom" in sides else ENDCAP)
    high = y + w + (BAR_GAP + BAR if "top" in sides else ENDCAP)
    for finger in range(nf):
        left = x + SD + finger * pitch
        box(cell, "poly", left, low, left + l, high)
        fingers.append(left + l / 2)

    # gate bars
    bars = {}
    for side in sides:
        y1 = y + w + BAR_GAP if side == "top" else y - BAR_GAP - BAR
        bars[side] = gate_bar(cell, fingers, y1)

    return {"diff": diff, "straps": straps, "fingers": fingers, "bars": bars}


def gate_bar(cell, fingers, y):
    """Contacted poly bar from y over the given finger centres; returns its metal1."""
    x1, x2 = fingers[0] - 0.165, fingers[-1] + 0.165
    box(cell, "poly", x1, y, x2, y + BAR)
    box(cell, "npc", x1 - 0.02, y - 0.02, x2 + 0.02, y + BAR + 0.02)
    for centre in fingers:
        box(cell, "licon", centre - 0.085, y + 0.08, centre + 0.085, y + 0.25)
    box(cell, "li", x1, y, x2, y + BAR)
    count = max(1, int((fingers[-1] - fingers[0]) / 0.36 + 1e-6) + 1)
    step = (fingers[-1] - fingers[0]) / (count - 1) if count > 1 else 0.0
    for index in range(count):
        # on the grid first, so that both edges of the cut round alike
        centre = nm(fingers[0] + index * step) / 1000.0
        box(cell, "mcon", centre - 0.085, y + 0.08, centre + 0.085, y + 0.25)
    return box(cell, "m1", fingers[0] - 0.145, y + 0.02, fingers[-1] + 0.145, y + BAR - 0.02)

# ============================================================================
# Substrate and well taps
# ============================================================================


def tap(cell, rect, implant):
    """Tap over rect with its implant, contacted to a metal1 strap of the same extent."""
    x1, y1, x2, y2 = rect
    box(cell, "tap", *rect)
    box(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cut_array(cell, "licon", rect, 0.17, 0.17, 0.12)
    box(cell, "li", *rect)
    cut_array(cell, "mcon", rect, 0.17, 0.19, 0.12)
    return box(cell, "m1", *rect)


def ptap(cell, rect):
    return tap(cell, rect, "psdm")


def ntap(cell, rect):
    """n+ tap in its own nwell."""
    x1, y1, x2, y2 = rect
    box(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return tap(cell, rect, "nsdm")

# ============================================================================
# MIM capacitor
# ============================================================================


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its plate w by l at (x, y); top plate on metal4, bottom on metal3."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = box(cell, "m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cut_array(cell, "via3", capm, 0.20, 0.20, 0.20)
    top = box(cell, "m4", *capm)
    return {"capm": capm, "top": top, "bottom": bottom}

# ============================================================================
# High-resistance poly
# ============================================================================

HEAD = 2.08  # poly beyond the body at each end, holding a 2 um contact slot


def res_high_po(cell, x, y, length, width=1.0, head=HEAD):
    """res_high_po strip centred on x, body from y to y + length; returns its two li heads."""
    half = width / 2
    box(cell, "poly", x - half, y - head, x + half, y + length + head)
    box(cell, "poly_res", x - half, y, x + half, y + length)
    box(cell, "rpm", x - half - 0.2, y - head - 0.2, x + half + 0.2, y + length + head + 0.2)
    box(cell, "psdm", x - half - 0.11, y - head - 0.11, x + half + 0.11, y + length + head + 0.11)
    box(cell, "npc", x - half - 0.095, y - head - 0.095, x + half + 0.095, y + length + head + 0.095)

    # contact slots end at the body, as the kit's own resistors do
    box(cell, "licon", x - 0.095, y - 2.0, x + 0.095, y)
    box(cell, "licon", x - 0.095, y + length, x + 0.095, y + length + 2.0)
    low = box(cell, "li", x - half, y - head, x + half, y)
    high = box(cell, "li", x - half, y + length, x + half, y + length + head)
    return low, high


# ============================================================================
# Implants
# ============================================================================


def finish(cell):
    """Close implant and npc gaps under the minimum spacing, so separate islands share one."""
    layout = cell.layout()
    closed = {}
    for name in ("nsdm", "psdm", "npc"):
        index = layer(layout, name)
        region = kdb.Region(cell.shapes(index)).merged()
        closed[name] = region.sized(nm(0.19)).sized(-nm(0.19))
    closed["nsdm"] -= closed["psdm"]
    for name in ("nsdm", "psdm", "npc"):
        index = layer(layout, name)
        cell.shapes(index).clear()
        cell.shapes(index).insert(closed[name])

# ============================================================================
# Entry point
# ============================================================================


def build(name):
    """Write build/gds/NAME.gds, and a GDS of its own for each NAME_core subcell.

    A block whose loops a testbench breaks draws them in NAME_core, with the
    break ports as pins, and NAME joins them.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    module = importlib.import_module(name)
    top = module.draw(layout)
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in [top] + [layout.cell(index) for index in top.called_cells()]:
        if cell is top or cell.name == f"{name}_core":
            options = kdb.SaveLayoutOptions()
            options.select_cell(cell.cell_index())
            out = folder / f"{cell.name}.gds"
            layout.write(str(out), options)
            written.append(out)
    return written


def main(argv):
    here = Path(__file__).resolve().parent
    sys.path.insert(0, str(here))
    for name in argv or [cell for cell in CELLS if (here / f"{cell}.py").exists()]:
        for out in build(name):
            print(out)


if __name__ == "__main__":
    main(sys.argv[1:])
