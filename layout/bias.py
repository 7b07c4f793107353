# ----------------------------------------------------------------------------
# bias.py      Replica bias core and its closed-loop cell
# ----------------------------------------------------------------------------

import klayout.db as kdb

from core import box, cut_array, finish, label, mim, mos_row, ntap, ptap, res_high_po
from dac import PITCH_X, unit

# ============================================================================
# Floor plan
# ============================================================================

# Rows are stacked from the gate-resistor copies at the foot to the pfets at
# the head. Each row has its tap at the foot, source and drain lanes on
# metal2 under the diffusion and gate lanes over it. Every lane ends on a
# metal3 bus in the channel at the right, and the MIMs beyond the channel
# reach the buses on metal4, so no metal3 runs under a plate.

PORTS    = ["iref", "vcm", "nb", "vdd", "vss", "fgate", "grep", "rgate"]
BUSES    = ["vss", "vdd", "nb", "fgate", "iref", "rgate", "grep", "vcm", "vbp", "sx", "rd"]
BUS_X    = 46.0
BUS_STEP = 1.0
BUS_HALF = 0.2
MIM_X    = BUS_X + len(BUSES) * BUS_STEP + 2.0

TAP_H    = 0.5
PITCH    = 0.6      # lane pitch
ROW_GAP  = 0.6

RES_PITCH = 2.4     # gp to gn resistor in the dac
RES_L     = 11.0
RES_HEAD  = 2.30    # the dac's head, so each strip is a copy of its resistors

# The replica current is the ratio of xrd to xrx, and the gate drop follows
# the dac's resistors, so the three groups share one array at the dac's
# pitch with each group's centroid at its middle.
RESISTORS = [
    ("xrd0", "vdd", "rd"),
    ("xrx0", "vdd", "sx0"),
    ("xrd1", "vdd", "rd"),
    ("xrg0", "rg0", "vcm"),
    ("xrg1", "rg0", "rg1"),
    ("xrg2", "rg2", "rg1"),
    ("xrg3", "rg2", "grep"),
    ("xrd2", "vdd", "rd"),
    ("xrx1", "sx", "sx0"),
    ("xrd3", "vdd", "rd"),
]

UNITS    = 8
DUMMY_W  = 2 * 0.29 + 0.15   # one-finger dummy beside the replica pair

# ============================================================================
# Wiring
# ============================================================================


def mid(rect):
    return (rect[0] + rect[2]) / 2


def bus_x(net):
    return BUS_X + BUS_STEP * BUSES.index(net)


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)
    box(cell, "m3", x - BUS_HALF, y - 0.2, x + BUS_HALF, y + 0.2)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m3", x - BUS_HALF, y - 0.2, x + BUS_HALF, y + 0.2)
    box(cell, "m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def lane(cell, net, y, xs):
    """Metal2 lane at y over the vias at xs, on to the net's bus if it has one."""
    xs = list(xs)
    if net in BUSES:
        xs.append(bus_x(net))
        via2(cell, bus_x(net), y)
    box(cell, "m2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)


def drop(cell, strap, y):
    """Metal1 strap of a strip stretched to a lane at y, with its via."""
    box(cell, "m1", strap[0], min(strap[1], y - 0.16), strap[2], max(strap[3], y + 0.16))
    via1(cell, mid(strap), y)
    return mid(strap)

# ============================================================================
# Transistor rows
# ============================================================================


class Fet:
    def __init__(self, x, w, nf, l, source, drain, gate, kind="n", dummy=False):
        self.x, self.w, self.nf, self.l = x, w, nf, l
        self.source, self.drain, self.gate = source, drain, gate
        self.kind, self.dummy = kind, dummy
        self.row = None


def row(cell, base, fets, tap, left, right):
    """Tap at base, then lanes, then the devices with their feet aligned; returns the row top."""
    tap_net = "vss" if tap == "p" else "vdd"
    low = []
    for fet in fets:
        for net in (fet.source, fet.drain):
            if not fet.dummy and net != tap_net and net not in low:
                low.append(net)
    high = []
    for fet in fets:
        if not fet.dummy and fet.gate not in high:
            high.append(fet.gate)

    strip = (left, base, right, base + TAP_H)
    if tap == "p":
        ptap(cell, strip)
    else:
        ntap(cell, strip)
    via1(cell, right - 0.3, base + TAP_H / 2)
    lane(cell, tap_net, base + TAP_H / 2, [right - 0.3])

    lanes = {net: base + TAP_H + 0.6 + PITCH * index for index, net in enumerate(low)}
    foot = base + TAP_H + 0.6 + PITCH * len(low)
    bars = foot + max(fet.w for fet in fets) + 0.53
    gates = {net: bars + 0.5 + PITCH * index for index, net in enumerate(high)}
    reach = {net: [] for net in low}
    rises = {net: [] for net in high}

    for fet in fets:
        fet.row = mos_row(cell, fet.x, foot, fet.w, fet.nf, l=fet.l, kind=fet.kind, gate="top")
        bar = fet.row["bars"]["top"]
        if fet.dummy:
            box(cell, "m1", fet.row["diff"][0], base + TAP_H / 2, fet.row["diff"][2], bar[3])
            continue
        for index, strap in enumerate(fet.row["straps"]):
            net = fet.source if index % 2 == 0 else fet.drain
            if net == tap_net:
                box(cell, "m1", strap[0], base + TAP_H / 2, strap[2], strap[3])
            else:
                reach[net].append(drop(cell, strap, lanes[net]))
        x = mid(bar)
        box(cell, "m1", x - 0.13, bar[1], x + 0.13, gates[fet.gate] + 0.16)
        via1(cell, x, gates[fet.gate])
        rises[fet.gate].append(x)

    for net, y in lanes.items():
        lane(cell, net, y, reach[net])
    for net, y in gates.items():
        lane(cell, net, y, rises[net])
    return max(gates.values()) + 0.3

# ============================================================================
# Gate-resistor copies
# ============================================================================


def resistors(cell, x0, base):
    """The ten res_high_po strips; base is the foot of the lower heads. Returns the top."""
    heads = {}
    for index, (_, upper, lower) in enumerate(RESISTORS):
        x = x0 + index * RES_PITCH
        res_high_po(cell, x, base + RES_HEAD, RES_L, 1.0, RES_HEAD)
        for end, net in ((base, lower), (base + RES_HEAD + RES_L, upper)):
            cut_array(cell, "mcon", (x - 0.175, end + 0.02, x + 0.175, end + 2.18), 0.17, 0.19, 0.06)
            box(cell, "m1", x - 0.3, end + 0.02, x + 0.3, end + 2.18)
            heads.setdefault(net, []).append((x, end))
    top = base + 2 * RES_HEAD + RES_L

    # chain joins between neighbours
    for net in ("rg0", "rg1", "rg2"):
        (xa, end), (xb, _) = heads.pop(net)
        box(cell, "m1", xa, end + 0.9, xb, end + 1.3)

    # lanes under and over the array
    below = [net for net in ("rd", "sx0", "vcm", "grep") if net in heads]
    above = [net for net in ("vdd", "sx") if net in heads]
    for offset, group, sign in ((base - 0.6, below, -1), (top + 0.6, above, 1)):
        for index, net in enumerate(group):
            y = offset + sign * PITCH * index
            xs = []
            for x, end in heads[net]:
                if sign < 0:
                    box(cell, "m1", x - 0.15, y - 0.16, x + 0.15, end + 1.0)
                else:
                    box(cell, "m1", x - 0.15, end + 1.0, x + 0.15, y + 0.16)
                via1(cell, x, y)
                xs.append(x)
            lane(cell, net, y, xs)
    bottom = base - 0.6 - PITCH * (len(below) - 1) - 0.3
    return bottom, top + 0.6 + PITCH * (len(above) - 1) + 0.3

# ============================================================================
# Unit copies
# ============================================================================


def units(cell, x0, base):
    """Eight dac units on nb with a dummy at each end, and xmdon; returns the top."""
    tap = (x0 - 1.0, base, x0 + 18.0, base + TAP_H)
    ptap(cell, tap)
    via1(cell, tap[2] - 0.3, base + TAP_H / 2)
    lane(cell, "vss", base + TAP_H / 2, [tap[2] - 0.3])

    # The copies are the dac's own unit at its pitch, with a tied-off dummy at
    # each end as its ring has, so that the drop in the replica gate path
    # tracks the dac's units.
    foot = base + TAP_H + 1.0
    count = UNITS + 2
    rail_right = x0 + (count - 1) * PITCH_X + 0.915
    box(cell, "m1", x0 - 0.9, foot - 0.25, rail_right, foot + 0.29)
    box(cell, "m1", x0 - 0.9, base + TAP_H / 2, x0 - 0.4, foot)
    box(cell, "m1", rail_right - 0.5, base + TAP_H / 2, rail_right, foot)
    for index in range(count):
        net = None if index in (0, count - 1) else "nr"
        unit(cell, x0 + index * PITCH_X, foot, net)
    height = 12.0 + 2 * 0.29
    box(cell, "nsdm", x0 - 0.3, foot - 0.3, x0 + (count - 1) * PITCH_X + 0.64, foot + height + 0.3)

    # gate and drain tracks of the dac's rows
    nb_y, nd_y = foot + 2.0, foot + 2.6
    xs = [x0 + index * PITCH_X for index in range(1, count - 1)]
    lane(cell, "nb", nb_y, [x + 0.755 for x in xs])

    # xmdon beside the array, source on nd
    don = mos_row(cell, x0 + count * PITCH_X + 1.0, foot + 4.0, 0.5, 1, gate="top")
    source, drain = don["straps"]
    lane(cell, "nd", nd_y, [x + 0.21 for x in xs] + [drop(cell, source, nd_y)])
    grep_y = foot + 3.2
    lane(cell, "grep", grep_y, [drop(cell, drain, grep_y)])
    bar = don["bars"]["top"]
    vdd_y = bar[3] + 0.6
    x = mid(bar)
    box(cell, "m1", x - 0.13, bar[1], x + 0.13, vdd_y + 0.16)
    via1(cell, x, vdd_y)
    lane(cell, "vdd", vdd_y, [x])
    return foot + height + 0.6

# ============================================================================
# Core
# ============================================================================


def native(cell, fet):
    """Thick-oxide marker, native implant and LVT mask over the nfet_03v3_nvt follower."""
    x1, y1, x2, y2 = fet.row["diff"]
    box(cell, "hvi", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    box(cell, "lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    box(cell, "lvid", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def core(layout):
    cell = layout.create_cell("bias_core")
    left, right = -1.0, 44.0

    # gate-resistor copies and unit copies
    bottom, y = resistors(cell, 1.0, 0.0)
    y = units(cell, 0.0, y + ROW_GAP)

    # The L = 4 mirrors on nb are stacked with their fingers on one grid and
    # the reference in the middle, so that a gradient up the stack moves
    # xmxs and xmcgs off the reference in opposite senses.
    # The follower load shares the reference row.
    mirror = 9 * 0.29 + 8 * 4.0
    y = row(cell, y + ROW_GAP, [Fet(0.0, 4.25, 8, 4.0, "vss", "vcm", "nb")], "p", left, right)
    y = row(cell, y + ROW_GAP, [Fet(0.0, 2.0, 8, 4.0, "vss", "iref", "nb"),
                                Fet(mirror + 1.0, 4.0, 6, 1.0, "vss", "nb", "nb")], "p", left, right)
    y = row(cell, y + ROW_GAP, [Fet(0.0, 2.25, 8, 4.0, "vss", "vbp", "nb")], "p", left, right)

    # xmrep is one island of the mixer's pair, five 5 um fingers with a
    # dummy 0.4 um off each side as there, so that its edges and its density
    # match the devices that it copies
    pair_x = 1.0
    y = row(cell, y + ROW_GAP, [
        Fet(pair_x - 0.4 - DUMMY_W, 5.0, 1, 0.15, "vss", "vss", "vss", dummy=True),
        Fet(pair_x, 5.0, 5, 0.15, "trep", "rd", "rgate"),
        Fet(pair_x + 6 * 0.29 + 5 * 0.15 + 0.4, 5.0, 1, 0.15, "vss", "vss", "vss", dummy=True),
        Fet(6.0, 2.0, 1, 0.15, "vss", "trep", "vdd"),
        Fet(9.0, 4.0, 1, 0.5, "vdd", "iref", "iref"),
    ], "p", left, right)

    # native follower, a row of its own for the thick-oxide marker
    follower = Fet(1.0, 5.0, 4, 0.5, "nb", "vdd", "fgate")
    y = row(cell, y + ROW_GAP, [follower], "p", left, right)
    native(cell, follower)

    # lvt pfets in one well, their bodies on vdd. The well starts 2.25 um
    # above the follower's HVI, clear of the 0.7 um that HVI needs to it.
    base = y + 1.5
    pfets = [Fet(1.0, 5.5, 6, 1.0, "sx", "vbp", "vbp", kind="p"),
             Fet(10.5, 5.0, 12, 1.0, "rd", "vcm", "vbp", kind="p")]
    top = row(cell, base, pfets, "n", left, right)
    box(cell, "nwell", left - 0.18, base - 0.18, right + 0.18, pfets[0].row["diff"][3] + 0.9)
    for fet in pfets:
        x1, y1, x2, y2 = fet.row["diff"]
        box(cell, "lvtn", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    # MIMs on metal4 to the buses
    caps = [("xcvcm", 20.0, "vcm", "vss"), ("xcx", 19.0, "iref", "vss"), ("xcg", 15.0, "vcm", "grep")]
    y = bottom + 1.0
    for _, side, upper, lower in caps:
        mim(cell, MIM_X, y, side, side)
        box(cell, "m3", MIM_X - 2.0, y, MIM_X, y + 1.0)
        tab = (MIM_X - 1.5, y + 0.5)
        via3(cell, *tab)
        box(cell, "m4", bus_x(lower) - 0.3, tab[1] - 0.3, tab[0] + 0.3, tab[1] + 0.3)
        via3(cell, bus_x(lower), tab[1])
        strap = y + side - 0.6
        box(cell, "m4", bus_x(upper) - 0.3, strap - 0.3, MIM_X + 1.0, strap + 0.3)
        via3(cell, bus_x(upper), strap)
        y += side + 2.0
    top = max(top, y)

    # buses with the ports at their heads
    for net in BUSES:
        x = bus_x(net)
        box(cell, "m3", x - BUS_HALF, bottom, x + BUS_HALF, top)
        if net in PORTS:
            label(cell, "m3", (x - BUS_HALF, top - 1.0, x + BUS_HALF, top), net)

    finish(cell)
    return cell, top

# ============================================================================
# Cell
# ============================================================================


def draw(layout):
    inner, top = core(layout)
    cell = layout.create_cell("bias")
    cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))

    # both loops closed at the bus heads
    for a, b in (("fgate", "iref"), ("rgate", "grep")):
        box(cell, "m3", bus_x(a) - BUS_HALF, top - 0.4, bus_x(b) + BUS_HALF, top)
    for net in PORTS[:5]:
        x = bus_x(net)
        label(cell, "m3", (x - BUS_HALF, top - 1.0, x + BUS_HALF, top), net)
    return cell
