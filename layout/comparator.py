#!/usr/bin/env python3
import sys

from primitives import (DIFF, L_MIN, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM, SD, TAP, VIA1,
                        contact_column, fet, gate_contact, new_cell)

# SIZES
# These must agree with circuits/comparator.spice. The input pair is drawn as a cross-quad, two fingers of
# W_INPUT/2 for each side, and the tail and both clock inverter devices as two mirrored fingers each.
W_TAIL = 2.0
W_INPUT, L_INPUT = 2.0, 0.5
W_CROSS_N, W_CROSS_P = 1.0, 1.0
W_PRECHARGE = 0.5
W_EVAL_P, W_EVAL_N = 1.26, 0.84
W_ENABLE_P, W_ENABLE_N = 0.42, 0.42
W_SERIES_P, W_KEEP_P, W_LATCH_N = 0.84, 0.42, 0.42   # setp1, setp2; setp3; setn1 to setn3
W_BUFFER1_P, W_BUFFER1_N = 0.84, 0.42
W_BUFFER2_P, W_BUFFER2_N = 1.68, 0.84

# CORE HEIGHTS
# The StrongARM stage is mirrored about x = 0. Every height is the bottom of a diffusion or the centre
# of a contact row or track.
Y_TAP_VSS, Y_VSS_BOTTOM = 0.3, 0.505
Y_TAIL_GATE, Y_TAIL = 1.15, 1.5
Y_QUAD_BOTTOM = 3.1
Y_CONTACT_BOTTOM, Y_CONTACT_MID, Y_CONTACT_TOP = 4.45, 4.9, 5.35
Y_QUAD_TOP = 5.7
Y_BAR_DINN, Y_BAR_DINP = 7.1, 7.7
Y_CROSS_N = 8.1
Y_TRACK_OUTB, Y_CROSS_GATE, Y_TRACK_OUTA = 9.3, 9.8, 10.3
Y_PRECHARGE_GATE, Y_CROSS_P = 10.05, 10.4
Y_OUT_LINK, Y_OUT_VIA = 11.0, 11.2
Y_TAP_VDD, Y_VDD = 11.7, 11.905

# LATCH HEIGHTS
Y_LATCH_P = 12.6
Y_LATCH_GATE = 14.7
Y_TRACK_Q, Y_TRACK_QB, Y_TRACK_ENB = 15.3, 15.9, 16.5
Y_LATCH_N = 17.1
Y_TAP_TOP, Y_VSS_TOP, Y_TOP = 18.4, 18.605, 19.1

# CORE PLACES
X_QUAD_EDGE = 0.935                  # half width of each quad row
X_DRAIN, X_GATE_CONTACT = 0.79, 0.45
X_DUMMY = (1.01, 1.51)
X_RISER = 1.2
X_CROSS_GATE, X_CROSS_INNER, X_CROSS_OUTER = 0.57, 0.35, 0.79
X_PRECHARGE = 1.335                  # inner edge of each precharge strip
X_PRECHARGE_LINK = 2.75
X_LEFT, X_RIGHT = -7.9, 6.3
X_VSS_STRAP = -7.6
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
NWELL_BOX = (-7.2, 9.9, 5.9, 14.6)


# DRAWING HELPERS
def wire(c, layer, x1, y1, x2, y2, width=0.16):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if y1 == y2:
        c.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        c.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def strip(c, x, yb, w, implant, length, fingers):
    """Fingers on one diffusion from x, each gate left without contact. Returns contact and gate x."""
    pitch = SD + length
    right = x + fingers * pitch + SD
    c.box(DIFF, x, yb, right, yb + w)
    c.box(implant, x - 0.125, yb - 0.125, right + 0.125, yb + w + 0.125)
    columns = [x + 0.06 + index * pitch for index in range(fingers + 1)]
    for column in columns:
        contact_column(c, column, yb, yb + w)
    gates = [x + SD + index * pitch + length / 2 for index in range(fingers)]
    for gate in gates:
        c.box(POLY, gate - length / 2, yb - 0.13, gate + length / 2, yb + w + 0.13)
    return [column + 0.085 for column in columns], gates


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
        c.via1(s * X_DRAIN, bar)
        c.via1(s * X_CROSS_INNER, bar)
        c.box(M1, s * X_CROSS_INNER, bar - 0.18, s * X_DRAIN, bar + 0.18)
        c.box(M2, s * X_CROSS_INNER, bar - 0.2, s * X_DRAIN, bar + 0.2)
        c.via1(s * X_PRECHARGE_LINK, bar)
        wire(c, M2, s * X_PRECHARGE_LINK, bar, -s * X_RISER, bar, 0.2)


def stage(c):
    """Cross-coupled pairs and precharge devices, mirrored about the axis."""
    for s in (-1, 1):
        finger(c, s * X_CROSS_GATE, Y_CROSS_N, W_CROSS_N, NSDM)
        finger(c, s * X_CROSS_GATE, Y_CROSS_P, W_CROSS_P, PSDM)

        # one poly from the nfet through the pfet, with its contact jogged inside
        c.box(POLY, s * (X_CROSS_GATE - L_MIN / 2), Y_CROSS_N + W_CROSS_N, s * (X_CROSS_GATE + L_MIN / 2), Y_CROSS_P)
        c.box(POLY, s * (X_CROSS_INNER - 0.165), Y_CROSS_GATE - 0.165, s * (X_CROSS_GATE + L_MIN / 2), Y_CROSS_GATE + 0.165)
        gate_contact(c, s * X_CROSS_INNER, Y_CROSS_GATE)

        # drain node from the quad's bar to the nfet's inner source
        bar = Y_BAR_DINP if s < 0 else Y_BAR_DINN
        y_n, y_p = Y_CROSS_N + W_CROSS_N / 2, Y_CROSS_P + W_CROSS_P / 2
        mcon_narrow(c, s * X_CROSS_INNER, y_n)
        wire(c, M1, s * X_CROSS_INNER, bar, s * X_CROSS_INNER, y_n)

        # out from the nfet's outer drain to the pfet's
        mcon_narrow(c, s * X_CROSS_OUTER, y_n)
        mcon_narrow(c, s * X_CROSS_OUTER, y_p)
        wire(c, M1, s * X_CROSS_OUTER, y_n, s * X_CROSS_OUTER, Y_OUT_VIA)

        # pfet's inner source to vdd
        mcon_narrow(c, s * X_CROSS_INNER, y_p)
        wire(c, M1, s * X_CROSS_INNER, y_p, s * X_CROSS_INNER, Y_VDD)
        c.via1(s * X_CROSS_INNER, Y_VDD)

    # one implant over each row, so that no gap between fingers falls under the implant spacing
    c.box(NSDM, -X_QUAD_EDGE - 0.125, Y_CROSS_N - 0.125, X_QUAD_EDGE + 0.125, Y_CROSS_N + W_CROSS_N + 0.125)
    c.box(PSDM, -X_PRECHARGE - 3 * SD - 2 * L_MIN - 0.125, Y_CROSS_P - 0.125, X_PRECHARGE + 3 * SD + 2 * L_MIN + 0.125,
          Y_CROSS_P + W_CROSS_P + 0.125)

    # CROSS-COUPLING
    # Each out crosses the axis on metal 2 to the other side's gate contact, outa above and outb below.
    # Both gate contacts carry the same metal 1 from one track to the other, so that outa and outb see
    # the same stub beside the nfets' drain nodes and the pfets' sources.
    for s, track in ((-1, Y_TRACK_OUTA), (1, Y_TRACK_OUTB)):
        via1_narrow(c, s * X_CROSS_OUTER, track)
        wire(c, M2, s * X_CROSS_OUTER, track, -s * X_CROSS_INNER, track, 0.2)
        via1_narrow(c, -s * X_CROSS_INNER, track)
        c.box(M1, -s * X_CROSS_INNER - 0.13, Y_TRACK_OUTB - 0.16, -s * X_CROSS_INNER + 0.13, Y_TRACK_OUTA + 0.16)
        for y in (Y_TRACK_OUTA, Y_TRACK_OUTB):
            c.box(M1, s * X_CROSS_OUTER - 0.13, y - 0.16, s * X_CROSS_OUTER + 0.13, y + 0.16)

    # PRECHARGE
    # Two fingers on each side with the gates strapped below: out inside, vdd between, the drain node outside.
    y_link = Y_CROSS_P + W_PRECHARGE / 2
    for s in (-1, 1):
        x = X_PRECHARGE if s > 0 else -X_PRECHARGE - (3 * SD + 2 * L_MIN)
        contacts, _ = fet(c, x, Y_CROSS_P, W_PRECHARGE, PSDM, Y_PRECHARGE_GATE, fingers=2)
        inner, middle, outer = (contacts[0], contacts[1], contacts[2]) if s > 0 else (contacts[2], contacts[1], contacts[0])
        mcon_narrow(c, inner, y_link)
        wire(c, M1, inner, y_link, inner, Y_OUT_LINK, 0.23)
        wire(c, M1, inner, Y_OUT_LINK, s * X_CROSS_OUTER, Y_OUT_LINK)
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
    # eval runs down the axis on metal 3 to the tail and across to both precharge straps, midway
    # between the two cross-coupling tracks.
    wire(c, M3, -1.92, Y_CROSS_GATE, 1.92, Y_CROSS_GATE, 0.3)
    wire(c, M3, 0.0, Y_TAIL_GATE, 0.0, Y_LATCH_P + 0.3, 0.3)

    # outa and outb rise on metal 3 to the latch's gate row
    for s, column in ((-1, "set_out"), (1, "reset_out")):
        x_gate = COLUMNS[column][1]
        via_stack(c, s * X_CROSS_OUTER, Y_OUT_VIA, M3)
        wire(c, M3, s * X_CROSS_OUTER, Y_OUT_VIA, x_gate, Y_OUT_VIA, 0.5)
        wire(c, M3, x_gate, Y_OUT_VIA, x_gate, Y_LATCH_GATE, 0.3)


# LATCH AND BUFFERS
# Each column is a pfet below and an nfet above on one poly, contacted between them. Per column: pfet
# and nfet widths, then the nets of the left and right contacts of the pfet and of the nfet.
DEVICES = {
    "buffer2": (W_BUFFER2_P, W_BUFFER2_N, ("spin", "vdd"), ("spin", "vss")),
    "buffer1": (W_BUFFER1_P, W_BUFFER1_N, ("spin_b", "vdd"), ("spin_b", "vss")),
    "set_keep": (W_KEEP_P, W_LATCH_N, ("vdd", "q"), ("setmid", "q")),
    "set_enable": (W_SERIES_P, W_LATCH_N, ("q", "setp"), ("vss", "setmid")),
    "set_out": (W_SERIES_P, W_LATCH_N, ("setp", "vdd"), ("setmid", "vss")),
    "reset_out": (W_SERIES_P, W_LATCH_N, ("vdd", "resetp"), ("vss", "resetmid")),
    "reset_enable": (W_SERIES_P, W_LATCH_N, ("resetp", "qb"), ("resetmid", "vss")),
    "reset_keep": (W_KEEP_P, W_LATCH_N, ("qb", "vdd"), ("qb", "resetmid")),
    "enable": (W_ENABLE_P, W_ENABLE_N, ("en_b", "vdd"), ("en_b", "vss")),
}
CROSSING = {"spin", "spin_b", "q", "qb", "en_b"}   # nets joining a pfet to the nfet above it
TRACKS = {"q": Y_TRACK_Q, "qb": Y_TRACK_QB, "en_b": Y_TRACK_ENB}
OUTPUTS = {"q": -3 * PITCH + 0.22, "qb": 3 * PITCH - 0.22, "en_b": 4 * PITCH - 0.22}   # where each leaves its li
GATE_TRACKS = {"buffer1": "q", "set_keep": "qb", "set_enable": "en_b", "reset_enable": "en_b", "reset_keep": "q"}


def latch(c):
    places = {}
    for name, (gate, contact) in COLUMNS.items():
        w_p, w_n, nets_p, nets_n = DEVICES[name]
        left, right = finger(c, gate, Y_LATCH_P, w_p, PSDM)
        finger(c, gate, Y_LATCH_N, w_n, NSDM)
        c.box(POLY, gate - L_MIN / 2, Y_LATCH_P + w_p, gate + L_MIN / 2, Y_LATCH_N)
        c.box(POLY, min(gate - L_MIN / 2, contact - 0.165), Y_LATCH_GATE - 0.165,
              max(gate + L_MIN / 2, contact + 0.165), Y_LATCH_GATE + 0.165)
        gate_contact(c, contact, Y_LATCH_GATE)
        for x, net_p, net_n in ((left, nets_p[0], nets_n[0]), (right, nets_p[1], nets_n[1])):
            places.setdefault(net_p, []).append((x, "p", w_p))
            places.setdefault(net_n, []).append((x, "n", w_n))

            # supplies to the taps by li
            if net_p == "vdd":
                c.box(LI, x - 0.085, Y_TAP_VDD + 0.12, x + 0.085, Y_LATCH_P + 0.2)
            if net_n == "vss":
                c.box(LI, x - 0.085, Y_LATCH_N + w_n - 0.2, x + 0.085, Y_TAP_TOP + 0.29)

            # outputs straight up from the pfet to the nfet
            if net_p == net_n and net_p in CROSSING:
                c.box(LI, x - 0.085, Y_LATCH_P + 0.2, x + 0.085, Y_LATCH_N + 0.2)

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
    for name, net in GATE_TRACKS.items():
        contact = COLUMNS[name][1]
        wire(c, M1, contact, Y_LATCH_GATE, contact, TRACKS[net])
        c.via1(contact, TRACKS[net])
    for net, x in OUTPUTS.items():
        c.mcon(x, TRACKS[net])
        c.via1(x, TRACKS[net])
    for net, track in TRACKS.items():
        xs = [COLUMNS[name][1] for name, gate_net in GATE_TRACKS.items() if gate_net == net] + [OUTPUTS[net]]
        wire(c, M2, min(xs), track, max(xs), track, 0.2)

    # q and qb named for the testbenches' initial conditions
    for net in ("q", "qb"):
        c.label(M2, net, OUTPUTS[net], TRACKS[net])

    # spin_b from the first buffer into the second's gate
    x_spin_b, contact = -4 * PITCH - 0.22, COLUMNS["buffer2"][1]
    c.box(LI, contact, Y_LATCH_GATE - 0.085, x_spin_b, Y_LATCH_GATE + 0.085)

    # PINS
    x_spin = -5 * PITCH - 0.22
    c.mcon(x_spin, Y_LATCH_GATE)
    wire(c, M1, X_LEFT + 0.3, Y_LATCH_GATE, x_spin, Y_LATCH_GATE)
    c.label(M1, "spin", X_LEFT + 0.4, Y_LATCH_GATE)
    for name in ("set_out", "reset_out"):
        via_stack(c, COLUMNS[name][1], Y_LATCH_GATE, M3)
    x_enable = COLUMNS["enable"][1]
    c.via1(x_enable, Y_LATCH_GATE)
    wire(c, M2, x_enable, Y_LATCH_GATE, X_RIGHT, Y_LATCH_GATE, 0.2)
    c.label(M2, "en", X_RIGHT - 0.2, Y_LATCH_GATE)


def clock_inverter(c):
    """Two mirrored fingers in each row with eval on the axis, so that clk and eval couple equally into
    both sides of the stage."""
    for yb, w, implant in ((Y_LATCH_P, W_EVAL_P / 2, PSDM), (Y_LATCH_N, W_EVAL_N / 2, NSDM)):
        contacts, _ = strip(c, -(SD + L_MIN + SD / 2), yb, w, implant, L_MIN, 2)
        for x in (contacts[0], contacts[2]):
            if implant == PSDM:
                c.box(LI, x - 0.085, Y_TAP_VDD + 0.12, x + 0.085, yb + 0.2)
            else:
                c.box(LI, x - 0.085, yb + w - 0.2, x + 0.085, Y_TAP_TOP + 0.29)
    c.box(LI, -0.085, Y_LATCH_P + 0.2, 0.085, Y_LATCH_N + 0.2)
    c.mcon(0.0, Y_LATCH_P + 0.3)
    via_stack(c, 0.0, Y_LATCH_P + 0.3, M3)

    # shared gates, contacted outside the eval li and strapped across it
    for s in (-1, 1):
        gate = s * (SD / 2 + L_MIN / 2)
        c.box(POLY, gate - L_MIN / 2, Y_LATCH_P + W_EVAL_P / 2, gate + L_MIN / 2, Y_LATCH_N)
        c.box(POLY, s * (SD / 2), Y_LATCH_GATE - 0.165, s * (X_CLOCK_CONTACT + 0.165), Y_LATCH_GATE + 0.165)
        gate_contact(c, s * X_CLOCK_CONTACT, Y_LATCH_GATE)
    wire(c, M1, -X_CLOCK_CONTACT, Y_LATCH_GATE, X_CLOCK_CONTACT, Y_LATCH_GATE, 0.36)
    via_stack(c, 0.0, Y_LATCH_GATE, M3)
    wire(c, M3, 0.0, Y_LATCH_GATE, 0.0, Y_TOP, 0.3)
    c.label(M3, "clk", 0.0, Y_TOP - 0.2)


# SUPPLIES
def supplies(c):
    c.box(NWELL, *NWELL_BOX)

    # vdd tap under its rail, between the stage's pfets and the latch's
    tap_row(c, -7.0, 5.7, Y_TAP_VDD, NSDM)
    wire(c, M2, NWELL_BOX[0], Y_VDD, NWELL_BOX[2], Y_VDD, 0.3)
    for x in (-6.28, -4.98, -4.12, -1.08, 1.08, 4.12, 5.42):
        c.mcon(x, Y_VDD)
        c.via1(x, Y_VDD)
    c.label(M2, "vdd", NWELL_BOX[0] + 0.3, Y_VDD)

    # vss taps at the bottom and top, joined by metal 3 at the left edge
    tap_row(c, -2.8, 2.8, Y_TAP_VSS, PSDM)
    wire(c, M2, X_VSS_STRAP, Y_VSS_BOTTOM, 2.8, Y_VSS_BOTTOM, 0.3)
    for x in (-2.2, -0.95, 0.95, 2.2):
        c.mcon(x, Y_VSS_BOTTOM)
        c.via1(x, Y_VSS_BOTTOM)
    tap_row(c, -7.0, 5.7, Y_TAP_TOP, PSDM)
    wire(c, M2, X_VSS_STRAP, Y_VSS_TOP, X_RIGHT, Y_VSS_TOP, 0.3)
    for x in (-6.28, -4.98, -2.82, -1.08, 1.08, 2.82, 5.42):
        c.mcon(x, Y_VSS_TOP)
        c.via1(x, Y_VSS_TOP)
    for y in (Y_VSS_BOTTOM, Y_VSS_TOP):
        c.via2(X_VSS_STRAP, y)
    wire(c, M3, X_VSS_STRAP, Y_VSS_BOTTOM, X_VSS_STRAP, Y_VSS_TOP, 0.3)
    c.label(M2, "vss", X_RIGHT - 0.3, Y_VSS_TOP)


def build(path):
    c = new_cell("comparator")
    tail(c)
    quad(c)
    stage(c)
    latch(c)
    clock_inverter(c)
    supplies(c)
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/comparator.py OUT.gds")
    build(sys.argv[1])
