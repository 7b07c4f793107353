# ----------------------------------------------------------------------------
# dac.py      Offset-trim DAC: unit array, steering slices, gate resistors
# ----------------------------------------------------------------------------

from core import box, cut_array, finish, label, mos_row, ptap, res_high_po, via_stack

# ============================================================================
# Floorplan
# ============================================================================

COLUMNS  = 19       # active units per row
ROWS     = 5        # active rows
PITCH_X  = 1.26
PITCH_Y  = 13.20

UNIT_W   = 0.42
UNIT_L   = 12.0
SD       = 0.29
GATE_Y   = 2.00     # gate contact and nb track, above the diffusion's foot
TRACK    = 0.60
TRACKS   = ["nb", "nr", "n5", "n4", "n3", "n2", "n1", "n0"]

BUS_X    = 28.2     # first metal3 bus, one per track
BUS_STEP = 0.80
GP_X     = 35.2
GN_X     = 37.6
SLICE_X  = 39.4
SLICE_H  = 6.60

RES_W    = 1.0
RES_L    = 11.0
RES_HEAD = 2.30

# slice lanes on metal2, from the foot of the switch diffusion
LANE = {"g": -0.8, "n": -1.4, "vdd": -2.0, "vss": -2.6, "dbl": -3.2, "d": 1.9, "dbh": 2.5}

# ============================================================================
# Unit placement
# ============================================================================


def placement():
    """Point-symmetric map of (row, column) to the drain net of each active unit."""
    centre = (ROWS // 2, COLUMNS // 2)
    grid = {centre: "n0"}

    def pair(row, column, net):
        grid[(row, column)] = net
        grid[(ROWS - 1 - row, COLUMNS - 1 - column)] = net

    # small bits around the centre
    pair(centre[0], centre[1] - 1, "n1")
    pair(centre[0] - 1, centre[1], "n2")
    pair(centre[0], centre[1] - 2, "n2")

    # large bits interleaved by their weight over the rest of the lower half
    weights = [("n5", 16), ("nr", 16), ("n4", 8), ("n3", 4)]
    free = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
            if r * COLUMNS + c < centre[0] * COLUMNS + centre[1] and (r, c) not in grid]
    total = sum(count for _, count in weights)
    given = {net: 0 for net, _ in weights}
    for index, (row, column) in enumerate(free):
        net = max(weights, key=lambda item: item[1] * (index + 1) / total - given[item[0]])[0]
        given[net] += 1
        column = column if row % 2 == 0 else COLUMNS - 1 - column
        pair(row, column, net)
    return grid

# ============================================================================
# Long-channel unit
# ============================================================================


def contact(cell, x, y):
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def unit(cell, x, y, net):
    """One 0.42/12 finger with the diffusion foot at (x, y); net None ties it off."""
    length = UNIT_L + 2 * SD
    box(cell, "diff", x, y, x + UNIT_W, y + length)
    box(cell, "poly", x - 0.13, y + SD, x + 0.89, y + SD + UNIT_L)
    middle = x + UNIT_W / 2
    contact(cell, middle, y + SD / 2)
    contact(cell, middle, y + length - SD / 2)

    # gate contact beside the diffusion
    gate = x + 0.755
    contact(cell, gate, y + GATE_Y)
    box(cell, "npc", gate - 0.185, y + GATE_Y - 0.185, gate + 0.185, y + GATE_Y + 0.185)

    top = y + length
    if net is None:
        box(cell, "m1", middle - 0.13, y - 0.25, middle + 0.13, top)
        box(cell, "m1", gate - 0.16, y - 0.25, gate + 0.16, y + GATE_Y + 0.16)
        return
    box(cell, "m1", gate - 0.16, y + GATE_Y - 0.16, gate + 0.16, y + GATE_Y + 0.16)
    via(cell, gate, y + GATE_Y)
    track = y + GATE_Y + TRACK * TRACKS.index(net)
    box(cell, "m1", middle - 0.13, track - 0.16, middle + 0.13, top)
    via(cell, middle, track)

# ============================================================================
# Steering slice
# ============================================================================


def stub(cell, strap, lane):
    """Metal1 from a device strap or gate bar to a lane, with its via."""
    x = (strap[0] + strap[2]) / 2
    box(cell, "m1", x - 0.13, min(strap[1], lane - 0.16), x + 0.13, max(strap[3], lane + 0.16))
    via(cell, x, lane)
    return x


def lane(cell, y, x1, x2):
    return box(cell, "m2", min(x1, x2) - 0.2, y - 0.16, max(x1, x2) + 0.2, y + 0.16)


def steering(cell, y, bit, buses, vdd_x, vss_x):
    """Steering pair and inverter of one bit at foot y; bit None draws the gn reference switch."""
    at = {name: y + offset for name, offset in LANE.items()}
    x = SLICE_X
    on = mos_row(cell, x, y, 0.5, 1, gate="top")
    drain = stub(cell, on["straps"][0], at["g"])
    source = stub(cell, on["straps"][1], at["n"])
    gate = stub(cell, on["bars"]["top"], at["d"])
    net = "nr" if bit is None else f"n{bit}"

    # source to its bus
    lane(cell, at["n"], buses[net], source)
    via2(cell, buses[net], at["n"])

    # drain to its gate bus
    target = GN_X if bit is None else GP_X
    lane(cell, at["g"], target, drain)
    via2(cell, target, at["g"])

    if bit is None:
        # gate held on
        lane(cell, at["d"], gate, vdd_x)
        via(cell, vdd_x, at["d"])
        return at

    off = mos_row(cell, x + 1.5, y, 0.5, 1, gate="top")
    lane(cell, at["n"], source, stub(cell, off["straps"][0], at["n"]))
    supply = stub(cell, off["straps"][1], at["vdd"])
    inverse = stub(cell, off["bars"]["top"], at["dbh"])

    low = mos_row(cell, x + 3.0, y, 0.42, 1, gate="top")
    output = stub(cell, low["straps"][0], at["dbl"])
    ground = stub(cell, low["straps"][1], at["vss"])
    stub(cell, low["bars"]["top"], at["d"])

    high = mos_row(cell, x + 4.9, y, 0.84, 1, kind="p", gate="top")
    output_high = stub(cell, high["straps"][0], at["dbl"])
    stub(cell, high["straps"][1], at["vdd"])
    last = stub(cell, high["bars"]["top"], at["d"])

    # complement up to the off gate
    link = x + 4.25
    box(cell, "m1", link - 0.13, at["dbl"] - 0.16, link + 0.13, at["dbh"] + 0.16)
    via(cell, link, at["dbl"])
    via(cell, link, at["dbh"])
    lane(cell, at["dbl"], output, output_high)
    lane(cell, at["dbh"], inverse, link)

    # supplies
    lane(cell, at["vdd"], supply, vdd_x)
    via(cell, vdd_x, at["vdd"])
    lane(cell, at["vss"], vss_x, ground)
    via(cell, vss_x, at["vss"])

    code = lane(cell, at["d"], gate, last)
    label(cell, "m2", code, f"d{bit}")
    return at

# ============================================================================
# Gate resistor
# ============================================================================


def resistor(cell, x, y):
    """res_high_po of RES_W by RES_L running up from (x, y); returns the foot and head metal3."""
    res_high_po(cell, x + RES_W / 2, y + RES_HEAD, RES_L, RES_W, RES_HEAD)

    ends = []
    middle = x + RES_W / 2
    for base in (y, y + RES_HEAD + RES_L):
        strip = (middle - 0.175, base + 0.02, middle + 0.175, base + 2.18)
        cut_array(cell, "mcon", strip, 0.17, 0.19, 0.06)
        ends.append(via_stack(cell, (x + 0.2, base + 0.02, x + RES_W - 0.2, base + 2.18), "m1", "m3"))
    return ends


# ============================================================================
# Cell
# ============================================================================


def draw(layout):
    cell = layout.create_cell("dac")
    grid = placement()

    # unit array with its ring of dummies
    total_columns, total_rows = COLUMNS + 2, ROWS + 2
    right = (total_columns - 1) * PITCH_X + 0.94
    for row in range(total_rows):
        y = row * PITCH_Y
        for column in range(total_columns):
            net = grid.get((row - 1, column - 1))
            unit(cell, column * PITCH_X, y, net)
        box(cell, "m1", -0.9, y - 0.25, (total_columns - 1) * PITCH_X + 0.915, y + 0.29)
    top = (total_rows - 1) * PITCH_Y + UNIT_L + 2 * SD
    box(cell, "nsdm", -0.3, -0.3, right - 0.3, top + 0.3)

    # substrate ring
    ring_right = right + 0.6
    ring_top = top + 0.6
    ptap(cell, (-1.5, -1.5, -0.9, ring_top + 0.6))
    ptap(cell, (ring_right, -1.5, ring_right + 0.6, ring_top + 0.6))
    ptap(cell, (-0.9, -1.5, ring_right, -0.9))
    ptap(cell, (-0.9, ring_top, ring_right, ring_top + 0.6))
    vss_x = ring_right + 0.3

    # tracks over the active rows
    buses = {net: BUS_X + index * BUS_STEP for index, net in enumerate(TRACKS)}
    reach = {net: [] for net in TRACKS}
    for row in range(1, ROWS + 1):
        for index, net in enumerate(TRACKS):
            y = row * PITCH_Y + GATE_Y + index * TRACK
            box(cell, "m2", -0.6, y - 0.16, buses[net] + 0.2, y + 0.16)
            via2(cell, buses[net], y)
            reach[net].append(y)

    # steering slices, clear of the tracks where their lanes cross the buses
    bands = [(row * PITCH_Y + GATE_Y - 0.5, row * PITCH_Y + GATE_Y + TRACK * (len(TRACKS) - 1) + 0.5)
             for row in range(1, ROWS + 1)]
    vdd_x = SLICE_X + 6.41
    slices = []
    y = 3.6
    for bit in [None, 0, 1, 2, 3, 4, 5]:
        while any(low < y + LANE["vss"] + 0.16 and y + LANE["g"] - 0.16 < high for low, high in bands):
            y += 0.2
        at = steering(cell, y, bit, buses, vdd_x, vss_x)
        reach["nr" if bit is None else f"n{bit}"].append(at["n"])
        slices.append(at)
        y += SLICE_H
    low_slice = slices[0]["dbl"] - 0.5
    high_slice = slices[-1]["dbh"] + 0.5

    # buses
    for net, x in buses.items():
        box(cell, "m3", x - 0.165, min(reach[net]) - 0.2, x + 0.165, max(reach[net]) + 0.2)
    label(cell, "m3", (buses["nb"] - 0.165, reach["nb"][0] - 0.165, buses["nb"] + 0.165, reach["nb"][0] + 0.165), "nb")

    # vdd tap along the inverters
    tap = (SLICE_X + 6.2, low_slice, SLICE_X + 6.62, high_slice)
    box(cell, "nwell", SLICE_X + 4.7, low_slice - 0.4, SLICE_X + 6.62 + 0.4, high_slice + 0.4)
    box(cell, "tap", *tap)
    box(cell, "nsdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    cut_array(cell, "licon", tap, 0.17, 0.17, 0.12)
    box(cell, "li", *tap)
    cut_array(cell, "mcon", tap, 0.17, 0.19, 0.12)
    label(cell, "m1", box(cell, "m1", *tap), "vdd")

    # substrate tap along the switches
    ptap(cell, (SLICE_X - 1.0, low_slice, SLICE_X - 0.5, high_slice))
    for at in slices[1:]:
        via(cell, SLICE_X - 0.75, at["vss"])

    # gate resistors above the slices, each over its own gate bus
    base = high_slice + 2.0
    for name, x, port in (("gp", GP_X, "bbp"), ("gn", GN_X, "bbn")):
        foot, head = resistor(cell, x - RES_W / 2, base)
        lowest = min(at["g"] for at in slices) - 0.2
        bus = box(cell, "m3", x - 0.165, lowest, x + 0.165, foot[3])
        label(cell, "m3", bus, name)
        label(cell, "m3", head, port)

    label(cell, "m1", (-1.5, -1.5, -0.9, 0.0), "vss")
    finish(cell)
    return cell
