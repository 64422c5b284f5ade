#!/usr/bin/env python3
import sys

from primitives import (L_MIN, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM, SD, TAP, VIA1,
                        fet, gate_contact, li_tail, new_cell, strip, tap_stripe)

# SIZES
# These must agree with circuits/comparator.spice. The input pair is drawn as a cross-quad, two fingers of
# W_INPUT/2 for each side, and the tail and both clock inverter devices as two mirrored fingers each. The
# first two output inverters sit in the latch's rows; the last two are the driver block, in fingers of
# W_DRIVER_P and W_DRIVER3_N or W_DRIVER4_N.
W_TAIL = 4.0
W_INPUT, L_INPUT = 2.86, 0.35
W_CROSS_N, W_CROSS_P = 1.4, 1.0
W_PRECHARGE = 0.5
W_EVAL_P, W_EVAL_N = 2.52, 1.68
W_ENABLE_P, W_ENABLE_N = 0.42, 0.42
W_SERIES_P, W_KEEP_P, W_LATCH_N = 0.84, 0.42, 0.42   # setp1, setp2; setp3; setn1 to setn3
W_BUFFER1_P, W_BUFFER1_N = 1.68, 0.42
W_BUFFER2_P, W_BUFFER2_N = 1.68, 0.84
W_DRIVER_P, W_DRIVER3_N, W_DRIVER4_N = 4.0, 1.68, 2.5
FINGERS_DRIVER3, FINGERS_DRIVER4 = 2, 6

# CORE HEIGHTS
# The StrongARM stage is mirrored about x = 0. Every height is the bottom of a diffusion or the centre
# of a contact row or track.
Y_TAP_VSS, Y_VSS_BOTTOM = 0.3, 0.505
Y_TAIL_GATE, Y_TAIL = 1.15, 1.55
Y_QUAD_BOTTOM = Y_TAIL + W_TAIL / 2 + 0.6
Y_CONTACT_BOTTOM = Y_QUAD_BOTTOM + W_INPUT / 2 + 0.4
Y_CONTACT_MID, Y_CONTACT_TOP = Y_CONTACT_BOTTOM + 0.45, Y_CONTACT_BOTTOM + 0.9
Y_QUAD_TOP = Y_CONTACT_TOP + 0.4
Y_BAR_DINN = Y_QUAD_TOP + W_INPUT / 2 + 0.4
Y_BAR_DINP = Y_BAR_DINN + 0.6
Y_CROSS_N = Y_BAR_DINN + 1.0
Y_GAP = Y_CROSS_N + W_CROSS_N                 # top of the stage's nfets
Y_JOG_OUTB, Y_CROSS_GATE, Y_JOG_OUTA = Y_GAP + 0.35, Y_GAP + 0.7, Y_GAP + 0.95
Y_PRECHARGE_GATE, Y_CROSS_P = Y_GAP + 0.95, Y_GAP + 1.3
Y_VDD = Y_CROSS_P + W_CROSS_P - 0.2

# LATCH HEIGHTS
# The latch sits just above the stage's pfets with its own nfets below. outa and outb reach the set and
# reset inputs below the nfet row, and the vss rail runs there too.
Y_OUT_GATE = Y_CROSS_P + W_CROSS_P + 0.4
Y_VSS_MID = Y_CROSS_P + W_CROSS_P + 0.38
Y_LATCH_N = Y_CROSS_P + W_CROSS_P + 0.7
Y_LATCH_GATE = Y_LATCH_N + W_BUFFER2_N + 0.28
Y_LATCH_P = Y_LATCH_GATE + 0.36
Y_TRACK_Q, Y_TRACK_ENB, Y_TRACK_QB = Y_LATCH_P + 0.4, Y_LATCH_P + 1.0, Y_LATCH_P + 1.6
Y_TAP_LATCH = Y_LATCH_P + W_BUFFER2_P + 0.65   # clear of the qb track
Y_VDD_TOP = Y_TAP_LATCH + 0.205
Y_TOP = Y_TAP_LATCH + 0.7
Y_EVAL_VIA = Y_LATCH_N + 0.3

# CORE PLACES
X_QUAD_EDGE = 1.5 * SD + L_INPUT     # half width of each quad row
X_DRAIN, X_GATE_CONTACT = SD / 2 + L_INPUT + SD / 2, 0.45
X_DUMMY = (X_QUAD_EDGE + 0.075, X_QUAD_EDGE + 0.075 + L_INPUT)
X_RISER = 1.2
X_CROSS_GATE, X_CROSS_DRAIN, X_CROSS_SOURCE = 0.57, 0.35, 0.79
X_JOG = 0.1                          # cross-coupling contacts, just past the axis
X_CROSS_EDGE = 0.935
X_OUT_CONTACT = 1.0                  # outa and outb gate contacts, jogged in from their columns
X_PRECHARGE = 1.335                  # inner edge of each precharge strip
X_PRECHARGE_LINK = 2.75
X_LEFT, X_RIGHT = -11.3, 6.3
X_VSS_STRAP, X_VDD_STRAP = -7.6, 6.0
X_LATCH_TAPS = (-7.55, 5.84)
X_STAGE_TAPS = (-3.22, 2.81)
X_CLOCK_CONTACT = 0.5

# LATCH COLUMNS
# Gate x of each column and where its contact sits, the poly jogging there when an output passes.
PITCH = 1.3
COLUMNS = {
    "buffer2": (-5 * PITCH, -5 * PITCH + 0.3),
    "buffer1": (-4 * PITCH, -4 * PITCH + 0.3),
    "set_keep": (-3 * PITCH, -3 * PITCH - 0.3),
    "set_enable": (-2 * PITCH, -2 * PITCH),
    "set_out": (-PITCH, -PITCH),
    "reset_out": (PITCH, PITCH),
    "reset_enable": (2 * PITCH, 2 * PITCH),
    "reset_keep": (3 * PITCH, 3 * PITCH + 0.3),
    "enable": (4 * PITCH, 4 * PITCH + 0.3),
}
NWELL_STAGE = (-3.4, Y_CROSS_P - 0.5, 3.4, Y_CROSS_P + W_CROSS_P + 0.18)
NWELL_LATCH = (-7.2, Y_LATCH_P - 0.2, 5.9, Y_TAP_LATCH + 0.59)

# DRIVER BLOCK
# Left of the stage and below the latch: the third inverter's fingers beside the fourth's, nfets in a row
# above a vss rail of their own and pfets in a row reaching up to the stage's vdd rail. Each stage's gates
# are strapped between the rows, the third's lower so that the fourth's strap can pass to the third's
# drain. The nwell joins the stage's.
X_DRIVER4, X_DRIVER3 = -10.2, -6.75          # left edges of the two inverters' diffusions
X_DRIVER_TAP = -11.0
X_DRIVER_SUPPLY = -10.95                     # metal 3 from the driver's vdd to the top rail
X_DRIVE2_RISER, X_DRIVE2_LANDING = -6.0, -5.3
Y_DRIVER_VSS = 5.1
Y_DRIVER_N = 5.6                             # bottom of both nfet rows
Y_DRIVER3_GATE = Y_DRIVER_N + W_DRIVER3_N + 0.45
Y_DRIVER4_GATE = Y_DRIVER_N + W_DRIVER4_N + 0.45
Y_DRIVER_P = Y_DRIVER4_GATE + 0.45
Y_SPIN = Y_DRIVER_P + 2.0
Y_DRIVE2_TOP = Y_LATCH_P + 0.81
NWELL_DRIVER = (-11.2, Y_DRIVER_P - 0.3, -3.3, Y_CROSS_P + W_CROSS_P + 0.18)


# DRAWING HELPERS
def wire(c, layer, x1, y1, x2, y2, width=0.16):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if y1 == y2:
        c.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        c.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def finger(c, gate, yb, w, implant, length=L_MIN):
    """One gate centred at x = gate on its own diffusion. Returns its left and right contact x."""
    (left, right), _ = strip(c, gate - SD - length / 2, yb, w, implant, length, 1)
    return left, right


def tap_row(c, x1, x2, y, implant):
    """A horizontal tap 0.41 high from y, contacted along its length to an li strip."""
    c.box(TAP, x1, y, x2, y + 0.41)
    c.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.41 + 0.125)
    count = int((x2 - x1 - 0.29) / 0.34 + 1e-9) + 1
    first = (x1 + x2 - (count - 1) * 0.34 - 0.17) / 2
    for index in range(count):
        c.box(LICON, first + index * 0.34, y + 0.12, first + index * 0.34 + 0.17, y + 0.29)
    c.box(LI, first - 0.08, y + 0.12, first + (count - 1) * 0.34 + 0.25, y + 0.29)


def mcon_narrow(c, x, y):
    """An mcon with the least metal 1 around it, for contact columns 0.44 apart."""
    c.square(MCON, x, y, 0.085)
    c.box(M1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1_narrow(c, x, y):
    """A via1 with the least metal around it, where two land 0.44 apart."""
    c.square(VIA1, x, y, 0.075)
    c.box(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via_stack(c, x, y, top):
    """From metal 1 up to metal 2 or 3 at (x, y)."""
    c.via1(x, y)
    if top == M3:
        c.via2(x, y)


# STRONGARM STAGE
def tail(c):
    _, gates = strip(c, -(SD + L_MIN + SD / 2), Y_TAIL, W_TAIL / 2, NSDM, L_MIN, 2)
    for gate in gates:
        c.box(POLY, gate - L_MIN / 2, Y_TAIL_GATE, gate + L_MIN / 2, Y_TAIL)
        gate_contact(c, gate, Y_TAIL_GATE)
    c.box(POLY, gates[0] - 0.165, Y_TAIL_GATE - 0.165, gates[1] + 0.165, Y_TAIL_GATE + 0.165)
    c.box(LI, gates[0] - 0.165, Y_TAIL_GATE - 0.165, gates[1] + 0.165, Y_TAIL_GATE + 0.165)
    c.box(M1, gates[0] - 0.18, Y_TAIL_GATE - 0.18, gates[1] + 0.18, Y_TAIL_GATE + 0.18)
    c.box(NPC, gates[0] - 0.185, Y_TAIL_GATE - 0.185, gates[1] + 0.185, Y_TAIL_GATE + 0.185)
    via_stack(c, 0.0, Y_TAIL_GATE, M3)

    # sources out to the vss rail, past the gate strap
    y_source = Y_TAIL + W_TAIL / 4
    for s in (-1, 1):
        c.mcon(s * (SD + L_MIN), y_source)
        wire(c, M1, s * (SD + L_MIN), y_source, s * 0.95, y_source)
        wire(c, M1, s * 0.95, Y_VSS_BOTTOM, s * 0.95, y_source)

    # tail node up the axis into both quad rows
    c.box(LI, -0.085, Y_TAIL + 0.5, 0.085, Y_QUAD_TOP + 0.5)


def quad(c):
    """The input pair as a cross-quad: A B over B A, where A is inp into dinp and B is inn into dinn.
    Each row shares its tail contact on the axis and has dummy poly at both ends."""
    origin = -X_QUAD_EDGE
    strip(c, origin, Y_QUAD_BOTTOM, W_INPUT / 2, NSDM, L_INPUT, 2)
    strip(c, origin, Y_QUAD_TOP, W_INPUT / 2, NSDM, L_INPUT, 2)
    c.box(NSDM, -0.71, Y_TAIL + W_TAIL / 2, 0.71, Y_QUAD_BOTTOM)
    gate = SD / 2 + L_INPUT / 2

    # gates into the band between the rows, each with a contact beside the tail li
    for s in (-1, 1):
        c.box(POLY, s * (gate - L_INPUT / 2), Y_QUAD_BOTTOM + W_INPUT / 2, s * (gate + L_INPUT / 2), Y_CONTACT_BOTTOM + 0.165)
        c.box(POLY, s * (gate - L_INPUT / 2), Y_CONTACT_TOP - 0.165, s * (gate + L_INPUT / 2), Y_QUAD_TOP)
        gate_contact(c, s * X_GATE_CONTACT, Y_CONTACT_BOTTOM)
        gate_contact(c, s * X_GATE_CONTACT, Y_CONTACT_TOP)

    # inp on metal 1 from the top left gate to the bottom right one, inn on metal 2 as its mirror
    x = X_GATE_CONTACT
    for layer, s in ((M1, 1), (M2, -1)):
        wire(c, layer, -s * x, Y_CONTACT_TOP, -s * x, Y_CONTACT_MID)
        wire(c, layer, -s * x, Y_CONTACT_MID, s * x, Y_CONTACT_MID)
        wire(c, layer, s * x, Y_CONTACT_MID, s * x, Y_CONTACT_BOTTOM)
    c.via1(-x, Y_CONTACT_BOTTOM)
    c.via1(x, Y_CONTACT_TOP)

    # both inputs leave at the bottom contact row, inp to the right and inn to the left
    c.via1(x, Y_CONTACT_BOTTOM)
    wire(c, M2, x, Y_CONTACT_BOTTOM, 3.0, Y_CONTACT_BOTTOM, 0.2)
    wire(c, M2, -x, Y_CONTACT_BOTTOM, -3.0, Y_CONTACT_BOTTOM, 0.2)
    c.label(M2, "inp", 2.8, Y_CONTACT_BOTTOM)
    c.label(M2, "inn", -2.8, Y_CONTACT_BOTTOM)

    # dummy poly at both ends of both rows, tied to vss below the tail
    for s in (-1, 1):
        c.box(POLY, s * X_DUMMY[0], Y_TAIL_GATE - 0.165, s * X_DUMMY[1], Y_QUAD_TOP + W_INPUT / 2 + 0.13)
        x_contact = s * sum(X_DUMMY) / 2
        gate_contact(c, x_contact, Y_TAIL_GATE)
        wire(c, M1, s * 0.95, Y_TAIL_GATE, x_contact, Y_TAIL_GATE, 0.36)

    # DRAINS
    # Each drain row has one end of each side: dinp at the top left and bottom right, dinn at the top
    # right and bottom left. The bottom row's ends rise outside the quad, and each net crosses the axis on
    # its own bar, dinp's above dinn's. dinp's longer risers balance dinn's longer links to the stage.
    y_top, y_bottom = Y_QUAD_TOP + W_INPUT / 4, Y_QUAD_BOTTOM + W_INPUT / 4
    for s, bar in ((-1, Y_BAR_DINP), (1, Y_BAR_DINN)):
        c.mcon(s * X_DRAIN, y_top)
        wire(c, M1, s * X_DRAIN, y_top, s * X_DRAIN, bar)
        c.mcon(-s * X_DRAIN, y_bottom)
        wire(c, M1, -s * X_DRAIN, y_bottom, -s * X_RISER, y_bottom)
        wire(c, M1, -s * X_RISER, y_bottom, -s * X_RISER, bar)
        c.via1(-s * X_RISER, bar)
        c.via1(s * X_CROSS_SOURCE, bar)
        c.box(M1, s * X_CROSS_SOURCE, bar - 0.18, s * X_DRAIN, bar + 0.18)
        c.box(M2, s * X_CROSS_SOURCE, bar - 0.2, s * X_DRAIN, bar + 0.2)
        c.via1(s * X_PRECHARGE_LINK, bar)
        wire(c, M2, s * X_PRECHARGE_LINK, bar, -s * X_RISER, bar, 0.2)


def stage(c):
    """Cross-coupled pairs and precharge devices, mirrored about the axis."""
    for s in (-1, 1):
        finger(c, s * X_CROSS_GATE, Y_CROSS_N, W_CROSS_N, NSDM)
        finger(c, s * X_CROSS_GATE, Y_CROSS_P, W_CROSS_P, PSDM)

        # one poly from the nfet through the pfet
        c.box(POLY, s * (X_CROSS_GATE - L_MIN / 2), Y_CROSS_N + W_CROSS_N, s * (X_CROSS_GATE + L_MIN / 2), Y_CROSS_P)

        # drain node from the quad's bar to the nfet's outer source
        bar = Y_BAR_DINP if s < 0 else Y_BAR_DINN
        y_n, y_p = Y_CROSS_N + W_CROSS_N / 2, Y_CROSS_P + W_CROSS_P / 2
        mcon_narrow(c, s * X_CROSS_SOURCE, y_n)
        wire(c, M1, s * X_CROSS_SOURCE, bar, s * X_CROSS_SOURCE, y_n)

        # out from the inner drains up to the set or reset input below the latch
        mcon_narrow(c, s * X_CROSS_DRAIN, y_n)
        mcon_narrow(c, s * X_CROSS_DRAIN, y_p)
        wire(c, M1, s * X_CROSS_DRAIN, y_n, s * X_CROSS_DRAIN, Y_OUT_GATE)
        wire(c, M1, s * X_CROSS_DRAIN, Y_OUT_GATE, s * X_OUT_CONTACT, Y_OUT_GATE)

        # pfet's outer source to the vdd rail over the row, above the precharge link
        c.mcon(s * X_CROSS_SOURCE, Y_VDD)
        c.via1(s * X_CROSS_SOURCE, Y_VDD)

    # one implant over each row, so that no gap between fingers falls under the implant spacing
    c.box(NSDM, -X_CROSS_EDGE - 0.125, Y_CROSS_N - 0.125, X_CROSS_EDGE + 0.125, Y_CROSS_N + W_CROSS_N + 0.125)
    c.box(PSDM, -X_PRECHARGE - 3 * SD - 2 * L_MIN - 0.125, Y_CROSS_P - 0.125, X_PRECHARGE + 3 * SD + 2 * L_MIN + 0.125,
          Y_CROSS_P + W_CROSS_P + 0.125)

    # CROSS-COUPLING
    # Each gate crosses the axis in poly to a contact on the other side's drain metal, outa's above and
    # outb's below, so that neither out needs a via or a track of its own.
    for s, net_side, y in ((1, -1, Y_JOG_OUTA), (-1, 1, Y_JOG_OUTB)):
        x_gate, x_contact, x_drain = s * X_CROSS_GATE, net_side * X_JOG, net_side * X_CROSS_DRAIN
        wire(c, POLY, x_gate, y, x_contact, y, L_MIN)
        gate_contact(c, x_contact, y)
        wire(c, M1, x_contact, y, x_drain, y)
    c.box(NPC, -X_JOG - 0.185, Y_JOG_OUTB - 0.185, X_JOG + 0.185, Y_JOG_OUTA + 0.185)   # one block over both contacts

    # PRECHARGE
    # Two fingers on each side with the gates strapped below: out inside, vdd between, the drain node outside.
    y_link = Y_CROSS_P + W_PRECHARGE / 2
    for s in (-1, 1):
        x = X_PRECHARGE if s > 0 else -X_PRECHARGE - (3 * SD + 2 * L_MIN)
        contacts, _ = fet(c, x, Y_CROSS_P, W_PRECHARGE, PSDM, Y_PRECHARGE_GATE, fingers=2)
        inner, middle, outer = (contacts[0], contacts[1], contacts[2]) if s > 0 else (contacts[2], contacts[1], contacts[0])
        mcon_narrow(c, inner, y_link)
        wire(c, M1, inner, y_link, s * X_CROSS_DRAIN, y_link)
        c.box(M1, s * X_CROSS_DRAIN - 0.115, y_link - 0.08, s * X_CROSS_DRAIN + 0.115, Y_CROSS_P + W_CROSS_P / 2)
        mcon_narrow(c, middle, y_link)
        wire(c, M1, middle, y_link, middle, Y_VDD)
        c.via1(middle, Y_VDD)
        mcon_narrow(c, outer, y_link)
        wire(c, M1, outer, y_link, s * X_PRECHARGE_LINK, y_link)
        bar = Y_BAR_DINP if s < 0 else Y_BAR_DINN
        wire(c, M1, s * X_PRECHARGE_LINK, bar, s * X_PRECHARGE_LINK, y_link)
        via_stack(c, middle, Y_CROSS_GATE, M3)    # eval, at the height of its metal 3
        wire(c, M1, middle, Y_CROSS_GATE, middle, Y_PRECHARGE_GATE, 0.36)
        c.box(NPC, x + SD + L_MIN / 2 - 0.185, Y_PRECHARGE_GATE - 0.185, x + 2 * SD + 1.5 * L_MIN + 0.185, Y_PRECHARGE_GATE + 0.185)

    # CLOCK
    # eval runs down the axis on metal 3 to the tail and across to both precharge straps, between the
    # two cross-coupling jogs.
    wire(c, M3, -1.92, Y_CROSS_GATE, 1.92, Y_CROSS_GATE, 0.3)
    wire(c, M3, 0.0, Y_TAIL_GATE, 0.0, Y_EVAL_VIA, 0.3)


# LATCH AND BUFFERS
# Each column is an nfet below and a pfet above on one poly, contacted between them. Per column: pfet
# and nfet widths, then the nets of the left and right contacts of the pfet and of the nfet.
DEVICES = {
    "buffer2": (W_BUFFER2_P, W_BUFFER2_N, ("drive2", "vdd"), ("drive2", "vss")),
    "buffer1": (W_BUFFER1_P, W_BUFFER1_N, ("drive1", "vdd"), ("drive1", "vss")),
    "set_keep": (W_KEEP_P, W_LATCH_N, ("vdd", "q"), ("setmid", "q")),
    "set_enable": (W_SERIES_P, W_LATCH_N, ("q", "setp"), ("vss", "setmid")),
    "set_out": (W_SERIES_P, W_LATCH_N, ("setp", "vdd"), ("vss", "setmid")),
    "reset_out": (W_SERIES_P, W_LATCH_N, ("vdd", "resetp"), ("resetmid", "vss")),
    "reset_enable": (W_SERIES_P, W_LATCH_N, ("resetp", "qb"), ("resetmid", "vss")),
    "reset_keep": (W_KEEP_P, W_LATCH_N, ("qb", "vdd"), ("qb", "resetmid")),
    "enable": (W_ENABLE_P, W_ENABLE_N, ("en_b", "vdd"), ("en_b", "vss")),
}
INPUTS = {"set_out": -1, "reset_out": 1}   # columns gated by outa and outb, contacted below the nfets
CROSSING = {"drive2", "drive1", "q", "qb", "en_b"}   # nets joining an nfet to the pfet above it
TRACKS = {"q": Y_TRACK_Q, "qb": Y_TRACK_QB, "en_b": Y_TRACK_ENB}
OUTPUTS = {"q": -3 * PITCH + 0.22, "qb": 3 * PITCH - 0.22, "en_b": 4 * PITCH - 0.22}   # where each leaves its li
GATE_TRACKS = {"buffer1": "q", "set_keep": "qb", "set_enable": "en_b", "reset_enable": "en_b", "reset_keep": "q"}


def latch(c):
    places = {}
    for name, (gate, contact) in COLUMNS.items():
        w_p, w_n, nets_p, nets_n = DEVICES[name]
        left, right = finger(c, gate, Y_LATCH_N, w_n, NSDM)
        finger(c, gate, Y_LATCH_P, w_p, PSDM)
        c.box(POLY, gate - L_MIN / 2, Y_LATCH_N + w_n, gate + L_MIN / 2, Y_LATCH_P)
        if name in INPUTS:
            x_contact = INPUTS[name] * X_OUT_CONTACT
            c.box(POLY, gate - L_MIN / 2, Y_OUT_GATE, gate + L_MIN / 2, Y_LATCH_N)
            c.box(POLY, min(gate - L_MIN / 2, x_contact - 0.165), Y_OUT_GATE - 0.165,
                  max(gate + L_MIN / 2, x_contact + 0.165), Y_OUT_GATE + 0.165)
            gate_contact(c, x_contact, Y_OUT_GATE)
        else:
            c.box(POLY, min(gate - L_MIN / 2, contact - 0.165), Y_LATCH_GATE - 0.165,
                  max(gate + L_MIN / 2, contact + 0.165), Y_LATCH_GATE + 0.165)
            gate_contact(c, contact, Y_LATCH_GATE)
        for x, net_p, net_n in ((left, nets_p[0], nets_n[0]), (right, nets_p[1], nets_n[1])):
            places.setdefault(net_p, []).append((x, "p", w_p))
            places.setdefault(net_n, []).append((x, "n", w_n))

            # vdd up to the top tap by li, vss down to its rail below the nfets
            if net_p == "vdd":
                c.box(LI, x - 0.085, Y_LATCH_P + w_p - 0.2, x + 0.085, Y_TAP_LATCH + 0.29)
            if net_n == "vss":
                li_tail(c, x, Y_LATCH_N + 0.2, Y_VSS_MID)
                c.via1(x, Y_VSS_MID)

            # outputs straight up from the nfet to the pfet
            if net_p == net_n and net_p in CROSSING:
                c.box(LI, x - 0.085, Y_LATCH_N + 0.2, x + 0.085, Y_LATCH_P + 0.2)

    # one implant over each row
    first, last = COLUMNS["buffer2"][0] - SD - L_MIN / 2, COLUMNS["enable"][0] + SD + L_MIN / 2
    c.box(PSDM, first - 0.125, Y_LATCH_P - 0.125, last + 0.125, Y_LATCH_P + W_BUFFER2_P + 0.125)
    c.box(NSDM, first - 0.125, Y_LATCH_N - 0.125, last + 0.125, Y_LATCH_N + W_BUFFER2_N + 0.125)

    # links within a row
    y_p, y_n = Y_LATCH_P + 0.21, Y_LATCH_N + 0.21
    for net in ("setp", "resetp", "q", "qb"):
        xs = sorted(x for x, row, _ in places[net] if row == "p")
        if len(xs) > 1:
            c.box(LI, xs[0], y_p - 0.085, xs[-1], y_p + 0.085)
    for net in ("setmid", "resetmid"):
        xs = sorted(x for x, row, _ in places[net] if row == "n")
        for x in xs:
            c.mcon(x, y_n)
        c.box(M1, xs[0], y_n - 0.08, xs[-1], y_n + 0.08)

    # GATE ROW AND TRACKS
    # The tracks run over the pfets, en_b between q and qb to keep the two halves apart.
    for name, net in GATE_TRACKS.items():
        contact = COLUMNS[name][1]
        wire(c, M1, contact, Y_LATCH_GATE, contact, TRACKS[net])
        c.via1(contact, TRACKS[net])
    for net, x in OUTPUTS.items():
        c.box(LI, x - 0.085, Y_LATCH_P + 0.2, x + 0.085, TRACKS[net] + 0.085)
        c.mcon(x, TRACKS[net])
        c.via1(x, TRACKS[net])
    for net, track in TRACKS.items():
        xs = [COLUMNS[name][1] for name, gate_net in GATE_TRACKS.items() if gate_net == net] + [OUTPUTS[net]]
        wire(c, M2, min(xs), track, max(xs), track, 0.2)

    # q and qb named for the testbenches' initial conditions
    for net in ("q", "qb"):
        c.label(M2, net, OUTPUTS[net], TRACKS[net])

    # drive1 from the first buffer into the second's gate
    x_drive1, contact = COLUMNS["buffer1"][0] - 0.22, COLUMNS["buffer2"][1]
    c.box(LI, contact, Y_LATCH_GATE - 0.085, x_drive1, Y_LATCH_GATE + 0.085)

    # drive2 from the second buffer's pfet over to the riser down to the driver block
    x_drive2 = COLUMNS["buffer2"][0] - 0.22
    c.mcon(x_drive2, Y_DRIVE2_TOP)
    wire(c, M1, x_drive2, Y_DRIVE2_TOP, X_DRIVE2_RISER, Y_DRIVE2_TOP)
    via_stack(c, X_DRIVE2_RISER, Y_DRIVE2_TOP, M3)

    # PINS
    x_enable = COLUMNS["enable"][1]
    c.via1(x_enable, Y_LATCH_GATE)
    wire(c, M2, x_enable, Y_LATCH_GATE, X_RIGHT, Y_LATCH_GATE, 0.2)
    c.label(M2, "en", X_RIGHT - 0.2, Y_LATCH_GATE)


def inverter(c, x, w_n, fingers, y_gate):
    """Fingers of one inverter: nfets on the driver's nfet row, pfets of W_DRIVER_P above on the same poly,
    gates strapped by poly and li at y_gate. Sources alternate with drains, from the left. Each drain joins
    its pfet by metal 1. Returns the drains' x and the gates' x."""
    contacts, gates = strip(c, x, Y_DRIVER_N, w_n, NSDM, L_MIN, fingers)
    strip(c, x, Y_DRIVER_P, W_DRIVER_P, PSDM, L_MIN, fingers)
    for gate in gates:
        c.box(POLY, gate - L_MIN / 2, Y_DRIVER_N + w_n, gate + L_MIN / 2, Y_DRIVER_P)
        c.square(LICON, gate, y_gate, 0.085)
    c.box(POLY, gates[0] - 0.165, y_gate - 0.165, gates[-1] + 0.165, y_gate + 0.165)
    c.box(NPC, gates[0] - 0.185, y_gate - 0.185, gates[-1] + 0.185, y_gate + 0.185)
    c.box(LI, gates[0] - 0.165, y_gate - 0.165, gates[-1] + 0.165, y_gate + 0.165)
    drains = contacts[1::2]
    y_n, y_p = Y_DRIVER_N + w_n / 2, Y_DRIVER_P + W_DRIVER_P / 2
    for source in contacts[0::2]:
        li_tail(c, source, Y_DRIVER_N + 0.2, Y_DRIVER_VSS)
        li_tail(c, source, Y_DRIVER_P + W_DRIVER_P - 0.2, Y_VDD)
        c.via1(source, Y_VDD)
    for drain in drains:
        c.mcon(drain, y_n)
        c.mcon(drain, y_p)
        wire(c, M1, drain, y_n, drain, y_p, 0.23)
    return drains, gates


def driver(c):
    """The last two output inverters, from drive2 to the spin pin."""
    drains3, gates3 = inverter(c, X_DRIVER3, W_DRIVER3_N, FINGERS_DRIVER3, Y_DRIVER3_GATE)   # drive2 to drive3
    drains4, gates4 = inverter(c, X_DRIVER4, W_DRIVER4_N, FINGERS_DRIVER4, Y_DRIVER4_GATE)   # drive3 to spin

    # one implant over each row across the gap between the two inverters
    right4 = X_DRIVER4 + FINGERS_DRIVER4 * (SD + L_MIN) + SD
    c.box(NSDM, right4, Y_DRIVER_N - 0.125, X_DRIVER3, Y_DRIVER_N + W_DRIVER3_N + 0.125)
    c.box(PSDM, right4, Y_DRIVER_P - 0.125, X_DRIVER3, Y_DRIVER_P + W_DRIVER_P + 0.125)

    # drive2 down the riser and onto the third inverter's strap, right of its fingers
    wire(c, M3, X_DRIVE2_RISER, Y_DRIVER3_GATE, X_DRIVE2_RISER, Y_DRIVE2_TOP, 0.3)
    c.via2(X_DRIVE2_RISER, Y_DRIVER3_GATE)
    c.via1(X_DRIVE2_LANDING, Y_DRIVER3_GATE)
    wire(c, M2, X_DRIVE2_RISER, Y_DRIVER3_GATE, X_DRIVE2_LANDING, Y_DRIVER3_GATE, 0.2)
    c.mcon(X_DRIVE2_LANDING, Y_DRIVER3_GATE)
    c.box(LI, gates3[-1], Y_DRIVER3_GATE - 0.085, X_DRIVE2_LANDING + 0.085, Y_DRIVER3_GATE + 0.085)

    # drive3: the fourth inverter's li strap runs on to the third's drain
    c.box(LI, gates4[-1], Y_DRIVER4_GATE - 0.085, drains3[0] + 0.085, Y_DRIVER4_GATE + 0.085)
    c.mcon(drains3[0], Y_DRIVER4_GATE)

    # spin: the fourth inverter's drains joined on metal 2 and out to the left edge
    for drain in drains4:
        c.via1(drain, Y_SPIN)
    wire(c, M2, X_LEFT + 0.2, Y_SPIN, drains4[-1], Y_SPIN, 0.4)
    c.label(M2, "spin", X_LEFT + 0.3, Y_SPIN)

    # vss rail under the nfets, onto the vss strap
    wire(c, M1, X_DRIVER_TAP, Y_DRIVER_VSS, X_DRIVER3 + FINGERS_DRIVER3 * (SD + L_MIN) + SD, Y_DRIVER_VSS, 0.3)
    c.via1(X_VSS_STRAP, Y_DRIVER_VSS)
    c.via2(X_VSS_STRAP, Y_DRIVER_VSS)

    # taps left of the fingers: substrate to vss, the nwell to vdd
    centre = tap_stripe(c, X_DRIVER_TAP, Y_DRIVER_N, Y_DRIVER_N + W_DRIVER4_N, PSDM)
    li_tail(c, centre, Y_DRIVER_N + 0.2, Y_DRIVER_VSS)
    centre = tap_stripe(c, X_DRIVER_TAP, Y_DRIVER_P, Y_DRIVER_P + W_DRIVER_P, NSDM)
    li_tail(c, centre, Y_DRIVER_P + W_DRIVER_P - 0.2, Y_VDD)
    c.via1(centre, Y_VDD)


def clock_inverter(c):
    """Two mirrored fingers in each row with eval on the axis, so that clk and eval couple equally into
    both sides of the stage."""
    for yb, w, implant in ((Y_LATCH_P, W_EVAL_P / 2, PSDM), (Y_LATCH_N, W_EVAL_N / 2, NSDM)):
        contacts, _ = strip(c, -(SD + L_MIN + SD / 2), yb, w, implant, L_MIN, 2)
        for x in (contacts[0], contacts[2]):
            if implant == PSDM:
                c.box(LI, x - 0.085, yb + w - 0.2, x + 0.085, Y_TAP_LATCH + 0.29)
            else:
                c.box(LI, x - 0.085, Y_VSS_MID - 0.085, x + 0.085, yb + 0.2)
    c.box(LI, -0.085, Y_LATCH_N + 0.2, 0.085, Y_LATCH_P + 0.2)

    # vss joined under eval, clear of outa and outb on their way up
    c.box(LI, contacts[0] - 0.085, Y_VSS_MID - 0.085, contacts[2] + 0.085, Y_VSS_MID + 0.085)
    mcon_narrow(c, 0.0, Y_VSS_MID)
    via1_narrow(c, 0.0, Y_VSS_MID)
    c.mcon(0.0, Y_EVAL_VIA)
    via_stack(c, 0.0, Y_EVAL_VIA, M3)

    # shared gates, contacted outside the eval li and strapped across it
    for s in (-1, 1):
        gate = s * (SD / 2 + L_MIN / 2)
        c.box(POLY, gate - L_MIN / 2, Y_LATCH_N + W_EVAL_N / 2, gate + L_MIN / 2, Y_LATCH_P)
        c.box(POLY, s * (SD / 2), Y_LATCH_GATE - 0.165, s * (X_CLOCK_CONTACT + 0.165), Y_LATCH_GATE + 0.165)
        gate_contact(c, s * X_CLOCK_CONTACT, Y_LATCH_GATE)
    wire(c, M1, -X_CLOCK_CONTACT, Y_LATCH_GATE, X_CLOCK_CONTACT, Y_LATCH_GATE, 0.36)
    via_stack(c, 0.0, Y_LATCH_GATE, M3)
    wire(c, M3, 0.0, Y_LATCH_GATE, 0.0, Y_TOP, 0.3)
    c.label(M3, "clk", 0.0, Y_TOP - 0.2)


# SUPPLIES
def supplies(c):
    c.box(NWELL, *NWELL_STAGE)
    c.box(NWELL, *NWELL_LATCH)
    c.box(NWELL, *NWELL_DRIVER)

    # vdd taps beside the stage's pfets and above the latch's, joined by metal 3 at the right edge
    for x in X_STAGE_TAPS:
        centre = tap_stripe(c, x, Y_CROSS_P, Y_CROSS_P + W_CROSS_P, NSDM)
        c.mcon(centre, Y_VDD)
        c.via1(centre, Y_VDD)
    wire(c, M2, X_DRIVER_SUPPLY, Y_VDD, X_VDD_STRAP, Y_VDD, 0.3)
    tap_row(c, -7.0, 5.7, Y_TAP_LATCH, NSDM)
    wire(c, M2, X_DRIVER_SUPPLY, Y_VDD_TOP, X_VDD_STRAP + 0.2, Y_VDD_TOP, 0.3)
    for x in (-6.28, -4.98, -4.12, -1.08, 1.08, 4.12, 5.42):
        c.mcon(x, Y_VDD_TOP)
        c.via1(x, Y_VDD_TOP)
    for x in (X_DRIVER_SUPPLY, X_VDD_STRAP):
        for y in (Y_VDD, Y_VDD_TOP):
            c.via2(x, y)
        wire(c, M3, x, Y_VDD, x, Y_VDD_TOP, 0.3)
    c.label(M2, "vdd", NWELL_LATCH[0] + 0.3, Y_VDD_TOP)

    # vss tap at the bottom, and a rail under the latch's nfets joined to it by metal 3 at the left edge
    tap_row(c, -2.8, 2.8, Y_TAP_VSS, PSDM)
    wire(c, M2, X_VSS_STRAP, Y_VSS_BOTTOM, 2.8, Y_VSS_BOTTOM, 0.3)
    for x in (-2.2, -0.95, 0.95, 2.2):
        c.mcon(x, Y_VSS_BOTTOM)
        c.via1(x, Y_VSS_BOTTOM)
    wire(c, M2, X_VSS_STRAP, Y_VSS_MID, X_RIGHT, Y_VSS_MID, 0.2)
    for y in (Y_VSS_BOTTOM, Y_VSS_MID):
        c.via2(X_VSS_STRAP, y)
    wire(c, M3, X_VSS_STRAP, Y_VSS_BOTTOM, X_VSS_STRAP, Y_VSS_MID, 0.3)
    c.label(M2, "vss", X_RIGHT - 0.3, Y_VSS_MID)

    # substrate taps at both ends of the latch's nfets, which lie too far from the bottom tap
    for x in X_LATCH_TAPS:
        centre = tap_stripe(c, x, Y_LATCH_N, Y_LATCH_N + W_BUFFER2_N, PSDM)
        li_tail(c, centre, Y_LATCH_N + 0.2, Y_VSS_MID)
        c.via1(centre, Y_VSS_MID)


def build(path):
    c = new_cell("comparator")
    tail(c)
    quad(c)
    stage(c)
    latch(c)
    driver(c)
    clock_inverter(c)
    supplies(c)
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/comparator.py OUT.gds")
    build(sys.argv[1])
