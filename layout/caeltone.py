# ----------------------------------------------------------------------------
# caeltone.py      Macro: blocks, wiring, pins and abstract
# ----------------------------------------------------------------------------

import klayout.db as kdb

import bias
import comparator
import dac
import mixer
import preamp
import sense
from core import LABEL, LAYERS, PIN, ROOT, box, label, text, via_stack

# ============================================================================
# Floor plan
# ============================================================================

# The mixer, the dac and the sense are stacked on one vertical axis at x = 0.
# The mixer is turned so that its axis of symmetry lies on it, with its tail
# switch facing the dac below and its drains facing the sense above. The dac
# is mirrored so that the ends of its gate buses face the mixer, and the sense
# is turned half round so that its coupling MIMs face the mixer drains, with
# outp on the same side as in the mixer. Each wire of the pairs outp, outn
# and gp, gn is then drawn once and mirrored about the axis.
#
# The outputs run beside the sense to the north edge. The bias, the preamp
# and the comparator sit east of the supply trunks, outside the output runs,
# and every digital line leaves by the south edge.

DAC_AT     = (-(dac.GP_X + dac.GN_X) / 2, 97.0)
MIXER_AT   = (mixer.OUTN_BUS[0] / 2 + mixer.OUTP_BUS[1] / 2, 105.35)
SENSE_AT   = (0.0, 194.75)
COMP_AT    = (163.0, 125.0)
PREAMP_AT  = (80.0, 102.0)
BIAS_AT    = (144.06, 4.0)      # turned so that its pins face the trunks

WEST       = -46.0
EAST       = 175.0
SOUTH      = 0.0
NORTH      = 224.0

# output pairs
JOG        = (144.0, 146.2)     # metal4 from the mixer drains to the sense
OUT_RUN    = (27.0, 29.0)       # up to the pins, beside the sense

# gate pair
GATE_RUN   = (3.3, 4.0)         # metal4 up into the mixer gate straps
GATE_JOG   = (98.5, 99.5)

# lo
LO_Y       = (101.0, 102.0)     # metal2 under the vss strap
LO_X       = (-42.5, -41.5)     # metal3 up to the sense
LO_SENSE   = (163.4, 163.8)
LO_DIP     = (-38.0, -25.9)     # metal2 under the vss shield at the outp run
LO_STUB    = 25.0               # open end across the sense, short of the sense_en riser
SHIELD_CLEAR = 0.3              # metal3 spacing of the vss shield to the lo risers' pads

# supplies
RING       = (-0.9, -1.5, 26.74, -0.9)   # dac substrate ring, lower side
VSS_GAP    = (99.3, 103.7)      # metal3 strap between the dac and the mixer
VSS_TRUNK  = (36.0, 42.0)
VDD_TRUNK  = (44.0, 50.0)
TRUNK_TOP  = 205.0
VSS_SENSE  = (186.0, 189.0)
VSS_WEST   = (-36.0, -33.0)     # metal4 up to the west edge of the sense plate
VDD_SENSE  = (176.25, 178.25)
SENSE_PLATE_X   = (25.3, 25.8)  # metal4 between the sense's edges and the output runs
SENSE_PLATE_TOP = 201.0
VDD_DAC    = (95.5, 97.0)
VSS_EAST   = (86.0, 91.0)       # metal3 straps to the east blocks
VDD_EAST   = (93.0, 98.0)
COMP_VSS_X = (150.5, 151.1)
COMP_VDD_X = (149.5, 150.1)
VSS_BIAS   = (48.2, 50.2)

# bias pins, from the trunks out
VSS_DROP   = 52.5               # vss back down to metal3 under the vdd trunk
VCM_X      = 51.6
IREF_X     = 53.0
NB_X       = 54.2
PIN_TURN   = 55.6               # vss and vdd up to metal4
NB_Y       = (39.6, 40.4)       # nb west between the dac heads and its gate buses
NB_LANDING = -2.1

# baseband
BB_FEED_Y  = (89.0, 90.0)
BB_FEED_X  = (15.0, 16.0)
BBP_PIN_Y  = (34.0, 35.0)
BBN_PIN_Y  = (31.5, 32.5)

# digital
CODE_X     = 12.0               # westmost code line, d5
CODE_PITCH = 0.8
EN_X       = (33.4, 33.8)       # clear of the gn plate of the mixer
EN_BAND    = (170.0, 170.6)     # sense_en across the sense, clear of lo
EN_JOG     = (150.0, 150.6)
STROBE_X   = 148.6
CMP_TURN   = 100.0
AZ_X       = 147.6
AZ_Y       = (120.6, 121.0)     # az east below the preamp's outputs

# sense outputs to the preamp, crossed over: sn to its sp, sp to its sn
FAR_TRACK    = (-sense.EDGE + 1.05, -4.65, sense.EDGE - 1.05, -4.15)   # sense rows of sp and sn
SENSE_TAP    = 10.0             # on the far rows, either side of the axis
SP_Y         = (219.2, 219.8)
SN_Y         = (221.2, 221.8)
SN_X         = (58.8, 59.4)     # down the west side of the preamp
SP_X         = (2 * PREAMP_AT[0] - SN_X[1], 2 * PREAMP_AT[0] - SN_X[0])   # its mirror on the east
PREAMP_NB_X  = (56.0, 56.4)
PREAMP_VSS_X = (59.4, 61.4)
PREAMP_VDD_X = (122.1, 123.6)
PREAMP_EN_X  = (61.0, 61.5)
OP_RISE_X    = (122.6, 123.0)
OP_Y         = (137.7, 138.1)
COMP_TOP     = (134.2, 134.8)   # metal4 down to the comparator inputs

# via pads on the preamp's own lines, in its coordinates
PREAMP_OP    = (10.3, 24.3, 10.7, 24.7)
PREAMP_ON    = (-10.7, 37.0, -10.3, 37.4)
PREAMP_AZ    = (37.3, 35.875, 37.7, 36.325)
PREAMP_EN    = (23.825, 23.065, 24.225, 23.465)
PREAMP_VDD   = (40.8, 29.1, 41.2, 40.05)

# ============================================================================
# Instances
# ============================================================================


class Placed:
    """A block instance, with its labelled pins mapped into the macro."""

    def __init__(self, top, cell, rotation, mirror, at):
        self.trans = kdb.DCplxTrans(1.0, rotation, mirror, kdb.DVector(*at))
        top.insert(kdb.DCellInstArray(cell.cell_index(), self.trans))
        self.pins = {}
        layout = cell.layout()
        for name, (number, _) in LAYERS.items():
            if not name.startswith("m"):
                continue
            texts = cell.shapes(layout.layer(number, LABEL))
            boxes = cell.shapes(layout.layer(number, PIN))
            for note in texts.each():
                if not note.is_text():
                    continue
                point = note.dtext.trans.disp
                for shape in boxes.each():
                    if shape.dbox.contains(kdb.DPoint(point.x, point.y)):
                        self.pins.setdefault(note.dtext.string, []).append((name, self.map(shape.dbox)))

    def map(self, rect):
        if not isinstance(rect, kdb.DBox):
            rect = kdb.DBox(*rect)
        mapped = self.trans * rect
        return (mapped.left, mapped.bottom, mapped.right, mapped.top)

    def pin(self, name):
        return self.pins[name][0][1]


def mirrored(rect):
    x1, y1, x2, y2 = rect
    return (-x2, y1, -x1, y2)


def both(cell, name, rect):
    """Draw rect and its mirror image about the axis."""
    box(cell, name, *rect)
    box(cell, name, *mirrored(rect))


def both_vias(cell, rect, bottom, top):
    via_stack(cell, rect, bottom, top)
    via_stack(cell, mirrored(rect), bottom, top)

# ============================================================================
# Wiring
# ============================================================================


def outputs(top, mix):
    """Mixer drains to the sense coupling MIMs and on to the pins."""
    stub = mix.pin("outp")
    x1, y1, x2, y2 = stub
    both(top, "m3", (x1, y2, x2, JOG[1] - 1.2))
    both_vias(top, (x1, JOG[0], x2, JOG[1] - 1.2), "m3", "m4")
    both(top, "m4", (-OUT_RUN[1], JOG[0], x2, JOG[1]))
    both(top, "m4", (-OUT_RUN[1], JOG[0], -OUT_RUN[0], NORTH))
    pin = (-OUT_RUN[1], NORTH - 1.0, -OUT_RUN[0], NORTH)
    label(top, "m4", pin, "outp")
    label(top, "m4", mirrored(pin), "outn")


def gates(top, converter, mix):
    """dac gate buses, from their ends by the mixer, to the mixer gate straps."""
    bar = converter.pin("gp")
    end = (bar[0] - 0.135, bar[3] - 1.0, bar[2] + 0.135, bar[3])
    both_vias(top, end, "m3", "m4")
    both(top, "m4", (end[0], end[1], end[2], GATE_JOG[1]))
    both(top, "m4", (-GATE_RUN[1], GATE_JOG[0], end[2], GATE_JOG[1]))
    strap = mix.pin("gp")
    landing = strap[1] + 0.5
    run = (-GATE_RUN[1], GATE_JOG[0], -GATE_RUN[0], landing + 1.0)
    both(top, "m4", run)
    text(top, "m4", run, "gp")
    text(top, "m4", mirrored(run), "gn")
    both_vias(top, (-GATE_RUN[1], landing, -GATE_RUN[0], landing + 1.0), "m3", "m4")


def baseband(top, converter, mix):
    """Resistor heads to the pins on the west edge and up to the coupling MIMs."""
    for name, side in (("bbp", -1), ("bbn", 1)):
        head = converter.pin(name)
        via_stack(top, head, "m3", "m4")

        # up over the gate bus, narrow enough to pass the nb landing, and out
        # into the MIM plate
        plate = mix.pin(name)
        feed = sorted((side * BB_FEED_X[0], side * BB_FEED_X[1]))
        inner = head[2] if side < 0 else head[0]
        x1, x2 = sorted((inner, inner + side * 0.4))
        box(top, "m4", x1, head[1], x2, BB_FEED_Y[1])
        box(top, "m4", min(head[0], feed[0]), BB_FEED_Y[0], max(head[2], feed[1]), BB_FEED_Y[1])
        box(top, "m4", feed[0], BB_FEED_Y[0], feed[1], plate[1] + 0.5)

    # bbn passes below the bbp head on its way west
    bbp, bbn = converter.pin("bbp"), converter.pin("bbn")
    box(top, "m4", WEST, BBP_PIN_Y[0], bbp[2], BBP_PIN_Y[1])
    box(top, "m4", bbn[0], BBN_PIN_Y[0], bbn[2], bbn[1])
    box(top, "m4", WEST, BBN_PIN_Y[0], bbn[2], BBN_PIN_Y[1])
    label(top, "m4", (WEST, BBP_PIN_Y[0], WEST + 1.0, BBP_PIN_Y[1]), "bbp")
    label(top, "m4", (WEST, BBN_PIN_Y[0], WEST + 1.0, BBN_PIN_Y[1]), "bbn")


def local_oscillator(top, mix, sensor):
    """lo from the west edge to the tail switch and to the sense switch pair."""
    gate = mix.pin("lo")
    box(top, "m2", WEST, LO_Y[0], gate[0] + 0.8, LO_Y[1])
    box(top, "m2", gate[0], LO_Y[0], gate[0] + 0.8, gate[3])
    label(top, "m2", (WEST, LO_Y[0], WEST + 1.0, LO_Y[1]), "lo")

    # The sense takes lo on the axis, below its switch pair. Across the sense
    # lo runs on metal4 over a vss shield on metal3, which is free between
    # the sense's resistor heads and its coupling MIMs, so that the heads and
    # lines of xp, xn, filter_p and filter_n below see the shield and not lo.
    # The line across the west half is mirrored by an open stub across the
    # east half, short of the sense_en riser.
    switch = sensor.pin("lo")
    axis = (-0.35, LO_SENSE[0], 0.35, LO_SENSE[1])                # riser on the axis
    dip = (LO_DIP[1], LO_SENSE[0], LO_DIP[1] + 0.7, LO_SENSE[1])  # riser at the dip's east end
    box(top, "m2", switch[0], switch[1], switch[2], LO_SENSE[1])
    via_stack(top, axis, "m2", "m4")
    box(top, "m4", LO_DIP[1], LO_SENSE[0], LO_STUB, LO_SENSE[1])
    box(top, "m3", LO_X[0], LO_SENSE[0], LO_DIP[0] + 0.4, LO_SENSE[1])
    box(top, "m3", LO_X[0], LO_Y[0], LO_X[1], LO_SENSE[1])
    via_stack(top, (LO_X[0], LO_Y[0], LO_X[1], LO_Y[1]), "m2", "m3")

    # lo passes under the outp run on metal2, below the same vss shield, which
    # comes from the west trunk
    box(top, "m2", LO_DIP[0], LO_SENSE[0], dip[2], LO_SENSE[1])
    via_stack(top, (LO_DIP[0], LO_SENSE[0], LO_DIP[0] + 0.4, LO_SENSE[1]), "m2", "m3")
    via_stack(top, dip, "m2", "m4")
    low, high = LO_SENSE[0] - 1.0, LO_SENSE[1] + 1.0
    inner = (LO_SENSE[0] - SHIELD_CLEAR, LO_SENSE[1] + SHIELD_CLEAR)
    west = -OUT_RUN[0] + 0.6
    box(top, "m3", VSS_WEST[0], low, west, high)
    via_stack(top, (VSS_WEST[0], low, VSS_WEST[1], high), "m3", "m4")

    # the shield across the sense, open around the metal3 pads of the two
    # risers to metal4 (at the dip's east end and on the axis)
    box(top, "m3", west, low, LO_STUB, inner[0])
    box(top, "m3", west, inner[1], LO_STUB, high)
    box(top, "m3", dip[2] + SHIELD_CLEAR, inner[0], axis[0] - SHIELD_CLEAR, inner[1])
    box(top, "m3", axis[2] + SHIELD_CLEAR, inner[0], LO_STUB, inner[1])


def supplies(top, converter, mix, sensor):
    """Trunks on the east side, straps to the dac, the mixer and the sense."""
    box(top, "m4", VSS_TRUNK[0], SOUTH, VSS_TRUNK[1], TRUNK_TOP)
    box(top, "m4", VDD_TRUNK[0], SOUTH, VDD_TRUNK[1], TRUNK_TOP)
    label(top, "m4", (VSS_TRUNK[0], SOUTH, VSS_TRUNK[1], SOUTH + 1.0), "vss")
    label(top, "m4", (VDD_TRUNK[0], SOUTH, VDD_TRUNK[1], SOUTH + 1.0), "vdd")

    # vss between the dac and the mixer, over lo
    ring = converter.map(RING)
    box(top, "m3", ring[0], VSS_GAP[0], VSS_TRUNK[1], VSS_GAP[1])
    via_stack(top, (ring[0] + 0.3, ring[1], ring[2] - 0.3, ring[3]), "m1", "m3")
    box(top, "m3", ring[0], ring[1], ring[2], VSS_GAP[0])
    via_stack(top, (VSS_TRUNK[0], VSS_GAP[0], VSS_TRUNK[1], VSS_GAP[1]), "m3", "m4")

    # The tail current, about 1.2 mA, leaves the mixer by the metal1 bar across
    # the end of its tail switch, so the bar is strapped over its full width.
    bar = mix.map((-0.6, mixer.TAP_LOW[0], 0.0, mixer.TAP_TOP[1]))
    tail = (bar[0] + 0.3, bar[1], bar[2] - 0.3, bar[3])
    via_stack(top, tail, "m1", "m3")
    box(top, "m3", tail[0], VSS_GAP[1] - 0.5, tail[2], tail[3])

    # The gp run passes over the lo gate line of the tail switch, so a vss
    # patch goes between them, and its mirror under gn keeps the pair alike.
    lo = mix.pin("lo")
    both(top, "m3", (-GATE_RUN[1] - 0.3, tail[3] - 0.5, -GATE_RUN[0] + 0.3, lo[3] + 0.3))

    # The sense takes vss from the west and vdd from the east, so that each
    # output run is crossed by one supply strap.
    box(top, "m4", VSS_WEST[0], VSS_GAP[0], VSS_WEST[1], VSS_SENSE[1])
    via_stack(top, (VSS_WEST[0], VSS_GAP[0], VSS_WEST[1], VSS_GAP[1]), "m3", "m4")
    box(top, "m3", VSS_WEST[0], VSS_SENSE[0], -sense.EDGE + 0.7, VSS_SENSE[1])
    via_stack(top, (VSS_WEST[0], VSS_SENSE[0], VSS_WEST[1], VSS_SENSE[1]), "m3", "m4")

    # dac vdd tap
    tap = converter.pin("vdd")
    box(top, "m1", tap[0], VDD_DAC[0], tap[2] + 2.3, VDD_DAC[1])
    via_stack(top, (tap[2] + 0.9, VDD_DAC[0], tap[2] + 1.9, VDD_DAC[1]), "m1", "m3")
    box(top, "m3", tap[2] + 0.9, VDD_DAC[0], VDD_TRUNK[1], VDD_DAC[1])

    # sense vdd line
    line = sensor.pin("vdd")
    box(top, "m1", line[0], line[1], sense.EDGE + 1.1, line[3])
    pad = (sense.EDGE + 0.5, VDD_SENSE[0], sense.EDGE + 1.1, VDD_SENSE[1])
    via_stack(top, pad, "m1", "m3")
    box(top, "m3", pad[0], VDD_SENSE[0], VDD_TRUNK[1], VDD_SENSE[1])
    via_stack(top, (VDD_TRUNK[0], VDD_SENSE[0], VDD_TRUNK[1], VDD_SENSE[1]), "m3", "m4")

    # The sense's outer tracks of sp and sn run down its edges beside the
    # output runs, which carry the drains' 4 GHz swing, so a metal4 plate
    # stands between them on each side, held by the sense's vss strap on the
    # west and its vdd strap on the east.
    east = (SENSE_PLATE_X[0], VDD_SENSE[0], SENSE_PLATE_X[1], SENSE_PLATE_TOP)
    for plate, strap in ((mirrored(east), VSS_SENSE), (east, VDD_SENSE)):
        box(top, "m4", *plate)
        via_stack(top, (plate[0], strap[0], plate[2], strap[1]), "m3", "m4")

    # east blocks
    box(top, "m3", VSS_TRUNK[0], VSS_EAST[0], COMP_VSS_X[1], VSS_EAST[1])
    box(top, "m3", VDD_TRUNK[0], VDD_EAST[0], COMP_VSS_X[1], VDD_EAST[1])
    via_stack(top, (VSS_TRUNK[0], VSS_EAST[0], VSS_TRUNK[1], VSS_EAST[1]), "m3", "m4")
    via_stack(top, (VDD_TRUNK[0], VDD_EAST[0], VDD_TRUNK[1], VDD_EAST[1]), "m3", "m4")


def digital(top, converter, sensor):
    """Code lines and sense_en down to the south edge."""
    for bit in range(6):
        pin = converter.pin(f"d{bit}")
        x = CODE_X + (5 - bit) * CODE_PITCH
        box(top, "m2", pin[0], pin[1], x + 0.3, pin[3])
        box(top, "m2", x, SOUTH, x + 0.3, pin[3])
        label(top, "m2", (x, SOUTH, x + 0.3, SOUTH + 1.0), f"d{bit}")

    # sense_en from the west end of the sense en line, across the sense
    line = sensor.pin("en")
    y = (line[1] + line[3]) / 2
    box(top, "m1", -sense.EDGE - 1.3, y - 0.15, line[2], y + 0.15)
    pad = (-sense.EDGE - 1.3, y - 0.3, -sense.EDGE - 0.7, y + 0.3)
    via_stack(top, pad, "m1", "m3")
    box(top, "m3", pad[0], EN_BAND[0], pad[2], pad[3])
    box(top, "m3", pad[0], EN_BAND[0], -pad[0], EN_BAND[1])
    box(top, "m3", -pad[2], EN_JOG[0], -pad[0], EN_BAND[1])
    box(top, "m3", -pad[2], EN_JOG[0], EN_X[1], EN_JOG[1])
    via_stack(top, (EN_X[0] - 0.1, EN_JOG[0], EN_X[1], EN_JOG[1]), "m2", "m3")
    box(top, "m2", EN_X[0], SOUTH, EN_X[1], EN_JOG[1])
    label(top, "m2", (EN_X[0], SOUTH, EN_X[1], SOUTH + 1.0), "sense_en")


def comparator_wiring(top, latch):
    """Decision and strobe down to the south edge, supplies from the east straps."""
    q = latch.pin("q")
    box(top, "m3", q[0] - 0.05, CMP_TURN, q[2] + 0.05, q[3])
    via_stack(top, (q[0] - 0.05, CMP_TURN, q[2] + 0.05, CMP_TURN + 0.6), "m2", "m3")
    box(top, "m2", q[0], SOUTH, q[2], CMP_TURN + 0.6)
    label(top, "m2", (q[0], SOUTH, q[2], SOUTH + 1.0), "cmp")

    strobe = latch.pin("strobe")
    turn = (strobe[3] + 0.5, strobe[3] + 1.1)
    box(top, "m3", strobe[0] - 0.05, strobe[1], strobe[2] + 0.05, turn[1])
    via_stack(top, (strobe[0] - 0.05, turn[0], strobe[2] + 0.05, turn[1]), "m2", "m3")
    box(top, "m2", STROBE_X, turn[0], strobe[2], turn[1])
    box(top, "m2", STROBE_X, SOUTH, STROBE_X + 0.3, turn[1])
    label(top, "m2", (STROBE_X, SOUTH, STROBE_X + 0.3, SOUTH + 1.0), "strobe")

    # supply taps out past the strobe line, down to the straps
    for name, column, strap in (("vss", COMP_VSS_X, VSS_EAST), ("vdd", COMP_VDD_X, VDD_EAST)):
        tap = latch.pin(name)
        box(top, "m1", column[0], tap[1], tap[2], tap[3])
        via_stack(top, (column[0], tap[1], column[1], tap[3]), "m1", "m4")
        box(top, "m4", column[0], strap[0], column[1], tap[3])
        via_stack(top, (column[0], strap[0], column[1], strap[1]), "m3", "m4")

    # The op run passes over the strobe's turn, whose rising edge would reach
    # op and not on at the moment of decision, so a plate on metal3 from the
    # vdd column lies between them.
    tap = latch.pin("vdd")
    plate = (STROBE_X - 0.3, turn[0] - 0.3, strobe[0] - 0.4, turn[1] + 0.3)
    box(top, "m3", *plate)
    box(top, "m4", COMP_VDD_X[0], tap[3], COMP_VDD_X[1], plate[3])
    via_stack(top, (COMP_VDD_X[0], plate[1], COMP_VDD_X[1], plate[3]), "m3", "m4")


def bias_wiring(top, reference, converter):
    """Bias pins to the trunks, to the dac nb bus and down to the south edge."""
    pins = {name: reference.pin(name) for name in ("vss", "vdd", "nb", "iref", "vcm")}
    edge = pins["vss"][0]

    # supplies
    for name in ("vss", "vdd"):
        pin = pins[name]
        box(top, "m3", PIN_TURN, pin[1], pin[2], pin[3])
        via_stack(top, (PIN_TURN, pin[1], PIN_TURN + 0.4, pin[3]), "m3", "m4")
    vss, vdd = pins["vss"], pins["vdd"]
    box(top, "m4", VSS_DROP, vss[1], PIN_TURN + 0.4, vss[3])
    via_stack(top, (VSS_DROP, vss[1], VSS_DROP + 0.4, vss[3]), "m3", "m4")
    box(top, "m3", VSS_TRUNK[0], VSS_BIAS[0], VSS_DROP + 0.4, VSS_BIAS[1])
    via_stack(top, (VSS_TRUNK[0], VSS_BIAS[0], VSS_TRUNK[1], VSS_BIAS[1]), "m3", "m4")
    box(top, "m4", VDD_TRUNK[1], vdd[1], PIN_TURN + 0.4, vdd[3])
    box(top, "m4", VDD_TRUNK[1], vdd[1], PIN_TURN - 0.6, vdd[3] + 1.2)

    # nb to the dac bus, over the other buses on metal4
    nb = pins["nb"]
    box(top, "m3", NB_X, nb[1], edge, nb[3])
    box(top, "m3", NB_X, NB_Y[0], NB_X + 0.4, nb[3])
    box(top, "m3", NB_LANDING, NB_Y[0], NB_X + 0.4, NB_Y[1])
    bus = converter.pin("nb")
    centre = (bus[0] + bus[2]) / 2
    via_stack(top, (NB_LANDING, NB_Y[0], NB_LANDING + 0.4, NB_Y[1]), "m3", "m4")
    box(top, "m4", centre - 0.2, NB_Y[0], NB_LANDING + 0.4, NB_Y[1])
    via_stack(top, (centre - 0.2, NB_Y[0], centre + 0.2, NB_Y[1]), "m3", "m4")

    # iref and vcm on metal2, under the supply and nb lines
    for name, x in (("iref", IREF_X), ("vcm", VCM_X)):
        pin = pins[name]
        box(top, "m3", x, pin[1], edge, pin[3])
        via_stack(top, (x, pin[1], x + 0.4, pin[3]), "m2", "m3")
        box(top, "m2", x + 0.05, SOUTH, x + 0.35, pin[3])
        label(top, "m2", (x + 0.05, SOUTH, x + 0.35, SOUTH + 1.0), name)


def preamp_wiring(top, amplifier, sensor, reference, latch):
    """Sense outputs, nb, supplies, en and az of the preamp, and its outputs to the comparator."""
    far = sensor.map(FAR_TRACK)

    # sn leaves the sense west of the axis and enters the preamp's sp from the west
    port = amplifier.pin("sp")
    box(top, "m4", -SENSE_TAP - 0.5, far[1], -SENSE_TAP + 0.5, SN_Y[1])
    via_stack(top, (-SENSE_TAP - 0.5, SN_Y[0], -SENSE_TAP + 0.5, SN_Y[1]), "m3", "m4")
    box(top, "m3", -SENSE_TAP - 0.5, SN_Y[0], SN_X[1], SN_Y[1])
    via_stack(top, (SN_X[0], SN_Y[0], SN_X[1], SN_Y[1]), "m3", "m4")
    box(top, "m4", SN_X[0], port[1] - 0.15, SN_X[1], SN_Y[1])
    via_stack(top, (SN_X[0], port[1] - 0.15, SN_X[1], port[3] + 0.15), "m2", "m4")
    box(top, "m2", SN_X[0], port[1], port[2], port[3])

    # sp leaves east of the axis and enters the preamp's sn from the east, down
    # a riser that mirrors the sn riser about the preamp's axis, so that each
    # input lies as near its own side's plate riser. The phase lines leave
    # the preamp's switches eastwards for its logic on metal2, so sp steps in
    # to its pin on metal4 over them and drops onto the pin.
    port = amplifier.pin("sn")
    box(top, "m4", SENSE_TAP - 0.5, far[1], SENSE_TAP + 0.5, SP_Y[1])
    via_stack(top, (SENSE_TAP - 0.5, SP_Y[0], SENSE_TAP + 0.5, SP_Y[1]), "m3", "m4")
    box(top, "m3", SENSE_TAP - 0.5, SP_Y[0], SP_X[1], SP_Y[1])
    via_stack(top, (SP_X[0], SP_Y[0], SP_X[1], SP_Y[1]), "m3", "m4")
    box(top, "m4", SP_X[0], port[1] - 0.15, SP_X[1], SP_Y[1])
    drop = (port[0], port[1] - 0.1, port[0] + 0.5, port[3] + 0.1)
    via_stack(top, drop, "m2", "m4")
    box(top, "m4", drop[0], port[1] - 0.15, SP_X[1], port[3] + 0.15)

    # nb up from the bias pin on metal4, beside the other bias lines
    pin = reference.pin("nb")
    port = amplifier.pin("nb")
    via_stack(top, (PREAMP_NB_X[0], pin[1], PREAMP_NB_X[1], pin[3]), "m3", "m4")
    box(top, "m4", PREAMP_NB_X[0], pin[1], PREAMP_NB_X[1], port[3] + 0.15)
    via_stack(top, (PREAMP_NB_X[0], port[1] - 0.15, PREAMP_NB_X[1], port[3] + 0.15), "m2", "m4")
    box(top, "m2", PREAMP_NB_X[0], port[1], port[2], port[3])

    # vss from the west edge tap down over the vdd strap, vdd from the east riser
    tap = amplifier.pin("vss")
    pad = (PREAMP_VSS_X[0], tap[1] - 0.2, PREAMP_VSS_X[1], tap[3] + 0.2)
    box(top, "m1", PREAMP_VSS_X[0], tap[1], tap[2], tap[3])
    via_stack(top, pad, "m1", "m4")
    box(top, "m4", PREAMP_VSS_X[0], VSS_EAST[0], PREAMP_VSS_X[1], pad[3])
    via_stack(top, (PREAMP_VSS_X[0], VSS_EAST[0], PREAMP_VSS_X[1], VSS_EAST[1]), "m3", "m4")
    riser = amplifier.map(PREAMP_VDD)
    box(top, "m3", riser[0], riser[1], PREAMP_VDD_X[1], riser[1] + 1.0)
    box(top, "m3", PREAMP_VDD_X[0], VDD_EAST[0], PREAMP_VDD_X[1], riser[1] + 1.0)

    # en from the sense_en jog, over the preamp core on metal4 to the foot of its en line
    foot = amplifier.map(PREAMP_EN)
    box(top, "m3", EN_X[1], EN_JOG[0], PREAMP_EN_X[1], EN_JOG[1])
    via_stack(top, (PREAMP_EN_X[0], EN_JOG[0], PREAMP_EN_X[1], EN_JOG[1]), "m3", "m4")
    box(top, "m4", PREAMP_EN_X[0], foot[1], PREAMP_EN_X[1], EN_JOG[1])
    box(top, "m4", PREAMP_EN_X[0], foot[1], foot[2], foot[3])
    via_stack(top, foot, "m3", "m4")

    # az drops from its line in the preamp's logic on metal3, under the op
    # run, and leaves east on metal2 below the preamp's outputs, so that
    # neither op nor on runs beside it to the comparator: its falling edge,
    # a cycle before the strobe, would reach them unequally.
    bump = amplifier.map(PREAMP_AZ)
    box(top, "m3", bump[0], AZ_Y[0], bump[2], bump[3])
    via_stack(top, (bump[0], AZ_Y[0], bump[2], AZ_Y[1]), "m2", "m3")
    box(top, "m2", bump[0], AZ_Y[0], AZ_X + 0.3, AZ_Y[1])
    box(top, "m2", AZ_X, SOUTH, AZ_X + 0.3, AZ_Y[1])
    label(top, "m2", (AZ_X, SOUTH, AZ_X + 0.3, SOUTH + 1.0), "az")

    # op passes below on, so that each comes down onto its comparator input
    for name, pad, route in (("op", PREAMP_OP, True), ("on", PREAMP_ON, False)):
        start = amplifier.map(pad)
        via_stack(top, start, "m3", "m4")
        inlet = latch.pin(name)
        column = (inlet[0] - 0.1, inlet[2] + 0.1)
        level = OP_Y if route else (start[1], start[3])
        if route:
            box(top, "m4", start[0], start[1], OP_RISE_X[1], start[3])
            box(top, "m4", OP_RISE_X[0], start[1], OP_RISE_X[1], OP_Y[1])
            box(top, "m4", OP_RISE_X[0], OP_Y[0], column[1], OP_Y[1])
        else:
            box(top, "m4", start[0], start[1], column[1], start[3])
        box(top, "m4", column[0], COMP_TOP[0], column[1], level[1])
        via_stack(top, (column[0], COMP_TOP[0], column[1], COMP_TOP[1]), "m2", "m4")
        box(top, "m2", inlet[0], inlet[1], inlet[2], COMP_TOP[1])


# ============================================================================
# Abstract
# ============================================================================

LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}
OUTPUTS    = {"outp", "outn", "vcm", "cmp"}
SUPPLIES   = {"vdd": "POWER", "vss": "GROUND"}
ANALOG     = {"lo", "bbp", "bbn", "outp", "outn", "iref", "vcm"}


def abstract(cell, folder):
    """LEF of the macro: its pins, and the rest of each metal as obstruction."""
    layout = cell.layout()
    bound = kdb.DBox(0.0, 0.0, EAST - WEST, NORTH - SOUTH)
    pins = {}
    for name in LEF_LAYERS:
        number, _ = LAYERS[name]
        for note in cell.shapes(layout.layer(number, LABEL)).each():
            point = note.dtext.trans.disp
            for shape in cell.shapes(layout.layer(number, PIN)).each():
                if shape.dbox.contains(kdb.DPoint(point.x, point.y)):
                    pins.setdefault(note.dtext.string, []).append((name, shape.dbox))

    def um(value):
        return f"{value:.3f}"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  FOREIGN {cell.name} 0.000 0.000 ;",
             f"  SIZE {um(bound.width())} BY {um(bound.height())} ;",
             "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        direction = "INOUT" if name in SUPPLIES else "OUTPUT" if name in OUTPUTS else "INPUT"
        use = SUPPLIES.get(name, "ANALOG" if name in ANALOG else "SIGNAL")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, rect in pins[name]:
            lines += [f"      LAYER {LEF_LAYERS[metal]} ;",
                      f"        RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} {um(rect.top)} ;"]
        lines += ["    END", f"  END {name}"]

    # obstruction: the boundary on each metal, less the pin shapes
    lines.append("  OBS")
    for metal, lef_name in LEF_LAYERS.items():
        region = kdb.Region(bound.to_itype(layout.dbu))
        for pieces in pins.values():
            for pin_metal, rect in pieces:
                if pin_metal == metal:
                    region -= kdb.Region(kdb.Box(rect.to_itype(layout.dbu)))
        lines.append(f"    LAYER {lef_name} ;")
        for piece in region.decompose_trapezoids_to_region(2).each():
            rect = piece.bbox().to_dtype(layout.dbu)
            lines.append(f"      RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} {um(rect.top)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell.name}.lef"
    out.write_text("\n".join(lines))
    return out

# ============================================================================
# Cell
# ============================================================================


def draw(layout):
    blocks = {module.__name__: module.draw(layout) for module in (mixer, bias, dac, sense, preamp, comparator)}
    top = layout.create_cell("caeltone")

    converter = Placed(top, blocks["dac"], 0.0, True, DAC_AT)
    mix = Placed(top, blocks["mixer"], 90.0, False, MIXER_AT)
    sensor = Placed(top, blocks["sense"], 180.0, False, SENSE_AT)
    latch = Placed(top, blocks["comparator"], 0.0, False, COMP_AT)
    reference = Placed(top, blocks["bias"], 90.0, False, BIAS_AT)
    amplifier = Placed(top, blocks["preamp"], 0.0, False, PREAMP_AT)

    outputs(top, mix)
    gates(top, converter, mix)
    baseband(top, converter, mix)
    local_oscillator(top, mix, sensor)
    supplies(top, converter, mix, sensor)
    digital(top, converter, sensor)
    comparator_wiring(top, latch)
    bias_wiring(top, reference, converter)
    preamp_wiring(top, amplifier, sensor, reference, latch)

    # lower left corner of the outline at the origin, as in the abstract
    top.transform(kdb.DTrans(-WEST, -SOUTH))
    abstract(top, ROOT / "build" / "lef")
    return top
