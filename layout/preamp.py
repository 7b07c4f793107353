# ----------------------------------------------------------------------------
# preamp.py      Auto-zeroed PMOS-input preamplifier and its loop breaks
# ----------------------------------------------------------------------------

import klayout.db as kdb

from core import (BAR, BAR_GAP, SD, box, finish, gate_bar, label, mim, mos_row, ntap, ptap,
                  res_high_po, stack, via_stack)

# ============================================================================
# Floor plan
# ============================================================================

# From the bottom up come the poly resistors, the loads over the substrate
# tap, the enable and tail pfets, the input pair in a well of its own, the switches
# and the two storage MIMs. The p side (on, gp, platep, sp) is drawn at x < 0
# and the n side is its mirror image. The phase logic stands to the right.
# Metal2 runs horizontally, metal3 vertically, and the MIM plates take
# metal3 and metal4.

RES_Y          = 2.5          # lower end of the resistor bodies
CM_LENGTH      = 13.75        # eight strips a side make 110 um
CM_PITCH       = 1.6
TOP_LENGTH     = 10.265       # four strips make 41.06 um
LOW_LENGTH     = 7.65         # two strips make 15.3 um
DIV_END        = 16.19        # upper end of the divider bodies, under LINE_HEAD
DIV_X          = 14.0         # first divider strip
DIV_PITCH      = 2.3
LINE_HEAD      = 17.3         # via pads on the upper resistor heads

TAP_LOW        = (19.8, 20.3)
LOAD_Y         = 21.0
LOAD_W         = 5.0
LOAD_L         = 2.0
LINE_LON       = 22.5
LINE_LOP       = 24.5
LINE_NB        = 26.365
PIN_BREAK      = 26.95        # cm and tailgate pins
LINE_ENB       = 27.5

TAIL_Y         = 28.5         # enable and tail pfets
TAIL_W         = 4.0
LINE_VDD       = 29.3
LINE_TOP       = 31.5
TAP_VDD_X      = 4.5

TAP_TAIL       = (35.1, 35.6)
PAIR_Y         = 36.0
PAIR_W         = 4.5
PAIR_L         = 0.5
# Finger pairs of xmip (A) and xmin (B) about one centroid, with a dummy at
# each end, so that gradients and edges move both sides alike and leave less
# offset for the MIMs to store.
PAIR           = "ABBAABBA"
LINE_PON       = 37.2
LINE_POP       = 39.3
LINE_GUARD     = 41.0         # vss under the gate lines
LINE_GP        = 41.6
LINE_GN        = 42.2

LINE_SHIELD    = 42.8         # vss between the gate lines and the logic tracks
LINE_AMP       = 43.4
LINE_PARK      = 44.0
SWITCH_Y       = 44.6
SWITCH_W       = 0.84
LINE_SW        = 45.02        # pads on the switch strips
LINE_PLATE     = 45.8
LINE_HOLD      = 46.35
LINE_VR        = 46.9
TAP_HIGH       = (47.5, 48.0)

# The storage quarters stack ABBABAAB about one centroid, so that a
# dielectric gradient keeps the two 1 pF sides equal and their kT/C and
# injected charge common mode. Each side also has one end row.
MIM_Y          = 49.1
MIM_W          = 22.2
MIM_UNIT       = 5.55
MIM_GAP        = 1.6
MIM_ROWS       = "ABBABAAB"

OUT_X          = 10.5         # on and op risers
HOLD_SWITCH_X  = 12.035       # xmhp (xmhn)
INPUT_SWITCH_X = 14.385       # xmsp (xmsn)
PLATE_SWITCH_X = 15.435       # xmvp (xmvn)
GATE_X         = 12.9         # gp and gn risers
PLATE_X        = 14.91        # platep and platen risers
EDGE           = 17.7
VSS_X          = 17.5
PIN_X          = 16.75

# phase logic columns xin, xia, xib, xic, xid, then the nor gate's park and az halves
LOGIC_X        = 28.5
LOGIC_PITCH    = 1.5
LOGIC_TAP_LOW  = (32.6, 33.1)
LOGIC_N_Y      = 34.0
LOGIC_P_Y      = 37.03
LOGIC_TAP_HIGH = (39.6, 40.1)
LINK_CHAIN     = 35.3
LINK_INPUT     = 36.1
LOGIC_EDGE     = 41.3
LOGIC_VDD_X    = 41.0
LOGIC_VSS_X    = 40.4
VR_X           = 22.05        # vr riser between the divider halves
NVR_X          = 23.0         # divider switch xmvr
NVR_Y          = 20.9
LINE_NVR       = 21.9

# ============================================================================
# Wiring
# ============================================================================


def pad(cell, x, y, bottom, top, half=0.2):
    return via_stack(cell, (x - half, y - half, x + half, y + half), bottom, top)


def run(cell, metal, x1, y1, x2, y2, half=0.15):
    """Straight wire of width 2 half from (x1, y1) to (x2, y2), one axis."""
    return box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def mid(rect):
    return (rect[0] + rect[2]) / 2


def extend(cell, strap, y):
    box(cell, "m1", strap[0], min(strap[1], y), strap[2], max(strap[3], y))


# port name to its metal and pin box in the core
PORTS = {}


def port(cell, metal, rect, text):
    label(cell, metal, rect, text)
    PORTS[text] = (metal, rect)


def pin(cell, metal, x, y, text, half=0.15, length=0.25):
    """Port on a wire of width 2 half through (x, y)."""
    port(cell, metal, (x - half, y - length, x + half, y + length), text)


def device(cell, side, centre, y, w, nf=1, l=0.15, kind="n", gate="top"):
    """mos_row centred on side * centre from y up, straps listed inner first."""
    width = (nf + 1) * SD + nf * l
    row = mos_row(cell, side * centre - width / 2, y, w, nf, l=l, kind=kind, gate=gate)
    if side < 0:
        row["straps"] = row["straps"][::-1]
    return row

# ============================================================================
# Resistors
# ============================================================================


def jumper(cell, first, second):
    box(cell, "li", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])


def serpentine(cell, xs, y, lengths, width):
    """Strips at xs joined end to end, starting and ending at an upper head."""
    heads = [res_high_po(cell, x, y, length, width) for x, length in zip(xs, lengths)]
    for index in range(len(xs) - 1):
        jumper(cell, heads[index][index % 2], heads[index + 1][index % 2])
    return heads


def resistors(cell):
    """xrcn, xrcp and the vr divider; returns the x of each terminal's upper head."""
    cm_xs = [(index + 0.5) * CM_PITCH for index in range(8)]
    left = serpentine(cell, [-x for x in cm_xs], RES_Y, [CM_LENGTH] * 8, 0.35)
    right = serpentine(cell, cm_xs, RES_Y, [CM_LENGTH] * 8, 0.35)
    jumper(cell, left[0][1], right[0][1])

    top_xs = [DIV_X + index * DIV_PITCH for index in range(4)]
    low_xs = [DIV_X + index * DIV_PITCH for index in range(4, 6)]
    upper = serpentine(cell, top_xs, DIV_END - TOP_LENGTH, [TOP_LENGTH] * 4, 1.0)
    lower = serpentine(cell, low_xs, DIV_END - LOW_LENGTH, [LOW_LENGTH] * 2, 1.0)
    jumper(cell, upper[-1][1], lower[0][1])

    # The 0.35 um strips share one implant window, since a lone one would be
    # narrower than rpm may be. The divider strips keep their own, which end
    # with their heads as Magic's contact rule needs.
    window = (-cm_xs[-1] - 0.175, RES_Y - 2.08, cm_xs[-1] + 0.175, RES_Y + CM_LENGTH + 2.08)
    for name, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(cell, name, window[0] - grow, window[1] - grow, window[2] + grow, window[3] + grow)

    return {"on": -cm_xs[-1], "op": cm_xs[-1], "cm": 0.0, "vdd": top_xs[0],
            "vr": (top_xs[-1] + low_xs[0]) / 2, "nvr": low_xs[-1]}

# ============================================================================
# Loads, enable and tail pfets
# ============================================================================


def loads(cell):
    """xmlp (A) and xmln (B) in ABBA finger pairs under one nb bar."""
    width = 9 * SD + 8 * LOAD_L
    row = mos_row(cell, -width / 2, LOAD_Y, LOAD_W, 8, l=LOAD_L, gate="top")
    straps = row["straps"]
    for strap in straps[0::2]:
        extend(cell, strap, TAP_LOW[1])
    for index in (1, 7):
        stack(cell, mid(straps[index]), LINE_LON, "m2")
    for index in (3, 5):
        stack(cell, mid(straps[index]), LINE_LOP, "m2")
    run(cell, "m2", -OUT_X, LINE_LON, mid(straps[7]), LINE_LON)
    run(cell, "m2", mid(straps[3]), LINE_LOP, OUT_X, LINE_LOP)

    # nb leaves to the left edge
    bar = row["bars"]["top"]
    stack(cell, bar[0] + 0.3, LINE_NB, "m2")
    run(cell, "m2", -PIN_X, LINE_NB, bar[0] + 0.3, LINE_NB)
    pin(cell, "m2", -PIN_X, LINE_NB, "nb", length=0.15)


def tail(cell):
    """xme and xmt side by side in the vdd well; returns the xmt gate bar and the enb x."""
    enable = mos_row(cell, -8.8, TAIL_Y, TAIL_W, 8, kind="p", gate="bottom")
    width = 9 * SD + 8 * PAIR_L
    source = mos_row(cell, -width / 2, TAIL_Y, TAIL_W, 8, l=PAIR_L, kind="p", gate="bottom")
    tap = ntap(cell, (TAP_VDD_X, TAIL_Y, TAP_VDD_X + 0.5, TAIL_Y + TAIL_W))
    box(cell, "nwell", -8.98, TAIL_Y - 0.18, TAP_VDD_X + 0.68, TAIL_Y + TAIL_W + 0.18)

    # vdd and top buses
    for index, strap in enumerate(enable["straps"]):
        stack(cell, mid(strap), LINE_VDD if index % 2 == 0 else LINE_TOP, "m2")
    for strap in source["straps"][0::2]:
        stack(cell, mid(strap), LINE_TOP, "m2")
    for strap in source["straps"][1::2]:
        extend(cell, strap, TAP_TAIL[0] + 0.2)
    stack(cell, mid(tap), LINE_VDD, "m2")
    run(cell, "m2", mid(enable["straps"][0]), LINE_VDD, LOGIC_VDD_X, LINE_VDD)
    run(cell, "m2", mid(enable["straps"][1]), LINE_TOP, mid(source["straps"][-1]), LINE_TOP)

    # enb from the logic onto the xme bar
    bar = enable["bars"]["bottom"]
    enb_x = mid(bar)
    pad(cell, enb_x, (bar[1] + bar[3]) / 2, "m1", "m2")
    run(cell, "m2", enb_x, LINE_ENB, enb_x, (bar[1] + bar[3]) / 2)
    return source["bars"]["bottom"], enb_x

# ============================================================================
# Input pair
# ============================================================================


def input_pair(cell):
    """xmip and xmin in finger pairs ABBAABBA with a tied dummy finger at each end.

    The dummies hold every terminal on tail, the pair's body, so LVS drops
    them as shorted devices.
    """
    fingers = 2 * len(PAIR) + 2
    width = (fingers + 1) * SD + fingers * PAIR_L
    x0 = -width / 2
    row = mos_row(cell, x0, PAIR_Y, PAIR_W, fingers, l=PAIR_L, kind="p", gate=None)
    straps, centres = row["straps"], row["fingers"]

    # own well, tapped to tail
    ntap(cell, (x0, TAP_TAIL[0], x0 + width, TAP_TAIL[1]))
    box(cell, "nwell", x0 - 0.35, TAP_TAIL[0] - 0.18, x0 + width + 0.35, PAIR_Y + PAIR_W + 0.18)

    # tail on the outer strips and between pairs, drains inside each pair
    nets = {}
    for index, name in enumerate(PAIR):
        nets[2 * index + 2] = name
    for index, strap in enumerate(straps):
        net = nets.get(index)
        if net is None:
            extend(cell, strap, TAP_TAIL[1] - 0.2)
        else:
            stack(cell, mid(strap), LINE_PON if net == "A" else LINE_POP, "m2")
    on_straps = [mid(straps[index]) for index, net in nets.items() if net == "A"]
    op_straps = [mid(straps[index]) for index, net in nets.items() if net == "B"]
    run(cell, "m2", -OUT_X, LINE_PON, max(on_straps), LINE_PON)
    run(cell, "m2", min(op_straps), LINE_POP, OUT_X, LINE_POP)

    # gate bars, joined A on gp and B on gn
    bar_y = PAIR_Y + PAIR_W + BAR_GAP
    for centre in centres:
        box(cell, "poly", centre - PAIR_L / 2, PAIR_Y + PAIR_W, centre + PAIR_L / 2, bar_y + BAR)
    groups = []
    start = 0
    for index in range(1, len(PAIR) + 1):
        if index == len(PAIR) or PAIR[index] != PAIR[start]:
            groups.append((PAIR[start], centres[1 + 2 * start:1 + 2 * index]))
            start = index
    gp_x, gn_x = [], []
    for net, group in groups:
        bar = gate_bar(cell, group, bar_y)
        x = mid(bar)
        line = LINE_GP if net == "A" else LINE_GN
        box(cell, "m1", x - 0.145, bar[1], x + 0.145, line)
        stack(cell, x, line, "m2")
        (gp_x if net == "A" else gn_x).append(x)
    # The gn line runs as far left as the gp line runs right, and each has
    # one vss line beside it, so that both gates see the same wiring.
    run(cell, "m2", -GATE_X, LINE_GP, max(gp_x), LINE_GP)
    run(cell, "m2", -max(gp_x), LINE_GN, GATE_X, LINE_GN)

    # dummy gates onto the outer tail strips
    for finger, strap in ((centres[0], straps[0]), (centres[-1], straps[-1])):
        bar = gate_bar(cell, [finger], bar_y)
        box(cell, "m1", min(bar[0], strap[0]), bar[1], max(bar[2], strap[2]), bar[3])
        box(cell, "m1", strap[0], strap[3], strap[2], bar[3])

# ============================================================================
# Switches
# ============================================================================


def switches(cell, side):
    """Hold, vr and input switches of one side; returns the vr strap."""
    plate = device(cell, side, PLATE_SWITCH_X, SWITCH_Y, SWITCH_W, gate="bottom")
    source = device(cell, side, INPUT_SWITCH_X, SWITCH_Y, SWITCH_W, gate="bottom")
    hold = device(cell, side, HOLD_SWITCH_X, SWITCH_Y, SWITCH_W, gate="top")
    plate_inner, vr = plate["straps"]
    sp, source_outer = source["straps"]
    out, break_side = hold["straps"]

    # plate strips joined, then up on metal4
    for strap in (plate_inner, source_outer):
        extend(cell, strap, LINE_PLATE + 0.15)
    box(cell, "m1", min(mid(plate_inner), mid(source_outer)) - 0.145, LINE_PLATE - 0.15,
        max(mid(plate_inner), mid(source_outer)) + 0.145, LINE_PLATE + 0.15)
    pad(cell, side * PLATE_X, LINE_PLATE, "m1", "m4", half=0.25)

    # gates to the logic tracks
    for row, line in ((plate, LINE_PARK), (source, LINE_AMP), (hold, LINE_HOLD)):
        bar = row["bars"]["bottom" if row is not hold else "top"]
        x = mid(bar)
        box(cell, "m1", x - 0.145, min(bar[1], line), x + 0.145, max(bar[3], line))
        stack(cell, x, line, "m2")

    # vr up to its track
    extend(cell, vr, LINE_VR)
    stack(cell, mid(vr), LINE_VR, "m2")

    # input to the pin at the edge
    stack(cell, mid(sp), LINE_SW, "m2")
    run(cell, "m2", mid(sp), LINE_SW, side * PIN_X, LINE_SW)
    pin(cell, "m2", side * PIN_X, LINE_SW, "sp" if side < 0 else "sn", length=0.15)

    # pair drain to the riser
    stack(cell, mid(out), LINE_SW, "m2")
    run(cell, "m2", mid(out), LINE_SW, side * OUT_X, LINE_SW)
    pad(cell, side * OUT_X, LINE_SW, "m2", "m3")

    # break pins: the hold switch side beside the gate riser
    stack(cell, mid(break_side), LINE_SW, "m2")
    port(cell, "m2", (mid(break_side) - 0.145, LINE_SW - 0.15, mid(break_side) + 0.145, LINE_SW + 0.15),
         "hp" if side < 0 else "hn")
    gate = pad(cell, side * GATE_X, LINE_SW, "m2", "m3")
    port(cell, "m2", (gate[0], LINE_SW - 0.15, gate[2], LINE_SW + 0.15), "gp" if side < 0 else "gn")
    return vr

# ============================================================================
# Storage MIMs
# ============================================================================


def storage(cell):
    """xcsp (A) and xcsn (B) as 22.2 by 5.55 um quarters in MIM_ROWS order.

    Each quarter takes its own stubs from the gate riser and the plate riser
    of its side, and both risers of a side run the full height, so that the
    two sides carry the same wiring.
    """
    x = -MIM_W / 2
    rows = [MIM_Y + index * (MIM_UNIT + MIM_GAP) for index in range(len(MIM_ROWS))]
    top = rows[-1] + MIM_UNIT

    for side, line in ((-1, LINE_GP), (1, LINE_GN)):
        run(cell, "m3", side * GATE_X, line, side * GATE_X, top - 3.5, half=0.25)
        pad(cell, side * GATE_X, line, "m2", "m3", half=0.25)
        run(cell, "m4", side * PLATE_X, LINE_PLATE, side * PLATE_X, top - 1.0, half=0.25)

    for index, y in enumerate(rows):
        unit = mim(cell, x, y, MIM_W, MIM_UNIT)
        side = -1 if MIM_ROWS[index] == "A" else 1
        bottom = unit["bottom"][0] if side < 0 else unit["bottom"][2]
        capm = unit["capm"][0] if side < 0 else unit["capm"][2]
        box(cell, "m3", bottom, y + 1.0, side * (GATE_X + 0.25), y + 2.0)
        box(cell, "m4", capm, y + 3.5, side * (PLATE_X + 0.25), y + 4.5)

# ============================================================================
# Phase logic
# ============================================================================


def inverter(cell, x, p_width=0.84):
    """nfet under pfet at x with their gates linked; returns both rows."""
    n = mos_row(cell, x - 0.365, LOGIC_N_Y, 0.42, 1, gate="top")
    p = mos_row(cell, x - 0.365, LOGIC_P_Y, p_width, 1, kind="p", gate="bottom")
    low, high = n["bars"]["top"], p["bars"]["bottom"]
    box(cell, "m1", x - 0.145, low[1], x + 0.145, high[3])
    return n, p


def output(cell, n_strap, p_strap, x):
    """Drains joined on metal2 through a riser at x."""
    n_y = (n_strap[1] + n_strap[3]) / 2
    p_y = (p_strap[1] + p_strap[3]) / 2
    for strap, y in ((n_strap, n_y), (p_strap, p_y)):
        stack(cell, mid(strap), y, "m2")
        run(cell, "m2", mid(strap), y, x, y, half=0.145)
    run(cell, "m2", x, n_y, x, p_y, half=0.145)
    return n_y, p_y


def logic(cell, enb_target):
    columns = [LOGIC_X + index * LOGIC_PITCH for index in range(7)]
    ptap(cell, (columns[0] - 0.6, LOGIC_TAP_LOW[0], LOGIC_VSS_X + 0.15, LOGIC_TAP_LOW[1]))
    ntap(cell, (columns[0] - 0.6, LOGIC_TAP_HIGH[0], LOGIC_EDGE, LOGIC_TAP_HIGH[1]))
    box(cell, "nwell", columns[0] - 0.78, LOGIC_P_Y - 0.18, LOGIC_EDGE + 0.18, LOGIC_TAP_HIGH[1] + 0.18)

    # inverter chain: en to enb, az to azb1, hold, azb3 and park
    risers = []
    for index, x in enumerate(columns[:5]):
        n, p = inverter(cell, x)
        extend(cell, n["straps"][0], LOGIC_TAP_LOW[1])
        extend(cell, p["straps"][0], LOGIC_TAP_HIGH[0])
        riser = x + 0.65
        n_y, p_y = output(cell, n["straps"][1], p["straps"][1], riser)
        risers.append((riser, n_y, p_y))
        if index >= 2:
            stack(cell, x, LINK_CHAIN, "m2")
            run(cell, "m2", risers[index - 1][0], LINK_CHAIN, x, LINK_CHAIN, half=0.145)

    # nor gate: xie4 over xie2 on park, xie3 over xie1 on az
    park_n, park_p = inverter(cell, columns[5], 1.68)
    az_n, az_p = inverter(cell, columns[6], 1.68)
    stack(cell, columns[5], LINK_CHAIN, "m2")
    run(cell, "m2", risers[4][0], LINK_CHAIN, columns[5], LINK_CHAIN, half=0.145)
    extend(cell, park_n["straps"][0], LOGIC_TAP_LOW[1])
    extend(cell, az_n["straps"][1], LOGIC_TAP_LOW[1])
    extend(cell, az_p["straps"][1], LOGIC_TAP_HIGH[0])

    # norm above the pfets, amp below the nfets
    bridge_high = park_p["diff"][3] + 0.4
    for strap in (park_p["straps"][1], az_p["straps"][0]):
        extend(cell, strap, bridge_high + 0.15)
    box(cell, "m1", mid(park_p["straps"][1]) - 0.145, bridge_high - 0.15,
        mid(az_p["straps"][0]) + 0.145, bridge_high + 0.15)
    bridge_low = LOGIC_TAP_LOW[1] + 0.4
    for strap in (park_n["straps"][1], az_n["straps"][0]):
        extend(cell, strap, bridge_low - 0.15)
    box(cell, "m1", mid(park_n["straps"][1]) - 0.145, bridge_low - 0.15,
        mid(az_n["straps"][0]) + 0.145, bridge_low + 0.15)
    amp_x = columns[5] + 0.75
    amp_strap = park_p["straps"][0]
    amp_y = (amp_strap[1] + amp_strap[3]) / 2
    stack(cell, mid(amp_strap), amp_y, "m2")
    run(cell, "m2", mid(amp_strap), amp_y, amp_x, amp_y, half=0.145)
    stack(cell, amp_x, bridge_low, "m2")
    run(cell, "m2", amp_x, bridge_low, amp_x, amp_y, half=0.145)

    # az to xia and the nor gate, from the pin at the right
    for x in (columns[1], columns[6]):
        stack(cell, x, LINK_INPUT, "m3")
    run(cell, "m3", columns[1], LINK_INPUT, LOGIC_VSS_X - 0.6, LINK_INPUT)
    pin(cell, "m3", LOGIC_VSS_X - 0.75, LINK_INPUT, "az", length=0.15)

    # en to xin and down to the divider switch
    en_x = columns[0] - 0.6
    stack(cell, columns[0], LINK_INPUT, "m3")
    run(cell, "m3", en_x, LINK_INPUT, columns[0], LINK_INPUT, half=0.225)
    pin(cell, "m3", en_x, 30.6, "en")

    # outputs: enb down, hold, park and amp up to their tracks
    enb_x, enb_y = risers[0][0], risers[0][1] + 0.7
    pad(cell, enb_x, enb_y, "m2", "m3")
    run(cell, "m3", enb_x, LINE_ENB, enb_x, enb_y)
    pad(cell, enb_x, LINE_ENB, "m2", "m3")
    run(cell, "m2", enb_target, LINE_ENB, enb_x, LINE_ENB)
    for (riser, _, p_y), line in ((risers[2], LINE_HOLD), (risers[4], LINE_PARK)):
        pad(cell, riser, p_y + 0.85, "m2", "m3")
        run(cell, "m2", riser, p_y, riser, p_y + 0.85, half=0.145)
        run(cell, "m3", riser, p_y + 0.85, riser, line)
        pad(cell, riser, line, "m2", "m3")
    pad(cell, amp_x, amp_y, "m2", "m3")
    run(cell, "m3", amp_x, amp_y, amp_x, LINE_AMP)
    pad(cell, amp_x, LINE_AMP, "m2", "m3")
    return en_x

# ============================================================================
# Cells
# ============================================================================


def core(layout):
    cell = layout.create_cell("preamp_core")

    # ------------------------------------------------------------------------
    # Resistors, loads and pfets
    # ------------------------------------------------------------------------

    heads = resistors(cell)
    for net, x in heads.items():
        pad(cell, x, LINE_HEAD, "li", "m3" if net != "nvr" else "m2")
    ptap(cell, (-EDGE, TAP_LOW[0], LOGIC_VSS_X + 0.15, TAP_LOW[1]))
    port(cell, "m1", (-EDGE, TAP_LOW[0], -EDGE + 1.0, TAP_LOW[1]), "vss")
    loads(cell)
    tailgate_bar, enb_x = tail(cell)
    input_pair(cell)

    # on and op risers from the resistors to the switches
    for side, net in ((-1, "on"), (1, "op")):
        x = side * OUT_X
        run(cell, "m3", heads[net], LINE_HEAD, x, LINE_HEAD)
        run(cell, "m3", x, LINE_HEAD, x, LINE_SW)
        for line in (LINE_LON if side < 0 else LINE_LOP, LINE_PON if side < 0 else LINE_POP):
            pad(cell, x, line, "m2", "m3")
        pin(cell, "m3", x, 33.5, net)

    # cm up to the tail gate, their pins side by side
    run(cell, "m3", 0.0, LINE_HEAD, 0.0, PIN_BREAK + 0.25)
    pin(cell, "m3", 0.0, PIN_BREAK, "cm")
    gate_x = -1.2
    pad(cell, gate_x, (tailgate_bar[1] + tailgate_bar[3]) / 2, "m1", "m3")
    run(cell, "m3", gate_x, PIN_BREAK - 0.25, gate_x, (tailgate_bar[1] + tailgate_bar[3]) / 2)
    pin(cell, "m3", gate_x, PIN_BREAK, "tailgate")

    # divider top to vdd
    run(cell, "m3", heads["vdd"], LINE_HEAD, heads["vdd"], LINE_VDD)
    pad(cell, heads["vdd"], LINE_VDD, "m2", "m3")

    # ------------------------------------------------------------------------
    # Switches and MIMs
    # ------------------------------------------------------------------------

    vr_straps = [switches(cell, side) for side in (-1, 1)]
    run(cell, "m2", mid(vr_straps[0]), LINE_VR, VR_X, LINE_VR)
    run(cell, "m3", VR_X, LINE_HEAD, VR_X, LINE_VR)
    pad(cell, VR_X, LINE_VR, "m2", "m3")

    # The gates float while amplifying, so every logic track crosses both
    # gate risers alike, and vss lines keep the tracks off the gate lines.
    run(cell, "m2", -GATE_X - 0.4, LINE_HOLD, LOGIC_X + 2 * LOGIC_PITCH + 0.65, LINE_HOLD)
    run(cell, "m2", -PLATE_SWITCH_X, LINE_PARK, LOGIC_X + 4 * LOGIC_PITCH + 0.65, LINE_PARK)
    run(cell, "m2", -INPUT_SWITCH_X, LINE_AMP, LOGIC_X + 5 * LOGIC_PITCH + 0.75, LINE_AMP)
    for line in (LINE_GUARD, LINE_SHIELD):
        run(cell, "m2", -VSS_X, line, GATE_X + 0.5, line)
        pad(cell, -VSS_X, line, "m2", "m3")

    # switch tap, joined to the lower one down the left edge
    ptap(cell, (-EDGE, TAP_HIGH[0], 16.2, TAP_HIGH[1]))
    for y in (sum(TAP_LOW) / 2, sum(TAP_HIGH) / 2):
        pad(cell, -VSS_X, y, "m1", "m3")
    run(cell, "m3", -VSS_X, sum(TAP_LOW) / 2, -VSS_X, sum(TAP_HIGH) / 2)

    storage(cell)

    # ------------------------------------------------------------------------
    # Phase logic and divider switch
    # ------------------------------------------------------------------------

    en_x = logic(cell, enb_x)
    divider = mos_row(cell, NVR_X, NVR_Y, 2.0, 4, gate="top")
    for strap in divider["straps"][0::2]:
        extend(cell, strap, TAP_LOW[1])
    for strap in divider["straps"][1::2]:
        stack(cell, mid(strap), LINE_NVR, "m2")
    run(cell, "m2", mid(divider["straps"][1]), LINE_NVR, heads["nvr"], LINE_NVR)
    run(cell, "m2", heads["nvr"], LINE_HEAD, heads["nvr"], LINE_NVR)
    bar = divider["bars"]["top"]
    bar_y = (bar[1] + bar[3]) / 2
    pad(cell, mid(bar), bar_y, "m1", "m3")
    run(cell, "m3", mid(bar), bar_y, en_x, bar_y)
    run(cell, "m3", en_x, bar_y, en_x, LINK_INPUT)

    # logic supplies
    run(cell, "m1", LOGIC_VSS_X, TAP_LOW[1], LOGIC_VSS_X, LOGIC_TAP_LOW[0])
    pad(cell, LOGIC_VDD_X, LINE_VDD, "m2", "m3")
    run(cell, "m3", LOGIC_VDD_X, LINE_VDD, LOGIC_VDD_X, sum(LOGIC_TAP_HIGH) / 2)
    pad(cell, LOGIC_VDD_X, sum(LOGIC_TAP_HIGH) / 2, "m1", "m3")
    port(cell, "m2", (LOGIC_VDD_X - 1.2, LINE_VDD - 0.15, LOGIC_VDD_X - 0.4, LINE_VDD + 0.15), "vdd")

    finish(cell)
    return cell


# break pins that the cell joins
BREAKS = [("gp", "hp"), ("gn", "hn"), ("cm", "tailgate")]
OUTER  = ["sp", "sn", "az", "en", "op", "on", "nb", "vdd", "vss"]


def draw(layout):
    inner = core(layout)
    cell = layout.create_cell("preamp")
    cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))

    # straps across each break, the pins of a pair lying on one line
    for first, second in BREAKS:
        (metal, a), (_, b) = PORTS[first], PORTS[second]
        y = (a[1] + a[3]) / 2
        box(cell, metal, min(a[0], b[0]), y - 0.15, max(a[2], b[2]), y + 0.15)

    for name in OUTER:
        metal, rect = PORTS[name]
        box(cell, metal, *rect)
        label(cell, metal, rect, name)
    return cell
