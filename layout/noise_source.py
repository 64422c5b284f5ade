#!/usr/bin/env python3
import sys

from primitives import (DIFF, LI, LICON, M1, M2, M3, NPC, NSDM, NWELL, POLY, PSDM, TAP, contact_column, fet, gate_contact,
                        new_cell, snap, tap_stripe)

# SIZES
# These must agree with circuits/noise_source.spice.
W_TOP, W_BOTTOM, L_DIODE = 8.0, 4.0, 0.25
W_SINK, L_SINK = 1.0, 2.0             # every sink finger, main and replica
SINK_IN_FINGERS, STACK = 12, 3
REPLICA = 24                          # copies of every stack device
W_ENABLE, W_TIE, L_SWITCH = 0.42, 1.0, 0.15

# REPLICA PLACES
# The replica sink is an array of diffusion strips under shared vertical gates. Each strip holds four
# stacks (replica to vss and back, twice), and every source or drain column is one node for all strips.
STRIP_STACKS = 4
STRIPS = REPLICA // STRIP_STACKS
STRIP_PITCH = W_SINK + 0.4
DIODE_ROWS = 2
X_ARRAY, Y_ARRAY = 1.3, 3.0

# MAIN PLACES
X_SINK, Y_SINK = 58.0, 3.0
GATE_Y = Y_SINK - 0.7                 # every sink gate strap, main and replica
Y_DIODE, Y_DIODE_GATE = 9.0, 8.4


def wire(c, layer, x1, y1, x2, y2, half=0.15):
    c.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def licon_row(c, x1, x2, y):
    count = int((x2 - x1 - 0.17 - 0.16) / 0.34 + 1e-9) + 1
    first = snap(x1 + (x2 - x1 - (count - 1) * 0.34 - 0.17) / 2)
    for index in range(count):
        c.box(LICON, first + index * 0.34, y, first + index * 0.34 + 0.17, y + 0.17)


def ring(c, x1, y1, x2, y2, implant):
    """A closed tap ring, outer edge (x1, y1) to (x2, y2), contacted to li all round. An n-tap ring sits in
    an n-well annulus of its own."""
    t = 0.41
    for box in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        c.box(TAP, *box)
    e = 0.125
    for box in ((x1 - e, y1 - e, x2 + e, y1 + t + e), (x1 - e, y2 - t - e, x2 + e, y2 + e),
                (x1 - e, y1 - e, x1 + t + e, y2 + e), (x2 - t - e, y1 - e, x2 + e, y2 + e)):
        c.box(implant, *box)
    if implant == NSDM:
        e = 0.3
        for box in ((x1 - e, y1 - e, x2 + e, y1 + t + e), (x1 - e, y2 - t - e, x2 + e, y2 + e),
                    (x1 - e, y1 - e, x1 + t + e, y2 + e), (x2 - t - e, y1 - e, x2 + e, y2 + e)):
            c.box(NWELL, *box)
    licon_row(c, x1 + 0.12, x2 - 0.12, y1 + 0.12)
    licon_row(c, x1 + 0.12, x2 - 0.12, y2 - 0.29)
    for x in (x1 + 0.12, x2 - 0.29):
        count = int((y2 - y1 - 2 * t - 0.4 - 0.17) / 0.34 + 1e-9) + 1
        first = snap(y1 + (y2 - y1 - (count - 1) * 0.34 - 0.17) / 2)
        for index in range(count):
            c.box(LICON, x, first + index * 0.34, x + 0.17, first + index * 0.34 + 0.17)
    for box in ((x1 + 0.12, y1 + 0.04, x2 - 0.12, y1 + 0.37), (x1 + 0.12, y2 - 0.37, x2 - 0.12, y2 - 0.04),
                (x1 + 0.04, y1 + 0.12, x1 + 0.37, y2 - 0.12), (x2 - 0.37, y1 + 0.12, x2 - 0.04, y2 - 0.12)):
        c.box(LI, *box)


# REPLICA SINK
def replica_sink(c):
    """Returns the M1 bus heights of the replica and vss nodes, the array's right edge and the x of the
    replica and vss columns."""
    pitch = 0.29 + L_SINK
    gates = STACK * STRIP_STACKS // 2
    width = gates * pitch + 0.29
    step = width + 1.21
    top = Y_ARRAY + (STRIPS - 1) * STRIP_PITCH + W_SINK
    nodes = [index if index <= STACK else 2 * STACK - index for index in range(gates + 1)]
    bus_y = {node: top + 0.6 + node * 0.55 for node in range(STACK + 1)}
    ends = {node: [] for node in bus_y}

    # two halves of strips, a substrate tap between them
    for half in range(2):
        x0 = X_ARRAY + half * step
        columns = [x0 + 0.06 + index * pitch for index in range(gates + 1)]
        gate_xs = [x0 + 0.29 + index * pitch + L_SINK / 2 for index in range(gates)]
        for strip in range(STRIPS):
            yb = Y_ARRAY + strip * STRIP_PITCH
            c.box(DIFF, x0, yb, x0 + width, yb + W_SINK)
            for column in columns:
                contact_column(c, column, yb, yb + W_SINK)
        c.box(NSDM, x0 - 0.125, Y_ARRAY - 0.125, x0 + width + 0.125, top + 0.125)

        for x in gate_xs:
            c.box(POLY, x - L_SINK / 2, GATE_Y, x + L_SINK / 2, top + 0.13)
            gate_contact(c, x, GATE_Y)
        c.box(POLY, gate_xs[0] - 0.165, GATE_Y - 0.165, gate_xs[-1] + 0.165, GATE_Y + 0.165)
        c.box(LI, gate_xs[0] - 0.165, GATE_Y - 0.165, gate_xs[-1] + 0.165, GATE_Y + 0.165)
        c.box(NPC, gate_xs[0] - 0.185, GATE_Y - 0.185, gate_xs[-1] + 0.185, GATE_Y + 0.185)

        # Column k of a stack is node k from the replica end: 0 is the replica, STACK is vss.
        for column, node in zip(columns, nodes):
            c.box(LI, column, Y_ARRAY - 0.0075, column + 0.17, bus_y[node] + 0.085)
            c.mcon(column + 0.085, bus_y[node])
            ends[node].append(column + 0.085)
    c.box(M1, X_ARRAY + 0.29 + L_SINK / 2 - 0.18, GATE_Y - 0.18, X_ARRAY + step + width - 0.29 - L_SINK / 2 + 0.18, GATE_Y + 0.18)

    tap = tap_stripe(c, X_ARRAY + width + 0.4, Y_ARRAY, top, PSDM)
    c.box(LI, tap - 0.085, top - 0.5, tap + 0.085, bus_y[STACK] + 0.085)
    c.mcon(tap, bus_y[STACK])
    for node, y in bus_y.items():
        c.box(M1, ends[node][0] - 0.18, y - 0.18, ends[node][-1] + 0.18, y + 0.18)
    return bus_y[0], bus_y[STACK], X_ARRAY + step + width, ends[0], ends[STACK]


# DIODE ROWS
def diode_rows(c, x, y, w, fingers, rows):
    """Diode-connected pfet fingers in rows, every drain on the gate strap below its row, each row in two
    halves with n-taps at both ends and between them. Returns the source bus and strap heights of each
    row, the x of the source tie bar and of the strap tie bar, and the rows' right edge."""
    per_half = fingers // rows // 2
    width = per_half * (0.29 + L_DIODE) + 0.29
    step = width + 1.21
    buses, straps = [], []
    for row in range(rows):
        yb = y + row * (w + 1.4)
        gate_y = yb - 0.7
        bus = yb + w - 0.3
        for half in range(2):
            contacts, gates = fet(c, x + half * step, yb, w, PSDM, gate_y, length=L_DIODE, fingers=per_half)
            for index, contact in enumerate(contacts):
                if index % 2:
                    c.box(LI, contact - 0.085, gate_y, contact + 0.085, yb + 0.3)
                else:
                    c.mcon(contact, bus)
            if per_half % 2:
                c.box(LI, gates[-1], gate_y - 0.165, contacts[-1] + 0.085, gate_y + 0.165)
            if half == 0:
                first_gate = gates[0]
        c.box(M1, x + 0.145 - 0.18, bus - 0.18, contacts[-1] + 0.18, bus + 0.18)
        c.box(M1, first_gate, gate_y - 0.18, gates[-1], gate_y + 0.18)
        buses.append(bus)
        straps.append(gate_y)
    right = x + step + width
    x_source, x_strap = x - 0.6, right + 0.6

    # taps
    for tap_x in (x - 1.21, x + width + 0.4, right + 1.2):
        tap = tap_stripe(c, tap_x, y, buses[-1] + 0.3, NSDM)
        for bus in buses if tap_x == x + width + 0.4 else buses[-1:]:
            c.mcon(tap, bus)
    c.box(M1, x + width + 0.4, buses[-1] - 0.18, right + 1.61, buses[-1] + 0.18)
    c.box(M1, x - 1.21, buses[-1] - 0.18, x, buses[-1] + 0.18)

    # ties between rows
    for bus in buses:
        c.box(M1, x_source - 0.15, bus - 0.18, x, bus + 0.18)
    c.box(M1, x_source - 0.15, buses[0] - 0.18, x_source + 0.15, buses[-1] + 0.18)
    for strap in straps:
        c.box(M1, right - 0.5, strap - 0.18, x_strap + 0.15, strap + 0.18)
    c.box(M1, x_strap - 0.15, straps[0] - 0.18, x_strap + 0.15, straps[-1] + 0.18)
    return buses, straps, x_source, x_strap, right


def replica(c):
    bus_replica, bus_vss, array_right, replica_columns, vss_columns = replica_sink(c)
    ring(c, X_ARRAY - 1.2, 1.2, array_right + 1.2, bus_vss + 1.0, PSDM)
    ring_top = bus_vss + 1.0

    # vss bus to the ring
    x_ring = array_right + 1.2 - 0.205
    c.box(M1, vss_columns[-1], bus_vss - 0.18, x_ring + 0.18, bus_vss + 0.18)
    c.mcon(x_ring, bus_vss)

    # replica bottom diodes, in a well at repmiddle
    x_diode = X_ARRAY + 2.0
    y_bottom = ring_top + 2.6
    buses_b, straps_b, x_src_b, x_strap_b, right_b = diode_rows(c, x_diode, y_bottom, W_BOTTOM, REPLICA, DIODE_ROWS)
    well_b = (x_diode - 1.6, y_bottom - 1.2, right_b + 2.0, buses_b[-1] + 0.7)
    c.box(NWELL, *well_b)

    # replica to the bottom diodes' strap
    c.via1(x_strap_b, bus_replica)
    c.via1(x_strap_b, straps_b[0])
    wire(c, M2, x_strap_b, bus_replica, x_strap_b, straps_b[0])

    # replica top diodes, in a well at vdda
    y_top = well_b[3] + 1.3 + 1.2
    buses_t, straps_t, x_src_t, x_strap_t, right_t = diode_rows(c, x_diode, y_top, W_TOP, REPLICA, DIODE_ROWS)
    well_t = (x_diode - 1.6, y_top - 1.2, right_t + 2.0, buses_t[-1] + 0.7)
    c.box(NWELL, *well_t)

    # repmiddle: top straps to bottom sources
    c.box(M1, x_src_b - 0.15, buses_b[-1], x_src_b + 0.15, straps_t[0] + 0.18)
    c.box(M1, x_src_b - 0.15, straps_t[0] - 0.18, x_diode + 0.5, straps_t[0] + 0.18)
    c.via1(x_src_t, buses_t[-1])
    return {"replica": (replica_columns[-1], bus_replica), "vdda": (x_src_t, buses_t[-1]), "top": well_t[3],
            "vss_x": x_ring}


# ENABLE
def enable(c, x, vss_x):
    """The noise_en inverter, its pfet in a well of its own. Returns the output and the vdda tie."""
    yn, yp, y_gate = 3.0, 5.2, 4.3
    pitch = 0.29 + L_SWITCH
    gate = x + 0.29 + L_SWITCH / 2
    for yb, implant in ((yn, NSDM), (yp, PSDM)):
        c.box(DIFF, x, yb, x + pitch + 0.29, yb + W_ENABLE)
        c.box(implant, x - 0.125, yb - 0.125, x + pitch + 0.415, yb + W_ENABLE + 0.125)
        contact_column(c, x + 0.06, yb, yb + W_ENABLE)
        contact_column(c, x + 0.06 + pitch, yb, yb + W_ENABLE)
    c.box(POLY, gate - L_SWITCH / 2, yn - 0.13, gate + L_SWITCH / 2, yp + W_ENABLE + 0.13)
    c.box(POLY, x - 0.465, y_gate - 0.165, gate + L_SWITCH / 2, y_gate + 0.165)
    gate_contact(c, x - 0.3, y_gate)
    source, drain = x + 0.145, x + 0.145 + pitch
    c.box(LI, drain - 0.085, yn + 0.1, drain + 0.085, yp + W_ENABLE - 0.1)

    # wells and taps
    c.box(NWELL, x - 1.5, yp - 0.3, x + 1.1, yp + W_ENABLE + 0.4)
    tap_n = tap_stripe(c, x - 1.2, yp, yp + W_ENABLE, NSDM)
    tap_p = tap_stripe(c, x - 1.2, yn, yn + W_ENABLE, PSDM)
    y_vss, y_vdda = yn + W_ENABLE / 2, yp + W_ENABLE / 2
    for tap, y in ((tap_p, y_vss), (tap_n, y_vdda)):
        c.mcon(tap, y)
        c.mcon(source, y)
    c.box(M1, vss_x, y_vss - 0.18, source + 0.18, y_vss + 0.18)
    c.box(M1, x - 1.7 - 0.18, y_vdda - 0.18, source + 0.18, y_vdda + 0.18)
    c.via1(x - 1.7, y_vdda)

    # input and output
    c.via1(x - 0.3, y_gate)
    c.mcon(drain, y_gate)
    c.via1(drain, y_gate)
    return (x - 0.3, y_gate), (drain, y_gate), (x - 1.7, y_vdda), y_vss


# MAIN STACK
def main_stack(c):
    pitch = 0.29 + L_SINK
    fingers = SINK_IN_FINGERS + STACK
    contacts, gates = fet(c, X_SINK, Y_SINK, W_SINK, NSDM, GATE_Y, length=L_SINK, fingers=fingers)
    y_vss, y_out = Y_SINK + 0.5, Y_SINK + 0.75

    # mirror input: drains on the gate strap, sources on a vss bus
    for index in range(SINK_IN_FINGERS + 1):
        if index % 2:
            c.box(LI, contacts[index] - 0.085, GATE_Y, contacts[index] + 0.085, Y_SINK + 0.1)
        else:
            c.mcon(contacts[index], y_vss)
    x_out = contacts[-1]
    c.mcon(x_out, y_out)

    # tie switch
    x_tie = X_SINK + fingers * pitch + 0.29 + 0.4
    tie_out, tie_replica, tie_gate = fet(c, x_tie, Y_SINK, W_TIE, NSDM, GATE_Y, length=L_SWITCH)
    c.box(NSDM, x_tie - 0.5, Y_SINK - 0.125, x_tie, Y_SINK + W_TIE + 0.125)
    y_tie = Y_SINK + 0.25
    c.mcon(tie_out, y_out)
    c.mcon(tie_replica, y_tie)
    c.via1(tie_replica, y_tie)
    c.via2(tie_replica, y_tie)
    c.box(M1, x_out - 0.18, y_out - 0.18, tie_out + 0.18, y_out + 0.18)

    # substrate ring
    sink_ring = (X_SINK - 1.0, 1.2, x_tie + 0.73 + 1.0, Y_SINK + W_SINK + 1.01)
    ring(c, *sink_ring, PSDM)
    x_ring = sink_ring[0] + 0.205
    c.mcon(x_ring, y_vss)
    c.box(M1, x_ring - 0.18, y_vss - 0.18, contacts[SINK_IN_FINGERS] + 0.18, y_vss + 0.18)

    # diodes
    x_bottom = x_out - 0.685
    bottom_well = (x_bottom - 1.11, Y_DIODE - 1.1, x_bottom + 0.83 + 0.3, Y_DIODE + W_BOTTOM + 0.3)
    top_well_right = bottom_well[0] - 1.3
    x_top = top_well_right - 0.3 - 0.83
    top_well = (x_top - 1.11, Y_DIODE - 1.1, top_well_right, Y_DIODE + W_TOP + 0.3)
    c.box(NWELL, *bottom_well)
    c.box(NWELL, *top_well)
    diodes = {}
    for name, x, w in (("top", x_top, W_TOP), ("bottom", x_bottom, W_BOTTOM)):
        source, drain, gate = fet(c, x, Y_DIODE, w, PSDM, Y_DIODE_GATE, length=L_DIODE)
        c.box(LI, gate, Y_DIODE_GATE - 0.165, drain + 0.085, Y_DIODE_GATE + 0.165)
        c.box(LI, drain - 0.085, Y_DIODE_GATE, drain + 0.085, Y_DIODE + 0.3)
        tap = tap_stripe(c, x - 0.81, Y_DIODE, Y_DIODE + w, NSDM)
        diodes[name] = source, drain, gate, tap

    # middle
    y_middle = Y_DIODE + 1.0
    top_drain, bottom_source, bottom_tap = diodes["top"][1], diodes["bottom"][0], diodes["bottom"][3]
    for x in (top_drain, bottom_source, bottom_tap):
        c.mcon(x, y_middle)
    c.box(M1, top_drain - 0.18, y_middle - 0.18, bottom_source + 0.18, y_middle + 0.18)

    # vdda at the top diode
    y_vdda = Y_DIODE + W_TOP - 1.0
    top_source, top_tap = diodes["top"][0], diodes["top"][3]
    c.mcon(top_source, y_vdda)
    c.mcon(top_tap, y_vdda)
    c.box(M1, top_tap - 0.18, y_vdda - 0.18, top_source + 0.18, y_vdda + 0.18)
    c.via1(top_tap, y_vdda)

    # noise_out, kept short: sink drain, tie drain, bottom diode
    c.box(M1, x_out - 0.15, y_out, x_out + 0.15, Y_DIODE_GATE)

    # guard ring round the diodes, at vdda
    guard = (top_well[0] - 2.01, sink_ring[3] + 0.9, bottom_well[2] + 2.01, top_well[3] + 2.01)
    guard = (guard[0], guard[1], max(guard[2], sink_ring[2]), guard[3])
    ring(c, *guard, NSDM)
    x_guard = guard[0] + 1.0
    c.mcon(x_guard, guard[3] - 0.205)
    c.via1(x_guard, guard[3] - 0.205)

    # noise_out pin on the right edge
    y_pin = (guard[1] + 0.41 + 0.3 + bottom_well[1]) / 2
    right = max(guard[2] + 0.3, sink_ring[2] + 0.125) + 0.2
    c.box(M1, x_out - 0.15, y_pin - 0.15, right, y_pin + 0.15)
    c.label(M1, "noise_out", right - 0.15, y_pin)
    return {"tie_gate": tie_gate, "tie_replica": (tie_replica, y_tie), "vdda": [(top_tap, y_vdda), (x_guard, guard[3] - 0.205)],
            "x_ring": x_ring, "strap_left": gates[0], "out": x_out, "right": right, "top": guard[3] + 0.3}


def build(path):
    c = new_cell("noise_source")
    rep = replica(c)
    main = main_stack(c)
    x_enable = 52.0
    enable_in, enable_out, enable_vdda, y_vss = enable(c, x_enable, rep["vss_x"])
    y_rail = max(rep["top"], main["top"]) + 1.0

    # ibias_noise: one gate strap through both arrays
    c.box(M1, 0.0, GATE_Y - 0.18, main["strap_left"], GATE_Y + 0.18)
    c.label(M1, "ibias_noise", 0.2, GATE_Y)

    # vss between the rings
    c.mcon(rep["vss_x"], y_vss)
    c.box(M1, rep["vss_x"], y_vss - 0.18, main["x_ring"] + 0.18, y_vss + 0.18)
    c.label(M1, "vss", rep["vss_x"] + 1.0, y_vss)

    # noise_en in from the left edge
    wire(c, M2, 0.0, enable_in[1], enable_in[0], enable_in[1])
    c.label(M2, "noise_en", 0.2, enable_in[1])

    # noise_en_b to the tie gate
    x_turn, y_low = main["out"] - 0.4, 0.75
    wire(c, M2, enable_out[0], enable_out[1], enable_out[0], y_low)
    wire(c, M2, enable_out[0], y_low, x_turn, y_low)
    wire(c, M2, x_turn, y_low, x_turn, GATE_Y)
    c.via1(x_turn, GATE_Y)
    c.box(M1, x_turn - 0.18, GATE_Y - 0.18, main["tie_gate"], GATE_Y + 0.18)

    # replica to the tie, on metal 3
    x_rep, y_rep = rep["replica"]
    x_tie, y_tie = main["tie_replica"]
    c.via1(x_rep, y_rep)
    c.via2(x_rep, y_rep)
    x_down, y_bottom = 56.0, 0.2
    for a, b in (((x_rep, y_rep), (x_down, y_rep)), ((x_down, y_rep), (x_down, y_bottom)), ((x_down, y_bottom), (x_tie, y_bottom)), ((x_tie, y_bottom), (x_tie, y_tie))):
        wire(c, M3, *a, *b)

    # vdda rail along the top
    c.box(M2, 0.0, y_rail - 0.4, main["right"], y_rail + 0.4)
    c.label(M2, "vdda", 0.4, y_rail)
    for x, y in [rep["vdda"], enable_vdda, *main["vdda"]]:
        wire(c, M2, x, y, x, y_rail)
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/noise_source.py OUT.gds")
    build(sys.argv[1])
