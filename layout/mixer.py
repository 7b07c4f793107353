# ----------------------------------------------------------------------------
# mixer.py      Upconverter core: pair, tail switch, coupling MIMs
# ----------------------------------------------------------------------------

from core import box, finish, label, mim, mos_row, ptap, via_stack

# ============================================================================
# Floorplan
# ============================================================================

W_PAIR   = 5.0      # pair finger
W_TAIL   = 4.0      # tail switch finger
GAP      = 0.40     # between pair islands
GAP_TAIL = 0.60     # tail switch to the first dummy

OUTN_BUS = (0.20, 1.10)
TAIL_BUS = (2.10, 2.90)
OUTP_BUS = (3.90, 4.80)
GP_BUS   = (5.60, 6.40)
GN_BUS   = (-1.40, -0.60)
TAP_TOP  = (6.80, 7.30)
TAP_LOW  = (-2.30, -1.80)

CC_SIDE  = 25.5     # coupling MIM
CC_GAP   = 1.20     # via2 on a gate bus to the coupling MIM plate

OUT_X    = (35.0, 37.0)
OUT_STUB = 3.0      # output pins on metal3

PAIR = "ABBAABBA"


def draw(layout):
    cell = layout.create_cell("mixer")
    centre = (OUTP_BUS[1] + OUTN_BUS[0]) / 2

    # tail switch
    tail = mos_row(cell, 0.0, centre - W_TAIL / 2, W_TAIL, 16, gate="top")
    x = tail["diff"][2] + GAP_TAIL

    # pair with end dummies
    dummies, islands = [], []
    dummies.append(mos_row(cell, x, 0.0, W_PAIR, 1, gate="top"))
    x = dummies[0]["diff"][2] + GAP
    for side in PAIR:
        islands.append((side, mos_row(cell, x, 0.0, W_PAIR, 5, gate="top" if side == "A" else "bottom")))
        x = islands[-1][1]["diff"][2] + GAP
    dummies.append(mos_row(cell, x, 0.0, W_PAIR, 1, gate="top"))
    right = dummies[1]["diff"][2]

    # substrate taps
    tap_left, tap_right = -0.6, OUT_X[1] + 1.0
    vss_top = ptap(cell, (tap_left, TAP_TOP[0], tap_right, TAP_TOP[1]))
    ptap(cell, (tap_left, TAP_LOW[0], tap_right, TAP_LOW[1]))
    box(cell, "m1", tap_left, TAP_LOW[0], tail["diff"][0], TAP_TOP[1])
    box(cell, "m1", tap_right - 0.5, TAP_LOW[0], tap_right, TAP_TOP[1])

    # dummies tied to vss
    for dummy in dummies:
        x1, _, x2, _ = dummy["diff"]
        box(cell, "m1", x1, dummy["straps"][0][1], x2, TAP_TOP[0])

    # tail switch sources down to the lower tap, drains to the tail bus
    for index, strap in enumerate(tail["straps"]):
        if index % 2 == 0:
            box(cell, "m1", strap[0], TAP_LOW[1], strap[2], strap[3])
        else:
            via_stack(cell, (strap[0], TAIL_BUS[0], strap[2], TAIL_BUS[1]), "m1", "m2")

    # lo up to its label
    bar = tail["bars"]["top"]
    box(cell, "m1", bar[0], bar[1], bar[2], bar[3] + 0.5)
    via_stack(cell, (bar[0], bar[3] + 0.1, bar[2], bar[3] + 0.5), "m1", "m2")
    lo = box(cell, "m2", bar[0], bar[3] + 0.1, bar[0] + 1.5, TAP_TOP[1] + 1.0)
    label(cell, "m2", (lo[0], TAP_TOP[1] + 0.2, lo[2], lo[3]), "lo")

    # pair strips
    for side, row in islands:
        drain_bus = OUTP_BUS if side == "A" else OUTN_BUS
        for index, strap in enumerate(row["straps"]):
            bus = TAIL_BUS if index % 2 == 0 else drain_bus
            via_stack(cell, (strap[0], bus[0], strap[2], bus[1]), "m1", "m2")

    # pair gates
    for side, row in islands:
        if side == "A":
            bar = row["bars"]["top"]
            box(cell, "m1", bar[0], bar[1], bar[2], GP_BUS[1])
            via_stack(cell, (bar[0], GP_BUS[0], bar[2], GP_BUS[1]), "m1", "m2")
        else:
            bar = row["bars"]["bottom"]
            box(cell, "m1", bar[0], GN_BUS[0], bar[2], bar[3])
            via_stack(cell, (bar[0], GN_BUS[0], bar[2], GN_BUS[1]), "m1", "m2")

    # buses
    first = islands[0][1]["diff"][0]
    last = islands[-1][1]["diff"][2]
    box(cell, "m2", tail["straps"][1][0], TAIL_BUS[0], last, TAIL_BUS[1])
    box(cell, "m2", first, OUTP_BUS[0], OUT_X[1], OUTP_BUS[1])
    box(cell, "m2", first, OUTN_BUS[0], OUT_X[1], OUTN_BUS[1])
    gp = box(cell, "m2", first, GP_BUS[0], last, GP_BUS[1])
    gn = box(cell, "m2", first, GN_BUS[0], last, GN_BUS[1])
    label(cell, "m2", gp, "gp")
    label(cell, "m2", gn, "gn")

    # coupling MIMs, bottom plate on the gate bus
    cc_left = (first + last) / 2 - CC_SIDE / 2
    top_cap = mim(cell, cc_left, GP_BUS[1] + CC_GAP, CC_SIDE, CC_SIDE)
    low_cap = mim(cell, cc_left, GN_BUS[0] - CC_GAP - CC_SIDE, CC_SIDE, CC_SIDE)
    box(cell, "m3", first, GP_BUS[0], last, top_cap["bottom"][1])
    box(cell, "m3", first, low_cap["bottom"][3], last, GN_BUS[1])
    via_stack(cell, gp, "m2", "m3")
    via_stack(cell, gn, "m2", "m3")
    label(cell, "m4", top_cap["top"], "bbp")
    label(cell, "m4", low_cap["top"], "bbn")

    # output pins
    via_stack(cell, (OUT_X[0], OUTP_BUS[0], OUT_X[1], OUTP_BUS[1]), "m2", "m3")
    via_stack(cell, (OUT_X[0], OUTN_BUS[0], OUT_X[1], OUTN_BUS[1]), "m2", "m3")
    outp = box(cell, "m3", OUT_X[0], OUTP_BUS[0], OUT_X[1], OUTP_BUS[1] + OUT_STUB)
    outn = box(cell, "m3", OUT_X[0], OUTN_BUS[0] - OUT_STUB, OUT_X[1], OUTN_BUS[1])
    label(cell, "m3", outp, "outp")
    label(cell, "m3", outn, "outn")

    label(cell, "m1", vss_top, "vss")

    finish(cell)
    return cell
