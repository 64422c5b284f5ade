#!/usr/bin/env python3
import sys

from primitives import (LI, M1, M2, M3, M4, NSDM, NWELL, PSDM, fet, li_tail, mim, new_cell, poly_resistor,
                        snap, tap_stripe)

# SIZES
# These must agree with circuits/noise_amp.spice: finger width, fingers and length of each MOS.
SIZE = {
    "mb0": (2.0, 2, 1.0), "mb1": (2.0, 2, 1.0), "mb2": (5.0, 2, 0.5),
    "mtail": (2.0, 10, 1.0),
    "m1": (10.0, 2, 1.0),             # a quarter of m1a or m1b
    "m3": (4.0, 2, 0.18), "m5": (4.0, 2, 0.18),
    "m6": (2.0, 2, 1.0), "m7": (2.0, 2, 1.0), "m8": (5.0, 4, 0.5),
    "m9": (2.5, 4, 0.5), "m10": (5.0, 12, 0.5),
    "msf": (1.0, 1, 0.15), "msi": (4.0, 5, 0.15),   # msi odd, so a dummy abuts at each end
    "mdummy_sum": (0.5, 1, 0.15), "mdummy_shunt": (4.0, 2, 0.15), "mdummy_top": (4.0, 3, 0.18),
    "minvp": (4.0, 4, 0.15), "minvn": (1.0, 1, 0.15),
}
CM1, CM2 = (9.6, 9.6), (6.9, 6.9)    # w along x, l along y
CIN_UNIT, CIN_SIDE = 22.17, 8        # 64 units
R_WIDTH, R_LENGTH = 0.35, 95.55       # one segment of Rin and Rf
RSF = (R_WIDTH, R_LENGTH)             # one Rf segment
RSI = (1.41, 6.78)                    # 1.84 kohm, for the 50:1 ratio of the shunt paths

# RESISTOR BANK
# Rin segments sit at 2, 6, 10 and 14 among the seventeen, so both resistors share one centroid.
RIN_PLACES = (2, 6, 10, 14)
RF_PLACES = tuple(place for place in range(17) if place not in RIN_PLACES)
X_BANK, Y_BANK, R_PITCH = 46.0, 6.0, 1.0
Y_TOP_RAIL, Y_OUT = 3.2, 1.6
Y_SUM = Y_BANK + R_LENGTH + 2.75
X_SUM_LEFT = 34.0

# ARRAY
CIN_GAP = 2.0
CIN_PITCH = CIN_UNIT + CIN_GAP
X_ARRAY, Y_ARRAY = 67.0, 0.0

# CORE
X_VDDA, X_VSS = 0.5, 1.5              # supply trunks on metal 2
X_TAP, X_ROW = 2.4, 3.5
TRACK = 0.7


def device(c, x, yb, size, implant, gate_y):
    w, fingers, length = size
    result = fet(c, x, yb, w, implant, gate_y, length=length, fingers=fingers)
    if fingers == 1:
        source, drain, gate = result
        return [source, drain], [gate]
    return result


def hline(c, layer, x1, x2, y, half=0.18):
    c.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vline(c, layer, x, y1, y2, half=0.2):
    c.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def track(c, columns, y_from, y, reach=()):
    """Li tails from each column to a metal 1 track at y, spanning them and any x in reach."""
    for x in columns:
        li_tail(c, x, y_from, y)
    xs = list(columns) + list(reach)
    hline(c, M1, min(xs), max(xs), y)


def drop(c, x, y1, y2):
    """Metal 2 from a via on one metal 1 track to a via on another."""
    c.via1(x, y1)
    c.via1(x, y2)
    vline(c, M2, x, y1, y2)


def stack2(c, x, y):
    c.via1(x, y)
    c.via2(x, y)


def supply(c, y, net):
    hline(c, M1, X_VDDA if net == "vdda" else X_VSS, X_ROW, y)
    c.via1(X_VDDA if net == "vdda" else X_VSS, y)


def tap(c, y1, y2, implant, y_track, x=X_TAP):
    centre = tap_stripe(c, x, y1, y2, implant)
    li_tail(c, centre, y2 - 0.5, y_track)
    return centre


# OUTPUT STAGE AND BIAS
def output_rows(c):
    # pfets: m10 (drive), mb2 (pbias diode), m8 (second), all on one diffusion with pbias gates
    yb = 4.0
    gate_y = yb - 0.6
    fingers = SIZE["m10"][1] + SIZE["mb2"][1] + SIZE["m8"][1]
    columns, _ = device(c, X_ROW, yb, (SIZE["m10"][0], fingers, SIZE["m10"][2]), PSDM, gate_y)
    top = yb + SIZE["m10"][0] - 0.5
    y_vdda, y_drive, y_pbias, y_second = (top + 0.5 + TRACK * k for k in (1, 2, 3, 4))
    drive_columns = columns[1:SIZE["m10"][1]:2]
    pbias_column = columns[SIZE["m10"][1] + 1]
    second_columns = columns[SIZE["m10"][1] + SIZE["mb2"][1] + 1::2]
    x_m9 = 28.6
    x_second, x_drive = x_m9 + 0.6, x_m9 + 0.06 + 3 * (0.29 + SIZE["m9"][2]) + 0.085
    x_right_tap = columns[-1] + 0.6
    track(c, columns[0::2], top, y_vdda, reach=[x_right_tap + 0.205])
    supply(c, y_vdda, "vdda")
    tap(c, yb, yb + SIZE["m10"][0], NSDM, y_vdda)
    tap(c, yb, yb + SIZE["m10"][0], NSDM, y_vdda, x=x_right_tap)
    c.box(NWELL, X_TAP - 0.3, yb - 0.4, x_right_tap + 0.71, yb + SIZE["m10"][0] + 0.4)
    track(c, drive_columns, top, y_drive, reach=[x_drive])
    track(c, [pbias_column], top, y_pbias)
    track(c, second_columns, top, y_second, reach=[x_second])
    drop(c, pbias_column, gate_y, y_pbias)

    # nfets: mb0, mb1 and the tail on ibias_amp, m6 and m7 on fold, one diffusion
    yb = y_second + 2.6
    gate_y = yb - 0.6
    ibias_size = (SIZE["mtail"][0], SIZE["mb0"][1] + SIZE["mb1"][1] + SIZE["mtail"][1], SIZE["mtail"][2])
    ibias_columns, _ = device(c, X_ROW, yb, ibias_size, NSDM, gate_y)
    x_fold = X_ROW + ibias_size[1] * (0.29 + SIZE["mtail"][2])
    fold_columns, _ = device(c, x_fold, yb, (SIZE["m6"][0], SIZE["m6"][1] + SIZE["m7"][1], SIZE["m6"][2]), NSDM, gate_y)
    top = yb + SIZE["mtail"][0] - 0.5

    # m9 on its own diffusion, gate second
    m9_columns, _ = device(c, x_m9, yb, SIZE["m9"], NSDM, gate_y)
    y_vss, y_ibias, y_pbias2, y_tail, y_fold, y_second2, y_drive2 = (yb + SIZE["m9"][0] + TRACK * k for k in range(1, 8))
    vss_columns = ibias_columns[0::2] + fold_columns[2::2] + m9_columns[0::2]
    track(c, vss_columns, top, y_vss)
    supply(c, y_vss, "vss")
    tap(c, yb, yb + SIZE["m9"][0], PSDM, y_vss)
    tap(c, yb, yb + SIZE["m9"][0], PSDM, y_vss, x=x_m9 - 1.1)
    track(c, [ibias_columns[1]], top, y_ibias, reach=[0.0])
    c.label(M1, "ibias_amp", 0.3, y_ibias)
    drop(c, ibias_columns[1], gate_y, y_ibias)
    track(c, [ibias_columns[3]], top, y_pbias2, reach=[pbias_column])
    drop(c, pbias_column, y_pbias, y_pbias2)
    x_tail, x_fold_drop = 24.5, 22.0
    track(c, ibias_columns[5::2], top, y_tail, reach=[x_tail])
    track(c, [fold_columns[1]], top, y_fold, reach=[x_fold_drop])
    drop(c, fold_columns[1], gate_y, y_fold)
    track(c, [fold_columns[3]], top, y_second2, reach=[x_second])
    track(c, m9_columns[1::2], top, y_drive2, reach=[x_drive])

    # second: m8 drains, m7 drain, m9 gates; drive: m10, m9 drains, down to its pin
    drop(c, x_second, y_second, y_second2)
    c.via1(x_second, gate_y)
    drop(c, x_drive, y_drive, y_drive2)
    vline(c, M2, x_drive, 0.3, y_drive)
    c.label(M2, "drive", x_drive, 0.6)
    return x_second, x_drive, x_tail, x_fold_drop, y_tail, y_fold, y_drive2, y_second2


# INPUT STAGE
def input_rows(c, x_tail, x_fold_drop, y_tail_low, y_fold_low):
    gate_b = Y_SUM - 0.9
    yb_b = gate_b - 0.6 - SIZE["m1"][0]
    t1, t2, t3, t4, t5 = (yb_b - TRACK * k for k in (5, 4, 3, 2, 1))
    yb_a = t1 - TRACK - SIZE["m1"][0]
    gate_a = yb_a - 0.6
    x_quad = 32.0

    # quad: a dummy, two quarters and a dummy in each row, A (m1a) and B (m1b) crossed
    pitch = 0.29 + SIZE["m1"][2]
    rows = {}
    for name, yb, gate_y in (("a", yb_a, gate_a), ("b", yb_b, gate_b)):
        dummy_left, _ = device(c, x_quad, yb, (SIZE["m1"][0], 1, SIZE["m1"][2]), NSDM, gate_y)
        first_columns, first_gates = device(c, x_quad + pitch, yb, SIZE["m1"], NSDM, gate_y)
        second_columns, second_gates = device(c, x_quad + 3 * pitch, yb, SIZE["m1"], NSDM, gate_y)
        dummy_right, _ = device(c, x_quad + 5 * pitch, yb, (SIZE["m1"][0], 1, SIZE["m1"][2]), NSDM, gate_y)
        columns = dummy_left + first_columns[1:] + second_columns[1:] + dummy_right[1:]
        rows[name] = columns, first_gates, second_gates

        # dummy gates tied to the tail through li
        for column, gate in ((columns[0], x_quad + 0.29 + SIZE["m1"][2] / 2), (columns[6], x_quad + 5 * pitch + 0.29 + SIZE["m1"][2] / 2)):
            edge = yb + 0.1 if gate_y < yb else yb + SIZE["m1"][0] - 0.1
            c.box(LI, column - 0.085, min(edge, gate_y), column + 0.085, max(edge, gate_y))
            c.box(LI, min(column, gate) - 0.085, gate_y - 0.085, max(column, gate) + 0.085, gate_y + 0.085)

    columns_a, _, _ = rows["a"]
    columns_b, _, _ = rows["b"]
    tails_a, tails_b = [columns_a[k] for k in (0, 1, 3, 5, 6)], [columns_b[k] for k in (0, 1, 3, 5, 6)]
    top_a, bottom_b = yb_a + SIZE["m1"][0] - 0.5, yb_b + 0.5

    # mirror and m5 below the quad
    yb_p = gate_a - 0.8 - 4 * TRACK - SIZE["m3"][0]
    gate_p = yb_p - 0.6
    x_p = 27.0
    mirror_columns, _ = device(c, x_p, yb_p, (SIZE["m3"][0], 4, SIZE["m3"][2]), PSDM, gate_p)
    m5_columns, _ = device(c, x_p + 4 * (0.29 + SIZE["m3"][2]) + 0.29 + 0.4, yb_p, SIZE["m5"], PSDM, gate_p)
    c.box(PSDM, mirror_columns[-1], yb_p - 0.125, m5_columns[0], yb_p + SIZE["m3"][0] + 0.125)
    top_p = yb_p + SIZE["m3"][0] - 0.5
    y_vdda, y_mirror, y_first, y_fold = (top_p + 0.5 + TRACK * k for k in (1, 2, 3, 4))
    x_mirror, x_first = mirror_columns[1], m5_columns[1]
    track(c, mirror_columns[0::2] + m5_columns[0::2], top_p, y_vdda, reach=[X_ROW])
    supply(c, y_vdda, "vdda")
    tap_x = x_p - 1.2
    tap(c, yb_p, yb_p + SIZE["m3"][0], NSDM, y_vdda, x=tap_x)
    c.box(NWELL, tap_x - 0.3, yb_p - 0.4, m5_columns[-1] + 0.5, yb_p + SIZE["m3"][0] + 0.4)
    track(c, [mirror_columns[1]], top_p, y_mirror)
    track(c, [mirror_columns[3]], top_p, y_first, reach=[x_first])
    track(c, [m5_columns[1]], top_p, y_fold, reach=[x_fold_drop])
    drop(c, x_fold_drop, y_fold_low, y_fold)

    # quad channel
    track(c, [columns_a[2]], top_a, t1, reach=[x_mirror])
    track(c, [columns_a[4]], top_a, t2, reach=[x_first])
    track(c, tails_a, top_a, t3, reach=[x_tail])
    for x in tails_b:
        li_tail(c, x, bottom_b, t3)
    track(c, [columns_b[2]], bottom_b, t4, reach=[x_first])
    track(c, [columns_b[4]], bottom_b, t5, reach=[x_mirror])
    drop(c, x_tail, y_tail_low, t3)
    for y in (gate_p, y_mirror, t1):
        c.via1(x_mirror, y)
    vline(c, M2, x_mirror, gate_p, t5)
    c.via1(x_mirror, t5)
    for y in (gate_p, y_first, t2):
        c.via1(x_first, y)
    vline(c, M2, x_first, gate_p, t4)
    c.via1(x_first, t4)

    # substrate taps beside the quad
    y_tie = yb_a + 2.0
    for x in (x_quad - 1.2, x_quad + 6 * pitch + 0.29 + 0.8):
        centre = tap_stripe(c, x, yb_a, yb_b + SIZE["m1"][0], PSDM)
        c.mcon(centre, y_tie)
    hline(c, M1, X_VSS, centre, y_tie)
    c.via1(X_VSS, y_tie)

    # gates: sum on the A quarters through metal 3, vcm_amp on the B quarters through metal 2
    _, sum_a, vcm_a = rows["a"]
    _, vcm_b, sum_b = rows["b"]
    x_sum_a, x_sum_b = sum_a[1] - 0.2, sum_b[0] + 0.2
    stack2(c, x_sum_a, gate_a)
    vline(c, M3, x_sum_a, gate_a, Y_SUM, half=0.25)
    stack2(c, x_sum_a, Y_SUM)
    c.box(M1, x_sum_b - 0.2, gate_b, x_sum_b + 0.2, Y_SUM)
    x_vcm_b, x_vcm_a = vcm_b[0] - 0.1, vcm_a[1]
    stack2(c, x_vcm_b, gate_b)
    hline(c, M3, 0.0, x_vcm_b, gate_b, half=0.25)
    c.label(M3, "vcm_amp", 0.3, gate_b)
    y_jog = yb_a + 1.5
    vline(c, M2, x_vcm_b, gate_b, y_jog)
    hline(c, M2, x_vcm_b, x_vcm_a, y_jog, half=0.2)
    vline(c, M2, x_vcm_a, y_jog, gate_a)
    c.via1(x_vcm_a, gate_a)
    return x_first, gate_p


# RESISTOR BANK
def bank(c):
    heads = {}
    for place in range(17):
        heads[place] = poly_resistor(c, X_BANK + place * R_PITCH, Y_BANK, R_WIDTH, R_LENGTH)

    # Rf chain: out at the bottom of the first segment, sum at the top of the last
    for index in range(len(RF_PLACES) - 1):
        here, there = RF_PLACES[index], RF_PLACES[index + 1]
        end = 1 if index % 2 == 0 else 0
        (x1, y), (x2, _) = heads[here][end], heads[there][end]
        if there == here + 1:
            c.box(M1, x1, y - 0.3, x2, y + 0.3)
        else:
            c.via1(x1, y)
            c.via1(x2, y)
            c.box(M2, x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)

    # rails: sum above, top below
    for place in RIN_PLACES + (RF_PLACES[-1],):
        x, y = heads[place][1]
        c.box(M1, x - 0.18, y, x + 0.18, Y_SUM)
    for place in RIN_PLACES:
        x, y = heads[place][0]
        c.box(M1, x - 0.18, Y_TOP_RAIL, x + 0.18, y)
    hline(c, M1, X_SUM_LEFT, heads[RF_PLACES[-1]][1][0], Y_SUM, half=0.25)
    hline(c, M1, heads[RIN_PLACES[0]][0][0], X_ARRAY - 2.0, Y_TOP_RAIL, half=0.25)
    x, y = heads[RF_PLACES[0]][0]
    c.box(M1, x - 0.18, Y_OUT, x + 0.18, y)

    # settle shunt across Rf, one pitch left of the bank
    (xb, yb), (xt, yt) = poly_resistor(c, X_BANK - R_PITCH, Y_BANK, *RSF)
    c.box(M1, xb - 0.18, Y_OUT, xb + 0.18, yb)
    x_out = 30.0
    hline(c, M1, x_out, x, Y_OUT, half=0.25)
    c.via1(x_out, Y_OUT)
    vline(c, M2, x_out, 0.3, Y_OUT)
    c.label(M2, "out", x_out, 0.6)
    x_shunt = X_BANK - 2.6
    hline(c, M1, x_shunt, xt, yt)
    c.via1(x_shunt, yt)
    return x_shunt, yt


# SETTLE SWITCHES
def settle(c, x_shunt, y_shunt):
    # msf on one finger, its half-width dummy on a diffusion of its own on the sum side; sum columns
    # joined in metal 1 along the bottom, where the narrow dummy has its contacts
    w = SIZE["msf"][0]
    x_msf, yb = 36.0, Y_SUM + 1.7
    y_shunt_f = yb + w + 0.6
    x_dummy = x_msf - 2 * 0.29 - SIZE["mdummy_sum"][2] - 0.4
    dummy, dummy_gate = device(c, x_dummy, yb, SIZE["mdummy_sum"], NSDM, y_shunt_f)
    c.box(NSDM, x_dummy, yb - 0.125, x_msf, yb + SIZE["mdummy_sum"][0] + 0.125)
    msf_gate_y = yb - 0.6
    switch, msf_gates = device(c, x_msf, yb, SIZE["msf"], NSDM, msf_gate_y)
    sum_columns = [dummy[0], dummy[1], switch[0]]
    y_mid = yb + SIZE["mdummy_sum"][0] / 2
    for x in sum_columns:
        c.mcon(x, y_mid)
    hline(c, M1, sum_columns[0], sum_columns[-1], y_mid)
    li_tail(c, dummy[0], y_mid, Y_SUM)
    li_tail(c, switch[1], yb + w - 0.3, y_shunt_f)
    hline(c, M1, switch[1], x_shunt, y_shunt_f)
    drop(c, x_shunt, y_shunt, y_shunt_f)

    # msi with its dummies abutting on either side: gates of msi below, of the dummies above
    x_row, yb = 30.0, Y_SUM + 13.7
    size = SIZE["msi"]
    gate_low, gate_high = yb - 0.6, yb + size[0] + 0.6
    shunt_dummy, _ = device(c, x_row, yb, SIZE["mdummy_shunt"], NSDM, gate_high)
    x_msi = x_row + SIZE["mdummy_shunt"][1] * (0.29 + SIZE["mdummy_shunt"][2])
    switch, switch_gates = device(c, x_msi, yb, size, NSDM, gate_low)
    x_top_dummy = x_msi + size[1] * (0.29 + size[2])
    top_dummy, _ = device(c, x_top_dummy, yb, SIZE["mdummy_top"], NSDM, gate_high)
    y_mid, y_low = yb + size[0] / 2 - 0.005, yb - 1.3
    y_shunt_i, y_top, y_vss = gate_high + 0.7, gate_high + 1.4, gate_high + 2.4

    # The columns at each abutment are hemmed in by gates on both sides, so they join their
    # neighbours near mid height, at two heights so that the joins clear each other on a short row.
    for first, second, y in ((switch[0], switch[2], y_mid + 0.4), (switch[-1], switch[-3], y_mid - 0.4)):
        c.mcon(first, y)
        c.mcon(second, y)
        hline(c, M1, first, second, y)
    x_rsi = 39.6
    track(c, switch[2:-1:2], yb + size[0] - 0.5, y_shunt_i, reach=[x_row - 0.5, x_rsi + RSI[0] / 2])
    track(c, switch[1:-1:2], yb + size[0] - 0.5, y_top, reach=[X_ARRAY - 2.0])
    track(c, shunt_dummy[:-1], yb + 0.5, y_low, reach=[x_row - 0.5])
    track(c, top_dummy[1:], yb + 0.5, y_low, reach=[X_ARRAY - 2.0])
    drop(c, x_row - 0.5, y_low, y_shunt_i)
    for y in (y_low, y_top):
        c.stack(X_ARRAY - 2.0, y)
        c.box(M4, X_ARRAY - 2.25, y - 0.5, X_ARRAY + 0.5, y + 0.5)

    # rsi from the summing rail up to shunt_i
    (xb, yb_r), (xt, yt_r) = poly_resistor(c, x_rsi, Y_SUM + 2.7, *RSI)
    c.box(M1, x_rsi, Y_SUM, x_rsi + RSI[0], yb_r)
    drop(c, xt, yt_r, y_shunt_i)

    # inverter for settle_b, left of the row
    x_inv_n, x_inv_p = 22.0, 26.0
    inv_n, inv_n_gate = device(c, x_inv_n, yb, SIZE["minvn"], NSDM, gate_low)
    inv_p, _ = device(c, x_inv_p, yb, SIZE["minvp"], PSDM, gate_low)
    tap_n = tap_stripe(c, x_inv_p - 1.1, yb, yb + SIZE["minvp"][0], NSDM)
    c.box(NWELL, x_inv_p - 1.4, yb - 0.4, inv_p[-1] + 0.5, yb + SIZE["minvp"][0] + 0.4)
    y_settle_b = gate_high
    track(c, inv_p[1::2], yb + SIZE["minvp"][0] - 0.5, y_settle_b)
    li_tail(c, inv_n[1], yb + SIZE["minvn"][0] - 0.3, y_settle_b)
    hline(c, M1, inv_n[1], max(top_dummy[-1], dummy_gate[0]), y_settle_b)
    track(c, inv_p[0::2] + [tap_n], yb + 0.5, y_shunt_i)
    hline(c, M1, X_VDDA, inv_p[0], y_shunt_i)
    c.via1(X_VDDA, y_shunt_i)
    li_tail(c, inv_n[0], yb + SIZE["minvn"][0] - 0.3, y_vss)

    # substrate taps at the row ends, tied to vss above the row
    for x in (x_row - 1.2, x_top_dummy + SIZE["mdummy_top"][1] * (0.29 + SIZE["mdummy_top"][2]) + 0.29 + 0.5):
        centre = tap_stripe(c, x, yb, yb + size[0], PSDM)
        li_tail(c, centre, yb + size[0] - 0.3, y_vss)
    hline(c, M1, X_VSS, centre, y_vss)
    c.via1(X_VSS, y_vss)

    # settle: every gate on one metal 1 line, msf reached through metal 2
    x_settle = 38.2
    hline(c, M1, 0.0, max(switch_gates[-1], x_settle), gate_low)
    c.label(M1, "settle", 0.3, gate_low)
    hline(c, M1, msf_gates[-1], x_settle, msf_gate_y)
    drop(c, x_settle, msf_gate_y, gate_low)

    # settle_b to the dummy on sum
    drop(c, dummy_gate[0], y_shunt_f, y_settle_b)


# MILLER CAPACITORS
def miller(c, x_second, x_drive, first, y_second, y_drive):
    """Both capacitors hang left of one edge at x_edge, where their plates leave, so a wider one grows
    into the free space beside the core."""
    x_edge = 20.2
    y_cm2, y_cm1 = 28.0, 40.0
    mim(c, x_edge - CM2[0], y_cm2, x_edge, y_cm2 + CM2[1])
    mim(c, x_edge - CM1[0], y_cm1, x_edge, y_cm1 + CM1[1])

    # bottom plates
    y_join = 24.0
    c.box(M3, x_edge - 2.5, y_join - 0.25, x_edge - 1.5, y_cm2)
    c.box(M3, x_edge - 2.5, y_cm2 + CM2[1], x_edge - 1.5, y_cm1)
    hline(c, M3, x_edge - 2.0, x_drive, y_join, half=0.25)
    c.via2(x_drive, y_join)
    vline(c, M2, x_drive, y_drive, y_join)

    # top plates leave on metal 4 to the right and drop to metal 3
    for y, x_to, y_from in ((y_cm2 + CM2[1] / 2, x_second, y_second), (y_cm1 + CM1[1] / 2, *first)):
        c.box(M4, x_edge, y - 0.5, x_edge + 2.0, y + 0.5)
        c.via3(x_edge + 1.6, y)
        hline(c, M3, x_edge + 1.6, x_to, y, half=0.25)
        c.via2(x_to, y)
        vline(c, M2, x_to, y_from, y)


# INPUT CAPACITOR
def cin_array(c):
    """Units in a square, bottom plates joined on metal 3 and top plates on metal 4 in separate bands."""
    for row in range(CIN_SIDE):
        for col in range(CIN_SIDE):
            x0, y0 = X_ARRAY + col * CIN_PITCH, Y_ARRAY + row * CIN_PITCH
            mim(c, x0, y0, x0 + CIN_UNIT, y0 + CIN_UNIT)
            if col + 1 < CIN_SIDE:
                c.box(M3, x0 + CIN_UNIT, y0 + 12.0, x0 + CIN_PITCH, y0 + 18.0)
                c.box(M4, x0 + CIN_UNIT, y0 + 3.0, x0 + CIN_PITCH, y0 + 8.0)
            if row + 1 < CIN_SIDE:
                c.box(M3, x0 + 12.0, y0 + CIN_UNIT, x0 + 18.0, y0 + CIN_PITCH)
                c.box(M4, x0 + 3.0, y0 + CIN_UNIT, x0 + 8.0, y0 + CIN_PITCH)

    # in on the far side; top plate to the bank on the near side
    x_far = X_ARRAY + CIN_SIDE * CIN_PITCH - CIN_GAP
    c.box(M3, x_far, Y_ARRAY + 12.0, x_far + 2.0, Y_ARRAY + 18.0)
    c.label(M3, "in", x_far + 1.0, Y_ARRAY + 15.0)
    c.box(M4, X_ARRAY - 2.4, Y_TOP_RAIL - 0.5, X_ARRAY, Y_TOP_RAIL + 0.5)
    c.stack(X_ARRAY - 2.0, Y_TOP_RAIL)


def build(path):
    c = new_cell("noise_amp")
    x_second, x_drive, x_tail, x_fold_drop, y_tail, y_fold, y_drive, y_second = output_rows(c)
    x_first, y_first = input_rows(c, x_tail, x_fold_drop, y_tail, y_fold)
    miller(c, x_second, x_drive, (x_first, y_first), y_second, y_drive)
    x_shunt, y_shunt = bank(c)
    settle(c, x_shunt, y_shunt)
    cin_array(c)

    # supply trunks
    top = Y_SUM + 22.0
    vline(c, M2, X_VDDA, 0.3, top)
    vline(c, M2, X_VSS, 0.3, top)
    c.label(M2, "vdda", X_VDDA, top)
    c.label(M2, "vss", X_VSS, top)
    c.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/noise_amp.py OUT.gds")
    build(sys.argv[1])
