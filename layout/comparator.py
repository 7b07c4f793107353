# ----------------------------------------------------------------------------
# comparator.py      StrongARM comparator with SR output latch
# ----------------------------------------------------------------------------

from core import BAR, BAR_GAP, SD, box, finish, gate_bar, label, mos_row, ntap, ptap, stack

# ============================================================================
# Floor plan
# ============================================================================

# The a half is drawn at x < 0 and the b half is its mirror image, so xa, outa
# and q see the same wiring as xb, outb and qb, apart from where they cross.
# From the top: the input pair with the tail switch, the latch pfets, the
# latch and reset nfets, the substrate tap, then the two NOR gates of the SR
# latch. Metal1 runs vertically, metal2 horizontally and metal3 carries the
# nets that pass from one row to another.

PAIR_W     = 6.0     # pair finger
PAIR_L     = 0.75
PAIR       = "AABBBBAA"

TAP_TOP    = (7.6, 8.1)
LINE_OP    = 7.05
BUS_TAIL   = 2.8
BUS_XB     = 1.5
BUS_XA     = 0.7
DROP_X     = 4.68    # xa and xb down to the latch, over the reset xr3 (xr4)

ROW_P      = -1.2    # top of the latch pfets
STRAP_TOP  = -1.66   # via row on their strips
TRACK_CLKB = -6.2
TRACK_OUTA = -6.8
TRACK_OUTB = -7.4
ROW_N      = -8.4    # top of the latch and reset nfets
TRACK_LOW  = -8.65
XA_FOOT    = -9.3
TAP_MID    = (-11.3, -10.8)

TRACK_Q    = -12.1
ROW_SN     = -12.6   # top of the NOR nfets
LINE_GATES = -14.9   # strobe, outa and outb onto their gate links
TRACK_QE   = -14.55
TRACK_QBE  = -15.25
ROW_SP     = -16.2   # top of the NOR pfets
TRACK_QM   = -18.4
TAP_LOW    = (-19.6, -19.1)

LATCH_X    = 3.6     # xm3 over xm5
RESET_X    = 4.9     # xr3 (xr4)
CLEAR_X    = 6.1     # xr1 (xr2)
TAIL_X     = 7.02    # half of xmt
DUMMY_X    = 5.37
NOR_IN_X   = 3.305   # xq1 over xq3, gate outa
NOR_FB_X   = 1.2     # xq2 over xq4, gate qb
CLOCK_X    = -7.6    # clock inverter, a side only
STROBE_X   = -8.9
VDD_X      = 8.4

EDGE       = 8.7
PIN_TOP    = 9.0
PIN_LOW    = -20.6

def vertical(cell, metal, x, y1, y2):
    half = 0.145 if metal == "m1" else 0.15
    return box(cell, metal, x - half, y1, x + half, y2)


def horizontal(cell, metal, y, x1, x2):
    return box(cell, metal, min(x1, x2) - 0.145, y - 0.15, max(x1, x2) + 0.145, y + 0.15)


def mid(rect):
    return (rect[0] + rect[2]) / 2


def extend(cell, strap, y):
    """Metal1 strap of a strip stretched to y."""
    box(cell, "m1", strap[0], min(strap[1], y), strap[2], max(strap[3], y))


def device(cell, side, centre, top, w, l=0.15, nf=1, kind="n", gate="top"):
    """mos_row centred on side * centre with its top at top, straps listed inner first."""
    width = (nf + 1) * SD + nf * l
    row = mos_row(cell, side * centre - width / 2, top - w, w, nf, l=l, kind=kind, gate=gate)
    if side < 0:
        row["straps"] = row["straps"][::-1]
    return row


def link(cell, upper, lower):
    """Gate bars of a pfet and its nfet, one above the other, joined on metal1."""
    box(cell, "m1", max(upper[0], lower[0]), min(upper[1], lower[1]),
        min(upper[2], lower[2]), max(upper[3], lower[3]))

# ============================================================================
# Input pair
# ============================================================================


def input_pair(cell):
    """xm1 (A) and xm2 (B) as pairs of fingers in ABBA order on one island.

    Every drain strip lies between two fingers of its own device, and the tail
    takes the five strips between, so xa and xb each have two inner strips.
    """
    width = (len(PAIR) + 1) * SD + len(PAIR) * PAIR_L
    row = mos_row(cell, -width / 2, 0.0, PAIR_W, len(PAIR), l=PAIR_L, kind="p", gate=None)

    # op bars over the outer pairs, on over the inner four
    bar_y = PAIR_W + BAR_GAP
    for centre in row["fingers"]:
        box(cell, "poly", centre - PAIR_L / 2, PAIR_W, centre + PAIR_L / 2, bar_y + BAR)
    fingers = row["fingers"]
    bars = {
        "op": [gate_bar(cell, fingers[0:2], bar_y), gate_bar(cell, fingers[6:8], bar_y)],
        "on": gate_bar(cell, fingers[2:6], bar_y),
    }

    # strips: tail on even ones, then xa, xb, xb, xa
    drains = {1: "xa", 3: "xb", 5: "xb", 7: "xa"}
    buses = {"tail": BUS_TAIL, "xa": BUS_XA, "xb": BUS_XB}
    for index, strap in enumerate(row["straps"]):
        net = drains.get(index, "tail")
        stack(cell, mid(strap), buses[net], "m2")
    return row, bars

# ============================================================================
# Cell
# ============================================================================


def draw(layout):
    cell = layout.create_cell("comparator")

    # ------------------------------------------------------------------------
    # Input pair, dummies and tail switch
    # ------------------------------------------------------------------------

    pair, bars = input_pair(cell)
    vdd_top = ntap(cell, (-EDGE + 0.7, TAP_TOP[0], EDGE, TAP_TOP[1]))
    label(cell, "m1", (-EDGE + 0.7, TAP_TOP[0], -EDGE + 1.7, TAP_TOP[1]), "vdd")

    # op joins its two bars above on, which leaves upwards on metal2
    left, right = bars["op"]
    for bar in bars["op"]:
        box(cell, "m1", bar[0], bar[1], bar[2], LINE_OP + 0.15)
    box(cell, "m1", left[0], LINE_OP - 0.15, right[2], LINE_OP + 0.15)
    op_x = mid(left) + 0.1
    box(cell, "m1", op_x - 0.3, LINE_OP - 0.15, op_x + 0.3, LINE_OP + 0.15)
    box(cell, "via", op_x - 0.075, LINE_OP - 0.075, op_x + 0.075, LINE_OP + 0.075)
    box(cell, "m2", op_x - 0.3, LINE_OP - 0.15, op_x + 0.3, LINE_OP + 0.15)
    op = vertical(cell, "m2", op_x, LINE_OP - 0.15, PIN_TOP)
    label(cell, "m2", (op[0], PIN_TOP - 0.6, op[2], PIN_TOP), "op")

    on_bar = bars["on"]
    on_y = (on_bar[1] + on_bar[3]) / 2
    box(cell, "via", -0.075, on_y - 0.075, 0.075, on_y + 0.075)
    box(cell, "m2", -0.3, on_bar[1], 0.3, on_bar[3])
    on = vertical(cell, "m2", 0.0, on_bar[1], PIN_TOP)
    label(cell, "m2", (on[0], PIN_TOP - 0.6, on[2], PIN_TOP), "on")

    # Dummies sit on islands of their own with every terminal on vdd, so that
    # LVS drops them as shorted devices.
    for side in (-1, 1):
        dummy = device(cell, side, DUMMY_X, PAIR_W, PAIR_W, l=PAIR_L, kind="p", gate="top")
        box(cell, "m1", dummy["diff"][0], dummy["straps"][0][1], dummy["diff"][2], TAP_TOP[0])

    # tail switch in two halves, drains on the middle strip
    tail_ends = []
    for side in (-1, 1):
        half = device(cell, side, TAIL_X, 2.0, 2.0, nf=2, kind="p", gate="bottom")
        inner, middle, outer = half["straps"]
        for strap in (inner, outer):
            extend(cell, strap, TAP_TOP[0])
        extend(cell, middle, BUS_TAIL + 0.225)
        stack(cell, mid(middle), BUS_TAIL, "m2")
        tail_ends.append(mid(middle))

        # clkb down the outer edge to its track
        bar = half["bars"]["bottom"]
        vertical(cell, "m1", side * TAIL_X, TRACK_CLKB - 0.225, bar[3])
        stack(cell, side * TAIL_X, TRACK_CLKB, "m2")

    horizontal(cell, "m2", BUS_TAIL, tail_ends[0], tail_ends[1])
    # xa and xb buses on two rows, since each reaches both ends of the pair
    horizontal(cell, "m2", BUS_XA, -DROP_X, pair["straps"][7][0] + 0.145)
    horizontal(cell, "m2", BUS_XB, pair["straps"][1][0] + 0.145, DROP_X)

    # ------------------------------------------------------------------------
    # Latch and reset halves
    # ------------------------------------------------------------------------

    # own output track first, then the one of the other half
    halves = {-1: (TRACK_OUTA, TRACK_OUTB), 1: (TRACK_OUTB, TRACK_OUTA)}
    for side, (own_track, other_track) in halves.items():
        pfet = device(cell, side, LATCH_X, ROW_P, 4.0, l=0.3, kind="p", gate="bottom")
        nfet = device(cell, side, LATCH_X, ROW_N, 2.0, l=0.3, gate="top")
        reset = device(cell, side, RESET_X, ROW_N, 0.5, gate="top")
        clear = device(cell, side, CLEAR_X, ROW_N, 0.5, gate="top")

        # xa from the pair to xm3 and down to xr3 on metal3
        drop = side * DROP_X
        vertical(cell, "m2", drop, STRAP_TOP, (BUS_XA if side < 0 else BUS_XB) + 0.15)
        p_inner, p_outer = pfet["straps"]
        stack(cell, mid(p_outer), STRAP_TOP, "m2")
        horizontal(cell, "m2", STRAP_TOP, drop, mid(p_outer))
        stack(cell, drop, STRAP_TOP, "m3", bottom="m2")
        vertical(cell, "m3", drop, XA_FOOT, STRAP_TOP)
        reset_inner, reset_outer = reset["straps"]
        extend(cell, reset_inner, XA_FOOT - 0.225)
        stack(cell, drop, XA_FOOT, "m3")

        # outa on metal3 from xm3 down to the NOR gate
        n_inner, n_outer = nfet["straps"]
        column = side * NOR_IN_X
        stack(cell, mid(p_inner), STRAP_TOP, "m3")
        stack(cell, mid(n_inner), TRACK_LOW, "m3")
        vertical(cell, "m3", column, LINE_GATES - 0.225, STRAP_TOP + 0.225)
        stack(cell, column, own_track, "m3", bottom="m2")
        horizontal(cell, "m2", own_track, column, -side * LATCH_X)

        # xr1 drain to xm5 drain
        clear_inner, clear_outer = clear["straps"]
        stack(cell, mid(clear_inner), TRACK_LOW, "m2")
        horizontal(cell, "m2", TRACK_LOW, mid(clear_inner), mid(n_inner))

        # cross-coupled gates, taking the other half's output
        link(cell, pfet["bars"]["bottom"], nfet["bars"]["top"])
        stack(cell, side * LATCH_X, other_track, "m2")

        # clkb to the reset gates
        for reset_row in (reset, clear):
            bar = reset_row["bars"]["top"]
            vertical(cell, "m1", mid(bar), bar[1], TRACK_CLKB + 0.225)
            stack(cell, mid(bar), TRACK_CLKB, "m2")

        # sources to the substrate tap
        for strap in (n_outer, reset_outer, clear_outer):
            extend(cell, strap, TAP_MID[1])

    horizontal(cell, "m2", TRACK_CLKB, CLOCK_X, TAIL_X)
    stack(cell, CLOCK_X, TRACK_CLKB, "m3", bottom="m2")

    ptap(cell, (-EDGE + 0.4, TAP_MID[0], EDGE - 0.7, TAP_MID[1]))
    label(cell, "m1", (-EDGE + 0.4, TAP_MID[0], -EDGE + 1.4, TAP_MID[1]), "vss")

    # ------------------------------------------------------------------------
    # SR latch, one NOR gate a half
    # ------------------------------------------------------------------------

    # q = nor(outa, qb) on the a side, qb = nor(outb, q) on the b side
    for side, own_track in ((-1, TRACK_QE), (1, TRACK_QBE)):
        input_n = device(cell, side, NOR_IN_X, ROW_SN, 0.42, gate="bottom")
        back_n = device(cell, side, NOR_FB_X, ROW_SN, 0.42, gate="bottom")
        input_p = device(cell, side, NOR_IN_X, ROW_SP, 1.68, kind="p", gate="top")
        back_p = device(cell, side, NOR_FB_X, ROW_SP, 1.68, kind="p", gate="top")
        output = side * (NOR_FB_X - 0.22)

        # nfet drains (xq1, xq2) on metal2
        in_q, in_vss = input_n["straps"]
        back_vss, back_q = back_n["straps"]
        for strap in (in_q, back_q):
            extend(cell, strap, TRACK_Q + 0.225)
            stack(cell, mid(strap), TRACK_Q, "m2")
        for strap in (in_vss, back_vss):
            extend(cell, strap, TAP_MID[0])
        horizontal(cell, "m2", TRACK_Q, mid(in_q), output)

        # series pfets (xq3, xq4) under them
        in_mid, in_vdd = input_p["straps"]
        back_q_p, back_mid = back_p["straps"]
        for strap in (in_mid, back_mid):
            extend(cell, strap, TRACK_QM - 0.15)
        horizontal(cell, "m1", TRACK_QM, mid(in_mid), mid(back_mid))
        extend(cell, in_vdd, TAP_LOW[1])
        extend(cell, back_q_p, TRACK_QM)
        stack(cell, output, TRACK_QM, "m3")

        # output on metal3, through the feedback track of the other half
        stack(cell, output, TRACK_Q, "m3", bottom="m2")
        stack(cell, output, own_track, "m3", bottom="m2")
        vertical(cell, "m3", output, TRACK_QM, TRACK_Q)
        horizontal(cell, "m2", own_track, output, -side * NOR_FB_X)
        stack(cell, -side * NOR_FB_X, own_track, "m2")

        # gates: outa at the input column, the other output at the feedback one
        link(cell, input_p["bars"]["top"], input_n["bars"]["bottom"])
        link(cell, back_p["bars"]["top"], back_n["bars"]["bottom"])
        stack(cell, side * NOR_IN_X, LINE_GATES, "m3")

    q = vertical(cell, "m3", -(NOR_FB_X - 0.22), PIN_LOW, TRACK_QM)
    label(cell, "m3", (q[0], PIN_LOW, q[2], PIN_LOW + 0.6), "q")

    # ------------------------------------------------------------------------
    # Clock inverter
    # ------------------------------------------------------------------------

    clock_n = device(cell, 1, CLOCK_X, ROW_SN, 1.0, nf=2, gate="bottom")
    clock_p = device(cell, 1, CLOCK_X, ROW_SP, 2.0, nf=2, kind="p", gate="top")
    outer_n, clkb_n, inner_n = clock_n["straps"]
    outer_p, clkb_p, inner_p = clock_p["straps"]
    for strap in (outer_n, inner_n):
        extend(cell, strap, TAP_MID[0])
    for strap in (outer_p, inner_p):
        extend(cell, strap, TAP_LOW[1])
    extend(cell, clkb_n, TRACK_Q + 0.225)
    extend(cell, clkb_p, TRACK_QM - 0.225)
    stack(cell, CLOCK_X, TRACK_Q, "m3")
    stack(cell, CLOCK_X, TRACK_QM, "m3")
    vertical(cell, "m3", CLOCK_X, TRACK_QM, TRACK_CLKB)

    # strobe from the top edge, beside the pair's inputs
    link(cell, clock_p["bars"]["top"], clock_n["bars"]["bottom"])
    box(cell, "m1", STROBE_X - 0.145, LINE_GATES - 0.15, CLOCK_X, LINE_GATES + 0.15)
    stack(cell, STROBE_X, LINE_GATES, "m3")
    strobe = vertical(cell, "m3", STROBE_X, LINE_GATES - 0.225, PIN_TOP)
    label(cell, "m3", (strobe[0], PIN_TOP - 0.6, strobe[2], PIN_TOP), "strobe")

    # ------------------------------------------------------------------------
    # Wells and supplies
    # ------------------------------------------------------------------------

    box(cell, "nwell", -EDGE + 0.5, -5.5, EDGE + 0.18, TAP_TOP[1] + 0.18)
    box(cell, "nwell", -EDGE + 0.12, TAP_LOW[0] - 0.18, EDGE + 0.18, -15.0)
    vdd_low = ntap(cell, (-EDGE + 0.3, TAP_LOW[0], EDGE, TAP_LOW[1]))

    # both vdd taps joined up the b edge
    for tap in (vdd_top, vdd_low):
        stack(cell, VDD_X, (tap[1] + tap[3]) / 2, "m2")
    vertical(cell, "m2", VDD_X, (vdd_low[1] + vdd_low[3]) / 2, (vdd_top[1] + vdd_top[3]) / 2)

    finish(cell)
    return cell
