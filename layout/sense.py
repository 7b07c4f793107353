# ----------------------------------------------------------------------------
# sense.py      Sense mixer and filter layout
# ----------------------------------------------------------------------------

from core import HEAD, box, finish, label, mim, mos_row, ptap, res_high_po, text, via_stack

# ============================================================================
# Floor plan
# ============================================================================

# The p half is drawn at x < 0 and the n half is its mirror image, so both
# nets of every pair see the same wiring, apart from where they cross. The
# filter MIMs sit in cross-quad around the vref MIM on one vss plate, the
# resistor strips above them, then the switch pair on the axis and the
# coupling MIMs in cross-quad at the top. The off-state hold divider is a
# row of narrow strips below the plate, since no poly may lie under a MIM.

PITCH      = 2.30     # resistor strip pitch
STRIPS     = 18
RES_Y      = 19.5     # lower end of every resistor body
SWITCH_Y   = 34.0     # lower edge of the switch diffusion
SWITCH_W   = 2.0      # width of both switches of a stack
EDGE       = 24.7

PLATE_Y    = 16.08    # top of the vss plate
FILTER     = 15.8
COUPLING   = 5.0
VREF_CAP   = 10.0

LINE_VDD    = 17.0
LINE_EN     = 16.4
LINE_VREF   = RES_Y - HEAD / 2
LINE_FILTER = 33.4
LINE_LO     = 32.8
LINE_XP     = 35.295
LINE_TAP    = 36.1

COUPLING_Y = 39.2
TRACK_LOW  = 36.8
TRACK_HIGH = 37.5
TRACK_A    = 47.7
TRACK_B    = 48.5

HOLD_STRIPS = 24
HOLD_UPPER  = 17      # strips from vdd down to vref
HOLD_PITCH  = 1.6
HOLD_LENGTH = 14.0
HOLD_WIDTH  = 0.35
HOLD_Y      = -21.38  # lower end of every hold strip body
HOLD_TAP_X  = 5.75    # vref rises here, between the vref and filter MIMs
HOLD_VDD_X  = -23.35  # vdd comes down here, outside the filter MIMs

UPPER_CUT_X = -6.8    # upper divider switch, beside the last upper strip


def strip_x(index):
    return (index - (STRIPS - 1) / 2) * PITCH

def ordered(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def pad(rect, half=0.25):
    x, y = centre(rect)
    return (x - half, y - half, x + half, y + half)


def jumper(cell, first, second):
    box(cell, "li", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])

# ============================================================================
# Switch pair
# ============================================================================


def switch_pair(cell, y):
    """xmlp/xmep and xmln/xmen as two mirrored series stacks under one lo and one en line.

    Each stack is a vertical diffusion with filter_p (filter_n) at the bottom,
    the en gate, the shared mp (mn), the lo gate and xp (xn) on top. Both
    gates are contacted once, on the axis, so lo reaches the two switches alike.
    """
    en_gate = (y + 0.33, y + 0.48)
    lo_gate = (y + 1.00, y + 1.15)
    top = y + 1.44

    for side in (-1, 1):
        box(cell, "diff", side * 0.5, y, side * (0.5 + SWITCH_W), top)
        box(cell, "nsdm", side * 0.375, y - 0.125, side * (0.625 + SWITCH_W), top + 0.125)
        for y1 in (y + 0.06, y + 1.21):
            for x1 in (0.59, 1.24, 1.89):
                box(cell, "licon", side * x1, y1, side * (x1 + 0.17), y1 + 0.17)
                box(cell, "mcon", side * x1, y1, side * (x1 + 0.17), y1 + 0.17)
            box(cell, "li", side * 0.51, y1, side * (0.49 + SWITCH_W), y1 + 0.17)

    # gate lines and their contacts on the axis
    for low, high in (en_gate, lo_gate):
        mid = (low + high) / 2
        box(cell, "poly", -0.63 - SWITCH_W, low, 0.63 + SWITCH_W, high)
        box(cell, "poly", -0.165, mid - 0.135, 0.165, mid + 0.135)
        box(cell, "npc", -0.185, mid - 0.185, 0.185, mid + 0.185)
        box(cell, "licon", -0.085, mid - 0.085, 0.085, mid + 0.085)
        box(cell, "li", -0.17, mid - 0.085, 0.17, mid + 0.085)
        box(cell, "mcon", -0.085, mid - 0.085, 0.085, mid + 0.085)
        box(cell, "m1", -0.145, mid - 0.145, 0.145, mid + 0.145)

    return {
        "en": sum(en_gate) / 2,
        "lo": sum(lo_gate) / 2,
        "filter": (y + 0.03, y + 0.26),
        "xp": (y + 1.13, y + 1.46),
    }

# ============================================================================
# Cell
# ============================================================================


def draw(layout):
    cell = layout.create_cell("sense")

    # ------------------------------------------------------------------------
    # Filter MIMs in cross-quad around the vref MIM, on one vss plate
    # ------------------------------------------------------------------------

    # Each filter MIM is drawn as two 15.8 by 7.9 um halves on opposite
    # corners of the quad. LVS merges the halves back into one device.
    half = FILTER / 2
    upper = PLATE_Y - 0.14 - half
    lower = upper - 2.0 - half
    plate_low = lower - 0.14
    box(cell, "m3", -EDGE, plate_low, EDGE, PLATE_Y)
    filter_x = VREF_CAP / 2 + 1.5
    units = {}
    for side in (-1, 1):
        x = filter_x if side > 0 else -filter_x - FILTER
        units[side, "upper"] = mim(cell, x, upper, FILTER, half)["top"]
        units[side, "lower"] = mim(cell, x, lower, FILTER, half)["top"]
    label(cell, "m4", units[-1, "upper"], "sp")
    label(cell, "m4", units[1, "upper"], "sn")
    mim(cell, -VREF_CAP / 2, PLATE_Y - 0.14 - VREF_CAP, VREF_CAP, VREF_CAP)
    label(cell, "m3", (-EDGE + 0.2, lower, -EDGE + 1.2, lower + 1.0), "vss")

    # Each upper half reaches its lower half down the outer edge and under the
    # quad. The two tracks swap rows on the axis, so both have the same length,
    # and sn passes under sp there on metal3, which must stay 1.2 um clear of
    # the plate.
    rise = upper + half / 2
    near = lower - 1.64
    far = near - 0.9
    for side in (-1, 1):
        inner = units[side, "upper"][0] if side < 0 else units[side, "upper"][2]
        edge = side * (EDGE - 1.05)
        stub = -side * 14.4
        box(cell, "m4", inner, rise - 0.25, edge + side * 0.25, rise + 0.25)
        box(cell, "m4", edge - 0.25, far - 0.25, edge + 0.25, rise + 0.25)
        box(cell, "m4", stub - 0.25, near - 0.25, stub + 0.25, lower + 0.5)

    # sp changes rows on metal4
    box(cell, "m4", -EDGE + 1.05, far - 0.25, 1.05, far + 0.25)
    box(cell, "m4", 0.55, far - 0.25, 1.05, near + 0.25)
    box(cell, "m4", 0.55, near - 0.25, 14.65, near + 0.25)

    # sn changes rows on metal3
    box(cell, "m4", -14.65, near - 0.25, -0.55, near + 0.25)
    via_stack(cell, (-1.05, near - 0.25, -0.55, near + 0.25), "m3", "m4")
    box(cell, "m3", -1.05, far - 0.25, -0.55, near + 0.25)
    box(cell, "m3", -1.05, far - 0.25, 2.05, far + 0.25)
    via_stack(cell, (1.55, far - 0.25, 2.05, far + 0.25), "m3", "m4")
    box(cell, "m4", 1.55, far - 0.25, EDGE - 1.05, far + 0.25)

    # ------------------------------------------------------------------------
    # Resistor strips
    # ------------------------------------------------------------------------

    # rfp rbp on the left, xrtop in four pieces, xrbot in two on the right,
    # rbn rfn. The last upper piece is shorter, to make up for the upper
    # switch, and is raised so that its upper head lines up with the others.
    lengths = {0: 11.0, 1: 11.0, 2: 6.0, 3: 6.0, 4: 6.0, 5: 4.75,
               14: 4.4, 15: 4.4, 16: 11.0, 17: 11.0}
    raised = {5: 1.25}
    heads = {index: res_high_po(cell, strip_x(index), RES_Y + raised.get(index, 0.0), length)
             for index, length in lengths.items()}

    # serpentines with vdd, vref and nref at feet
    for first, second, end in ((2, 3, 1), (3, 4, 0), (4, 5, 1), (14, 15, 1)):
        jumper(cell, heads[first][end], heads[second][end])

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------

    switch = switch_pair(cell, SWITCH_Y)
    lo_y, en_y = switch["lo"], switch["en"]

    # ------------------------------------------------------------------------
    # Mirrored halves
    # ------------------------------------------------------------------------

    for side, bias, filt, filt_head, bias_head in (
            (-1, 1, 0, heads[0], heads[1]),
            (1, 16, 17, heads[17], heads[16])):
        filt_x = strip_x(filt)
        bias_x = strip_x(bias)

        # filter head to the filter MIM's top plate
        foot = pad(filt_head[0])
        via_stack(cell, foot, "li", "m4")
        box(cell, "m4", foot[0], PLATE_Y - 0.6, foot[2], foot[3])

        # filter input from the switch foot to the filter head
        via_stack(cell, pad(filt_head[1]), "li", "m1")
        box(cell, "m1", side * 1.17, LINE_FILTER - 0.15, side * 1.47, switch["filter"][1])
        run = box(cell, "m1", side * 1.17, LINE_FILTER - 0.15, filt_x - side * 0.15, LINE_FILTER + 0.15)
        text(cell, "m1", run, "filter_p" if side < 0 else "filter_n")
        box(cell, "m1", filt_x - 0.15, centre(filt_head[1])[1], filt_x + 0.15, LINE_FILTER + 0.15)
        box(cell, "m1", side * 0.53, switch["filter"][0], side * (0.47 + SWITCH_W), switch["filter"][1])

        # xp from the switch top to the bias head
        box(cell, "m1", side * 0.53, switch["xp"][0], side * (0.47 + SWITCH_W), switch["xp"][1])
        via_stack(cell, (side * 1.075 - 0.16, LINE_XP - 0.16, side * 1.075 + 0.16, LINE_XP + 0.16), "m1", "m2")
        via_stack(cell, pad(bias_head[1]), "li", "m2")
        box(cell, "m2", side * 0.915, LINE_XP - 0.15, bias_x - side * 0.15, LINE_XP + 0.15)
        box(cell, "m2", bias_x - 0.15, centre(bias_head[1])[1], bias_x + 0.15, LINE_XP + 0.15)

        # vref to the bias head
        via_stack(cell, pad(bias_head[0]), "li", "m2")

        # tap over the switch and vss down the side to the plate
        ptap(cell, ordered(side * 0.6, LINE_TAP - 0.2, side * 1.5, LINE_TAP + 0.2))
        box(cell, "m1", 0.0, LINE_TAP - 0.15, side * (EDGE - 0.3), LINE_TAP + 0.15)
        via_stack(cell, ordered(side * (EDGE - 0.7), LINE_TAP - 0.16, side * (EDGE - 0.3), LINE_TAP + 0.16), "m1", "m2")
        box(cell, "m2", side * (EDGE - 0.7), 7.8, side * (EDGE - 0.3), LINE_TAP + 0.16)
        via_stack(cell, ordered(side * (EDGE - 0.7), 7.8, side * (EDGE - 0.3), 8.2), "m2", "m3")

    # ------------------------------------------------------------------------
    # Coupling MIMs in cross-quad over the switches
    # ------------------------------------------------------------------------

    # Each coupling MIM is two 5 by 2.5 um halves, the p halves upper left and
    # lower right. Bottom plates meet on metal2 below the quad and top plates
    # on metal4 above it. Each pair of tracks swaps rows on the axis, where
    # xn dips to metal3 over xp, and outp to metal3 under outn. The quad and
    # the upper tracks keep 1.2 um from those jumpers.
    half = COUPLING / 2
    lower = COUPLING_Y
    upper = lower + half + 1.6
    for side in (-1, 1):
        x = 0.8 if side > 0 else -0.8 - COUPLING
        top = mim(cell, x, upper, COUPLING, half)
        mim(cell, x, lower, COUPLING, half)
        label(cell, "m4", top["top"], "outp" if side < 0 else "outn")

        # bottom plates: own half from the xp line, far half over the axis
        far_y = lower + half / 2
        near_y = upper + half / 2
        box(cell, "m3", *ordered(side * 5.94, upper - 0.14, side * 8.4, upper + half + 0.14))
        box(cell, "m3", *ordered(side * 5.94, lower - 0.14, side * 7.0, lower + half + 0.14))
        via_stack(cell, ordered(side * 8.0 - 0.185, near_y - 0.185, side * 8.0 + 0.185, near_y + 0.185), "m2", "m3")
        via_stack(cell, ordered(side * 6.6 - 0.185, far_y - 0.185, side * 6.6 + 0.185, far_y + 0.185), "m2", "m3")
        box(cell, "m2", *ordered(side * 7.85, LINE_XP - 0.15, side * 8.15, near_y + 0.185))
        box(cell, "m2", *ordered(side * 8.15, TRACK_LOW - 0.15, side * 0.415, TRACK_LOW + 0.15))
        box(cell, "m2", *ordered(-side * 6.75, TRACK_HIGH - 0.15, -side * 0.415, TRACK_HIGH + 0.15))
        box(cell, "m2", *ordered(-side * 6.45, TRACK_HIGH - 0.15, -side * 6.75, far_y + 0.185))

        # top plates: own half up to the low row, far half up the outer edge
        box(cell, "m4", *ordered(side * 3.05, upper + half - 0.5, side * 3.55, TRACK_A + 0.25))
        box(cell, "m4", *ordered(side * 3.55, TRACK_A - 0.25, side * 0.75, TRACK_A + 0.25))
        box(cell, "m4", *ordered(side * 5.8, far_y - 0.25, side * 7.75, far_y + 0.25))
        box(cell, "m4", *ordered(side * 7.25, far_y - 0.25, side * 7.75, TRACK_B + 0.25))
        box(cell, "m4", *ordered(side * 7.75, TRACK_B - 0.25, side * 0.75, TRACK_B + 0.25))

    # vss strip between lo and the crossing of xp and xn
    via_stack(cell, (-0.16, LINE_TAP - 0.16, 0.16, LINE_TAP + 0.16), "m1", "m2")
    box(cell, "m2", -1.2, LINE_TAP - 0.15, 1.2, LINE_TAP + 0.15)

    # xp and outn cross on their own layer
    box(cell, "m2", -0.15, TRACK_LOW - 0.15, 0.15, TRACK_HIGH + 0.15)
    box(cell, "m2", -0.415, TRACK_LOW - 0.15, 0.15, TRACK_LOW + 0.15)
    box(cell, "m2", -0.15, TRACK_HIGH - 0.15, 0.415, TRACK_HIGH + 0.15)
    box(cell, "m4", -0.25, TRACK_A - 0.25, 0.25, TRACK_B + 0.25)
    box(cell, "m4", -0.25, TRACK_A - 0.25, 0.75, TRACK_A + 0.25)
    box(cell, "m4", -0.75, TRACK_B - 0.25, 0.25, TRACK_B + 0.25)

    # xn and outp through metal3
    via_stack(cell, (0.415, TRACK_LOW - 0.185, 0.785, TRACK_LOW + 0.185), "m2", "m3")
    via_stack(cell, (-0.785, TRACK_HIGH - 0.185, -0.415, TRACK_HIGH + 0.185), "m2", "m3")
    box(cell, "m3", -0.785, TRACK_LOW - 0.185, 0.785, TRACK_LOW + 0.185)
    box(cell, "m3", -0.785, TRACK_LOW - 0.185, -0.415, TRACK_HIGH + 0.185)
    via_stack(cell, (-1.25, TRACK_A - 0.25, -0.75, TRACK_A + 0.25), "m3", "m4")
    via_stack(cell, (0.75, TRACK_B - 0.25, 1.25, TRACK_B + 0.25), "m3", "m4")
    box(cell, "m3", -1.25, TRACK_A - 0.25, 1.25, TRACK_A + 0.25)
    box(cell, "m3", 0.75, TRACK_A - 0.25, 1.25, TRACK_B + 0.25)

    # ------------------------------------------------------------------------
    # vref, vdd and nref
    # ------------------------------------------------------------------------

    box(cell, "m2", strip_x(1) - 0.15, LINE_VREF - 0.15, strip_x(16) + 0.15, LINE_VREF + 0.15)
    via_stack(cell, pad(heads[14][0]), "li", "m2")
    via_stack(cell, (-0.25, LINE_VREF - 0.25, 0.25, LINE_VREF + 0.25), "m2", "m4")
    box(cell, "m4", -0.25, PLATE_Y - 0.6, 0.25, LINE_VREF + 0.25)

    via_stack(cell, pad(heads[2][0]), "li", "m1")
    first = strip_x(2)
    box(cell, "m1", first - 0.15, LINE_VDD - 0.15, first + 0.15, LINE_VREF)
    box(cell, "m1", -EDGE + 0.4, LINE_VDD - 0.15, first + 0.15, LINE_VDD + 0.15)
    label(cell, "m1", (-EDGE + 0.4, LINE_VDD - 0.15, -EDGE + 1.2, LINE_VDD + 0.15), "vdd")

    # ------------------------------------------------------------------------
    # Lower divider switch and its tap
    # ------------------------------------------------------------------------

    ref = mos_row(cell, 20.8, 17.6, 2.0, 2, gate="top")
    drain = ref["straps"][1]
    via_stack(cell, pad(heads[15][0]), "li", "m1")
    last = strip_x(15)
    box(cell, "m1", last - 0.15, LINE_VDD - 0.15, last + 0.15, LINE_VREF)
    box(cell, "m1", last - 0.15, LINE_VDD - 0.15, drain[2], LINE_VDD + 0.15)
    box(cell, "m1", drain[0], LINE_VDD - 0.15, drain[2], drain[1] + 0.1)

    tap = ptap(cell, (23.2, 17.6, 23.7, 19.6))
    for strap in (ref["straps"][0], ref["straps"][2], tap):
        mid = (strap[0] + strap[2]) / 2
        via_stack(cell, (mid - 0.145, 18.44, mid + 0.145, 18.76), "m1", "m2")
    box(cell, "m2", ref["straps"][0][0], 18.44, EDGE - 0.3, 18.76)

    # ------------------------------------------------------------------------
    # Upper divider switch and its tap
    # ------------------------------------------------------------------------

    # outer strips to the foot of the last upper strip, the middle one to vref
    upper = mos_row(cell, UPPER_CUT_X, 17.6, 2.0, 2, gate="bottom")
    outer, middle = upper["straps"][0], upper["straps"][1]
    far_strap = upper["straps"][2]
    foot = strip_x(5)
    via_stack(cell, (foot - 0.25, 19.6, foot + 0.25, 20.05), "li", "m1")
    box(cell, "m1", foot - 0.25, 19.75, far_strap[2], 20.05)
    for strap in (outer, far_strap):
        box(cell, "m1", strap[0], strap[3], strap[2], 20.05)
    mid = (middle[0] + middle[2]) / 2
    via_stack(cell, (mid - 0.145, LINE_VREF - 0.16, mid + 0.145, LINE_VREF + 0.16), "m1", "m2")

    # tap to the vss plate, which ends above the vref MIM
    tap = ptap(cell, (UPPER_CUT_X + 1.9, 17.6, UPPER_CUT_X + 2.4, 19.6))
    via_stack(cell, (tap[0], 17.6, tap[2], 18.0), "m1", "m3")
    box(cell, "m3", tap[0], PLATE_Y - 0.08, tap[2], 18.0)

    # ------------------------------------------------------------------------
    # Off-state hold divider
    # ------------------------------------------------------------------------

    # One serpentine from vdd at the left through the upper strips to the
    # vref tap, then the lower strips to the plate. The strips share one
    # implant window, since each alone would be narrower than rpm may be.
    first_x = HOLD_TAP_X - HOLD_PITCH * (HOLD_UPPER - 0.5)
    xs = [first_x + index * HOLD_PITCH for index in range(HOLD_STRIPS)]
    hold = [res_high_po(cell, x, HOLD_Y, HOLD_LENGTH, HOLD_WIDTH) for x in xs]
    window = (xs[0] - HOLD_WIDTH / 2, HOLD_Y - HEAD, xs[-1] + HOLD_WIDTH / 2, HOLD_Y + HOLD_LENGTH + HEAD)
    for name, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(cell, name, window[0] - grow, window[1] - grow, window[2] + grow, window[3] + grow)
    for index in range(HOLD_STRIPS - 1):
        jumper(cell, hold[index][index % 2], hold[index + 1][index % 2])

    # vdd down the left edge
    top = centre(hold[0][1])[1]
    via_stack(cell, pad(hold[0][1]), "li", "m2")
    box(cell, "m2", HOLD_VDD_X - 0.15, top - 0.15, xs[0], top + 0.15)
    box(cell, "m2", HOLD_VDD_X - 0.15, top - 0.15, HOLD_VDD_X + 0.15, LINE_VDD + 0.16)
    via_stack(cell, (HOLD_VDD_X - 0.15, LINE_VDD - 0.16, HOLD_VDD_X + 0.15, LINE_VDD + 0.16), "m1", "m2")

    # vref up through the gap between the vref and filter MIMs
    low = centre(hold[HOLD_UPPER][0])[1]
    via_stack(cell, (HOLD_TAP_X - 0.25, low - 0.25, HOLD_TAP_X + 0.25, low + 0.25), "li", "m2")
    box(cell, "m2", HOLD_TAP_X - 0.15, low, HOLD_TAP_X + 0.15, LINE_VREF)

    # last strip to the plate
    end = pad(hold[-1][1])
    via_stack(cell, end, "li", "m3")
    box(cell, "m3", end[0], end[1], end[2], plate_low + 0.5)

    # ------------------------------------------------------------------------
    # en and lo
    # ------------------------------------------------------------------------

    bar = ref["bars"]["top"]
    box(cell, "m1", bar[0], bar[1], 22.8, bar[3])
    box(cell, "m1", 22.5, LINE_EN - 0.15, 22.8, bar[3])
    box(cell, "m1", -0.145, LINE_EN - 0.15, 22.8, LINE_EN + 0.15)

    # the upper switch takes en from the same line
    gate = upper["bars"]["bottom"]
    box(cell, "m1", gate[0], LINE_EN - 0.15, -0.145, LINE_EN + 0.15)
    box(cell, "m1", gate[0], LINE_EN - 0.15, gate[2], gate[3])
    box(cell, "m1", -0.145, LINE_EN - 0.15, 0.145, en_y)
    label(cell, "m1", (22.5, LINE_EN - 0.15, 22.8, LINE_EN + 0.6), "en")

    # lo leaves downwards, so that it passes under no track of xp or xn
    via_stack(cell, (-0.16, lo_y - 0.16, 0.16, lo_y + 0.16), "m1", "m2")
    box(cell, "m2", -0.15, LINE_LO, 0.15, lo_y)
    label(cell, "m2", (-0.15, LINE_LO, 0.15, LINE_LO + 0.6), "lo")

    finish(cell)
    return cell
