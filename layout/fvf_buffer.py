#!/usr/bin/env python3
import sys

from primitives import LI, M1, M2, M3, M4, NSDM, NWELL, PSDM, fet, mim, new_cell, poly_resistor, tap_stripe

# SIZES
# These must agree with circuits/fvf_buffer.spice: finger width, fingers and length of each MOS.
SIZE = {
    "mref": (2.0, 1, 1.0),
    "msink": (2.0, 10, 1.0),
    "m1": (5.0, 6, 0.18),
    "m1c": (5.0, 9, 0.18),
    "m2": (5.0, 30, 0.15),
}
CX_SIDE = 21.0                        # cap_mim_m3_1, 0.9 pF
RZ = (1.0, 8.06)                      # res_high_po width and length

# PLACES
# M1 and M1c share one diffusion and one gate strap: M1 takes the left fingers, and the column
# where they meet is the stack node of both.
Y_P, Y_N = 6.0, 2.0                   # pfet and nfet rows
X_TAP_OUT = 0.8
X_M2_GAP = 1.9                        # between the two wells' diffusions
X_RZ_GAP, X_CX_GAP = 2.2, 1.4


def wire(c, layer, x1, y1, x2, y2, half=0.15):
    c.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def mcon_bus(c, xs, y):
    for x in xs:
        c.mcon(x, y)
    c.box(M1, xs[0] - 0.18, y - 0.18, xs[-1] + 0.18, y + 0.18)


def tails(c, xs, y_from, y):
    """li from the top of each column up to a metal 1 bus at height y."""
    for x in xs:
        c.box(LI, x - 0.085, y_from, x + 0.085, y + 0.085)
    mcon_bus(c, xs, y)


def pfets(c):
    w, m1_fingers, length = SIZE["m1"]
    _, m1c_fingers, _ = SIZE["m1c"]
    w2, m2_fingers, length2 = SIZE["m2"]
    gate_y = Y_P - 0.7
    top = Y_P + w - 0.3

    # Every bus runs above the diffusion, clear of the gates, so that the input sees only its own
    # devices and the bootstrapped out well.
    y_out, y_x, y_stack = Y_P + w + 0.5, Y_P + w + 1.0, Y_P + w + 1.5

    # follower pair in the out well
    x_pair = X_TAP_OUT + 0.41 + 0.4
    contacts, gates = fet(c, x_pair, Y_P, w, PSDM, gate_y, length=length, fingers=m1_fingers + m1c_fingers)
    out_columns = [x for index, x in enumerate(contacts) if index % 2 and index < m1_fingers]
    x_columns = [x for index, x in enumerate(contacts) if index % 2 and index > m1_fingers]
    pair_right = contacts[-1] + 0.145
    x_gap = pair_right + X_M2_GAP / 2
    tails(c, contacts[::2], top, y_stack)
    tails(c, x_columns, top, y_x)
    c.box(M1, x_columns[-1], y_x - 0.18, x_gap + 0.18, y_x + 0.18)
    tap_out = tap_stripe(c, X_TAP_OUT, Y_P, Y_P + w, NSDM)
    c.box(LI, tap_out - 0.085, top, tap_out + 0.085, y_out + 0.085)
    c.box(NWELL, 0.0, gate_y - 0.8, pair_right + 0.3, Y_P + w + 0.3)

    # output device in the vdda well
    x_m2 = pair_right + X_M2_GAP
    contacts2, gates2 = fet(c, x_m2, Y_P, w2, PSDM, gate_y, length=length2, fingers=m2_fingers)
    m2_right = contacts2[-1] + 0.145
    tap_vdda = tap_stripe(c, m2_right + 0.4, Y_P, Y_P + w2, NSDM)
    tails(c, contacts2[::2] + [tap_vdda], top, y_x)
    c.box(NWELL, x_m2 - 0.3, gate_y - 0.4, tap_vdda + 0.205 + 0.3, Y_P + w2 + 0.3)

    # out: follower sources, output drains, the out well
    tails(c, [tap_out] + out_columns + contacts2[1::2], top, y_out)
    return {"in": (x_pair, gate_y), "x": (x_gap, y_x), "gate": (gates2[0], gate_y),
            "vdda": (tap_vdda, y_x), "out": (contacts2[-1] - 0.44, y_out), "right": tap_vdda + 0.505}


def nfets(c, x0):
    w, _, length = SIZE["mref"]
    fingers = SIZE["mref"][1] + SIZE["msink"][1]
    gate_y = Y_N - 0.7
    contacts, gates = fet(c, x0, Y_N, w, NSDM, gate_y, length=length, fingers=fingers)

    # ibias_buf on the mirror's diode, vss between every pair, x on the rest
    c.box(LI, contacts[0] - 0.085, gate_y, contacts[0] + 0.085, Y_N + 0.3)
    c.box(LI, contacts[0] - 0.085, gate_y - 0.165, gates[0], gate_y + 0.165)
    y_vss, y_x = Y_N + 0.5, Y_N + w - 0.5
    left_tap = tap_stripe(c, x0 - 0.81, Y_N, Y_N + w, PSDM)
    right_tap = tap_stripe(c, contacts[-1] + 0.145 + 0.4, Y_N, Y_N + w, PSDM)
    mcon_bus(c, [left_tap] + contacts[1::2] + [right_tap], y_vss)
    mcon_bus(c, contacts[2::2], y_x)
    return {"x": (contacts[2], contacts[-2], y_x), "ibias": (gates[0], gate_y), "vss": (left_tap, y_vss), "right": right_tap + 0.205}


def build(path):
    c = new_cell("fvf_buffer")
    p = pfets(c)
    n = nfets(c, p["x"][0] - 2.5)

    # in, from the left edge onto the follower's gate strap
    x_in, y_in = p["in"]
    c.box(M1, 0.0, y_in - 0.18, x_in + 0.5, y_in + 0.18)
    c.label(M1, "in", 0.2, y_in)

    # x: follower cascode down to the mirror, then over to Rz
    x_column, y_x = p["x"]
    x_first, x_last, y_sink = n["x"]
    c.via1(x_column, y_x)
    c.via1(x_column, y_sink)
    wire(c, M2, x_column, y_x, x_column, y_sink)
    c.box(M1, x_column - 0.18, y_sink - 0.18, x_first, y_sink + 0.18)

    # Rz upward from the x side, Cx beside it
    w_rz, l_rz = RZ
    x_rz = max(p["right"], n["right"]) + X_RZ_GAP
    bottom, top = poly_resistor(c, x_rz, y_sink + 1.0, w_rz, l_rz)
    c.box(M1, x_last, y_sink - 0.18, bottom[0] + 0.18, y_sink + 0.18)
    x_cx = x_rz + w_rz + X_CX_GAP
    y_cx = 1.0
    mim(c, x_cx, y_cx, x_cx + CX_SIDE, y_cx + CX_SIDE)

    # zero: Rz's top head to the top plate
    c.stack(top[0], top[1])
    c.box(M4, top[0] - 0.25, top[1] - 0.25, x_cx + 0.5, top[1] + 0.25)

    # vdda: output device, its well and Cx's bottom plate
    x_vdda, y_vdda = p["vdda"]
    c.via1(x_vdda, y_vdda)
    x_plate = x_cx - 0.4
    c.box(M3, x_plate - 0.25, y_vdda - 0.25, x_cx, y_vdda + 0.25)
    c.via2(x_plate, y_vdda)
    wire(c, M2, x_vdda, y_vdda, x_plate, y_vdda, half=0.2)
    c.box(M2, x_vdda - 0.4, y_vdda - 0.2, x_vdda + 0.4, y_cx + CX_SIDE)
    c.label(M2, "vdda", x_vdda, y_cx + CX_SIDE - 0.3)

    # pins of the level above: x and M2's gate side by side, out, ibias_buf and vss
    x_gate, y_gate = p["gate"]
    c.label(M2, "x", x_column, y_gate)
    c.label(M1, "gate", x_gate, y_gate)
    c.label(M1, "out", *p["out"])
    x_ibias, y_ibias = n["ibias"]
    c.box(M1, 0.0, y_ibias - 0.18, x_ibias, y_ibias + 0.18)
    c.label(M1, "ibias_buf", 0.2, y_ibias)
    x_vss, y_vss = n["vss"]
    c.box(M1, 0.0, y_vss - 0.18, x_vss, y_vss + 0.18)
    c.label(M1, "vss", 0.2, y_vss)
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/fvf_buffer.py OUT.gds")
    build(sys.argv[1])
