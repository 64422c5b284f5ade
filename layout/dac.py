#!/usr/bin/env python3
import sys

from primitives import DNWELL, M1, M2, M3, M4, NSDM, NWELL, PSDM, VIA3, fet, li_tail, mim, new_cell, tap_stripe

# SIZES
# These must agree with circuits/dac.spice.
UNIT = 12.0                           # series, termination and dummy units
BIT = {k: 11.6 for k in range(7)}     # a unit less the inner-node parasitic
W_INV_P, W_INV_N = 0.84, 0.42
W_DRV_P, W_DRV_N = 3.36, 1.68
W_RESET = 10.0
L_GATE = 0.15

# ARRAY PLACES
# Row k holds bit k and the two halves of the series capacitor above node k, so every ladder node
# is wired by jumpers between neighbours. Rows -2 and 7 and columns 0 and 4 are the dummy ring.
GAP = 2.4
PITCH = UNIT + GAP
X_ARRAY = 20.0
ROWS = range(-2, 8)
COLS = range(5)

# TRANSISTOR COLUMNS
X_TAP_VDD, X_INV_P, X_INV_N, X_TAP_VSS = 0.5, 1.18, 2.6, 3.6
X_TAP_VREFP, X_DRV_P, X_DRV_N, X_TAP_VSS2 = 4.5, 5.18, 6.5, 7.5
X_TAP_RING, X_TAP_VREFN, X_RESET = 10.9, 12.0, 12.7
RAIL = {"vdd": (0.4, 1.55), "vss": (2.95, 4.1), "vrefp": (4.4, 5.55), "vrefn": (6.9, 7.4), "dac_rst": (8.0, 8.5), "vcm_dac": (12.6, 13.1)}
NWELL_INV, NWELL_DRV = (0.2, 2.2), (4.3, 6.1)
DNWELL_X = (10.7, 15.0)
X_EDGE = 16.5                         # the array's wires drop to met1 here


def row_y(row):
    return row * PITCH


def origin(row, col):
    return X_ARRAY + col * PITCH, row_y(row)


def rail_x(name):
    return sum(RAIL[name]) / 2


# TRANSISTORS
def bit_slice(c, k):
    y0 = row_y(k)
    yb, yb_reset = y0 + UNIT - 2.0, y0 + UNIT + 1.8 - W_RESET
    y_code, y_codeb, y_rst = yb - 1.2, yb - 0.6, yb_reset - 1.2
    y_plate, y_node = y0 + UNIT + 0.8, y0 + UNIT + 1.6     # heights of the array's wires for this bit
    y_vcm, y_vrefn, y_vss2 = yb_reset + 2.2, yb + W_DRV_N / 2, yb + 2.25

    # inverter
    src_ip, drn_ip, _ = fet(c, X_INV_P, yb, W_INV_P, PSDM, y_code)
    src_in, drn_in, gate_in = fet(c, X_INV_N, yb, W_INV_N, NSDM, y_code, mirror=True)
    c.box(M1, 0.0, y_code - 0.18, gate_in + 0.18, y_code + 0.18)
    c.label(M1, f"code{k}", 0.2, y_code)
    li_tail(c, drn_ip, yb + 0.1, y_codeb)
    li_tail(c, drn_in, yb + 0.1, y_codeb)

    # driver
    src_dp, drn_dp, _ = fet(c, X_DRV_P, yb, W_DRV_P, PSDM, y_codeb)
    src_dn, drn_dn, gate_dn = fet(c, X_DRV_N, yb, W_DRV_N, NSDM, y_codeb, mirror=True)
    c.box(M1, drn_ip - 0.18, y_codeb - 0.18, gate_dn + 0.18, y_codeb + 0.18)
    c.mcon(drn_dp, y_plate)
    li_tail(c, drn_dn, yb + W_DRV_N - 0.1, y_plate)
    c.box(M1, drn_dp - 0.18, y_plate - 0.18, X_EDGE + 0.2, y_plate + 0.18)
    c.stack(X_EDGE, y_plate)

    # reset switch
    src_r, drn_r, gate_r = fet(c, X_RESET, yb_reset, W_RESET, NSDM, y_rst)
    c.mcon(drn_r, y_node)
    c.box(M1, drn_r - 0.18, y_node - 0.18, X_EDGE + 1.0, y_node + 0.18)
    c.label(M1, "out" if k == 6 else f"node{k}", X_EDGE - 1.0, y_node)
    c.stack(X_EDGE + 0.8, y_node)
    c.box(M1, rail_x("dac_rst") - 0.18, y_rst - 0.18, gate_r + 0.18, y_rst + 0.18)
    c.via1(rail_x("dac_rst"), y_rst)
    c.mcon(src_r, y_vcm)
    c.via1(src_r, y_vcm)

    # sources and taps
    for source, tap, y in ((src_ip, X_TAP_VDD + 0.205, yb + W_INV_P / 2), (src_in, X_TAP_VSS + 0.205, yb + W_INV_N / 2),
                           (src_dp, X_TAP_VREFP + 0.205, yb + W_DRV_P / 2)):
        c.mcon(source, y)
        c.mcon(tap, y)
        c.box(M1, min(source, tap) - 0.18, y - 0.18, max(source, tap) + 0.18, y + 0.18)
        c.via1(source, y)
        c.via1(tap, y)
    tap_vrefn = X_TAP_VREFN + 0.205
    c.mcon(src_dn, y_vrefn)
    c.mcon(tap_vrefn, y_vrefn)
    c.box(M1, src_dn - 0.18, y_vrefn - 0.18, tap_vrefn + 0.18, y_vrefn + 0.18)
    c.via1(rail_x("vrefn"), y_vrefn)

    # The vrefp n-well parts the driver nfets from the inverters' substrate tap, so they get one of their own.
    tap_vss2 = X_TAP_VSS2 + 0.205
    c.mcon(tap_vss2, y_vss2)
    c.mcon(X_TAP_VSS + 0.205, y_vss2)
    c.box(M1, rail_x("vss") - 0.18, y_vss2 - 0.18, tap_vss2 + 0.18, y_vss2 + 0.18)
    c.via1(rail_x("vss"), y_vss2)


def transistors(c):
    bottom, top = row_y(0) + 0.5, row_y(6) + UNIT + 5.0
    y_vrefn_in, y_vss, y_ring = row_y(-1) + UNIT + 0.8, row_y(-2) + 5.5, row_y(6) + UNIT + 3.8
    for k in range(7):
        bit_slice(c, k)

    # wells and taps
    c.box(NWELL, NWELL_INV[0], bottom, NWELL_INV[1], top)
    c.box(NWELL, NWELL_DRV[0], bottom, NWELL_DRV[1], top)
    tap_stripe(c, X_TAP_VDD, bottom + 0.5, top - 0.5, NSDM)
    tap_stripe(c, X_TAP_VSS, bottom + 0.5, top - 0.5, PSDM)
    tap_stripe(c, X_TAP_VREFP, bottom + 0.5, top - 0.5, NSDM)
    tap_stripe(c, X_TAP_VSS2, bottom + 0.5, top - 0.5, PSDM)

    # deep n-well under the reset switches
    d_bottom, d_top = bottom + 0.5, top - 0.5
    c.box(DNWELL, DNWELL_X[0], d_bottom, DNWELL_X[1], d_top)
    outer = (DNWELL_X[0] - 0.5, d_bottom - 0.5, DNWELL_X[1] + 0.5, d_top + 0.5)
    inner = (DNWELL_X[0] + 1.1, d_bottom + 1.1, DNWELL_X[1] - 1.1, d_top - 1.1)
    c.box(NWELL, outer[0], outer[1], inner[0], outer[3])
    c.box(NWELL, inner[2], outer[1], outer[2], outer[3])
    c.box(NWELL, inner[0], outer[1], inner[2], inner[1])
    c.box(NWELL, inner[0], inner[3], inner[2], outer[3])
    tap_ring = tap_stripe(c, X_TAP_RING, d_bottom, d_top, NSDM)
    tap_stripe(c, X_TAP_VREFN, inner[1] + 0.3, inner[3] - 0.3, PSDM)
    c.mcon(tap_ring, y_ring)
    c.box(M1, rail_x("vdd") - 0.18, y_ring - 0.18, tap_ring + 0.18, y_ring + 0.18)
    c.via1(rail_x("vdd"), y_ring)

    # rails
    for name, (x1, x2) in RAIL.items():
        c.box(M2, x1, (y_vss if name == "vss" else y_vrefn_in) - 0.5, x2, top + 0.5)
        c.label(M2, name, (x1 + x2) / 2, top)

    # termination's vrefn and the dummies' vss
    c.stack(X_EDGE, y_vrefn_in)
    c.box(M1, rail_x("vrefn") - 0.18, y_vrefn_in - 0.18, X_EDGE + 0.2, y_vrefn_in + 0.18)
    c.via1(rail_x("vrefn"), y_vrefn_in)
    x_spine = X_ARRAY - 1.84
    c.box(M3, rail_x("vss") - 0.25, y_vss - 0.25, x_spine + 0.5, y_vss + 0.25)
    c.via2(rail_x("vss"), y_vss)
    return x_spine


# CAPACITORS
def unit(c, row, col, side=UNIT):
    """A cap_mim_m3_1 centred in its place. Returns its capm box."""
    x0, y0 = origin(row, col)
    inset = (UNIT - side) / 2
    x1, y1, x2, y2 = x0 + inset, y0 + inset, x0 + UNIT - inset, y0 + UNIT - inset
    mim(c, x1, y1, x2, y2)
    return x1, y1, x2, y2


def via3_cuts(c, x, y1, y2):
    y = y1
    while y + 0.2 <= y2 + 1e-9:
        c.box(VIA3, x - 0.1, y, x + 0.1, y + 0.2)
        y += 0.6


def bridge(c, first, second):
    (row_a, col_a), (row_b, _) = sorted((first, second))
    xa, ya = origin(row_a, col_a)
    if row_a == row_b:
        x1, x2 = xa + UNIT, xa + PITCH
        c.box(M3, x1, ya + 3.0, x2, ya + 8.0)
        c.box(M4, x1, ya + 3.0, x2, ya + 8.0)
        via3_cuts(c, (x1 + x2) / 2, ya + 3.5, ya + 7.5)
    else:
        y1, y2 = ya + UNIT, ya + PITCH
        c.box(M3, xa + 3.0, y1, xa + 8.0, y2)
        c.box(M4, xa + 3.0, y1, xa + 8.0, y2)
        for x in (xa + 4.0, xa + 5.5, xa + 7.0):
            c.box(VIA3, x - 0.1, (y1 + y2) / 2 - 0.1, x + 0.1, (y1 + y2) / 2 + 0.1)


def array(c, x_spine):
    places = {}
    for k in range(6):
        places[k, 1], places[k, 2], places[k, 3] = f"bit{k}", f"series{k}a", f"series{k}b"
    places[6, 1], places[-1, 2] = "bit6", "term"
    for row in ROWS:
        for col in COLS:
            name = places.get((row, col))
            unit(c, row, col, BIT[int(name[3:])] if name and name.startswith("bit") else UNIT)

    # dummies
    # Every row's wires leave between the left column's units, so that column ties to a met3 spine.
    dummies = {(row, col) for row in ROWS for col in COLS if (row, col) not in places}
    for row, col in sorted(dummies):
        for neighbour in ((row, col + 1), (row + 1, col)):
            if neighbour in dummies and col != 0:
                bridge(c, (row, col), neighbour)
    for row in (-2, 7):
        bridge(c, (row, 0), (row, 1))
    for row in ROWS:
        x0, y0 = origin(row, 0)
        c.box(M3, x_spine, y0 + 3.0, x0, y0 + 8.0)
        c.box(M4, x0 - 0.95, y0 + 3.0, x0, y0 + 8.0)
        via3_cuts(c, x0 - 0.6, y0 + 3.5, y0 + 7.5)
    c.box(M3, x_spine, row_y(-2) + 3.0, x_spine + 0.5, row_y(7) + 8.0)

    # ladder nodes
    x1c, x2c, x3c = (origin(0, col)[0] for col in (1, 2, 3))
    for k in range(6):
        y0 = row_y(k)
        inset = (UNIT - BIT[k]) / 2

        # bit to series bottom plate
        c.box(M3, x2c - 1.0, y0 + 4.5, x2c, y0 + 6.5)
        c.box(M4, x1c + UNIT - inset, y0 + 4.9, x2c - 0.635, y0 + 6.1)
        via3_cuts(c, x2c - 0.8, y0 + 5.0, y0 + 6.0)

        # series halves
        c.box(M3, x2c + UNIT, y0 + 1.0, x3c, y0 + 3.0)
        c.box(M4, x2c + UNIT, y0 + 8.0, x3c, y0 + 10.0)

        # series or termination below, top plate to this bottom plate
        c.box(M3, x2c + 4.5, y0 - 1.0, x2c + 6.5, y0)
        c.box(M4, x2c + 4.9, y0 - GAP, x2c + 6.1, y0 - 0.635)
        for x in (x2c + 5.1, x2c + 5.9):
            c.box(VIA3, x - 0.1, y0 - 0.9, x + 0.1, y0 - 0.7)

    # out, from series 5 up to bit 6
    y5 = row_y(5)
    c.box(M4, x2c + 5.3, y5 + UNIT, x2c + 5.7, y5 + UNIT + 1.4)
    c.box(M4, x1c + 5.3, y5 + UNIT + 1.0, x2c + 5.7, y5 + UNIT + 1.4)
    c.box(M4, x1c + 5.3, y5 + UNIT + 1.0, x1c + 5.7, row_y(6) + 0.6)

    # exits
    # Each bit's plate and node leave through the gap above its row, to its transistors at that height.
    for k in range(7):
        y0 = row_y(k)
        xb = x1c + (UNIT - BIT[k]) / 2

        # plate
        c.box(M3, xb - 1.1, y0 + 1.0, xb, y0 + 2.0)
        via3_cuts(c, xb - 0.9, y0 + 1.4, y0 + 1.6)
        c.box(M4, x1c - 1.85, y0 + 1.3, xb - 0.735, y0 + 1.7)
        c.box(M4, x1c - 1.85, y0 + 1.3, x1c - 1.45, y0 + UNIT + 1.0)
        c.box(M4, X_EDGE - 0.25, y0 + UNIT + 0.6, x1c - 1.45, y0 + UNIT + 1.0)

        # node
        c.box(M4, x1c - 1.1, y0 + 9.0, xb, y0 + 9.4)
        c.box(M4, x1c - 1.1, y0 + 9.0, x1c - 0.7, y0 + UNIT + 1.8)
        c.box(M4, X_EDGE + 0.8 - 0.25, y0 + UNIT + 1.4, x1c - 0.7, y0 + UNIT + 1.8)

    # termination's bottom plate
    y0 = row_y(-1)
    c.box(M3, x2c - 1.0, y0 + 1.0, x2c, y0 + 2.0)
    via3_cuts(c, x2c - 0.8, y0 + 1.4, y0 + 1.6)
    c.box(M4, x2c - 1.85, y0 + 1.3, x2c - 0.635, y0 + 1.7)
    c.box(M4, x2c - 1.85, y0 + 1.3, x2c - 1.45, y0 + UNIT + 1.0)
    c.box(M4, X_EDGE - 0.25, y0 + UNIT + 0.6, x2c - 1.45, y0 + UNIT + 1.0)


def build(path):
    c = new_cell("dac")
    array(c, transistors(c))
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/dac.py OUT.gds")
    build(sys.argv[1])
