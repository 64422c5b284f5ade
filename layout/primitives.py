import klayout.db as db

# LAYERS
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

SD = 0.29                             # source or drain, contact included
L_MIN = 0.15


def snap(value):
    return round(value * 200) / 200


class Cell:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        assert x2 > x1 and y2 > y1, (layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, round(snap(x) * 1000), round(snap(y) * 1000)))

    # CONTACTS
    def mcon(self, x, y):
        self.square(MCON, x, y, 0.085)
        self.square(M1, x, y, 0.18)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.075)
        self.square(M1, x, y, 0.18)
        self.square(M2, x, y, 0.2)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.1)
        self.square(M2, x, y, 0.2)
        self.square(M3, x, y, 0.25)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.1)
        self.square(M3, x, y, 0.25)
        self.square(M4, x, y, 0.25)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.via3(x, y)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return Cell(layout, layout.create_cell(name))


# DEVICES
def contact_column(c, x, y1, y2):
    count = int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    first = snap(y1 + (y2 - y1 - (count - 1) * 0.34 - 0.17) / 2 - 0.0025)
    for index in range(count):
        c.box(LICON, x, first + index * 0.34, x + 0.17, first + index * 0.34 + 0.17)
    c.box(LI, x, first - 0.08, x + 0.17, first + (count - 1) * 0.34 + 0.25)


def gate_contact(c, x, y):
    c.square(POLY, x, y, 0.165)
    c.square(LICON, x, y, 0.085)
    c.square(NPC, x, y, 0.185)
    c.square(LI, x, y, 0.165)
    c.mcon(x, y)


def strip(c, x, yb, w, implant, length, fingers):
    """Fingers side by side on one diffusion from x, each w wide, their gates left without contacts.
    Returns the x of every source or drain contact column, left to right, and of every gate."""
    pitch = SD + length
    right_edge = x + fingers * pitch + SD
    c.box(DIFF, x, yb, right_edge, yb + w)
    c.box(implant, x - 0.125, yb - 0.125, right_edge + 0.125, yb + w + 0.125)
    columns = [x + 0.06 + index * pitch for index in range(fingers + 1)]
    for column in columns:
        contact_column(c, column, yb, yb + w)
    gates = [x + SD + index * pitch + length / 2 for index in range(fingers)]
    for gate in gates:
        c.box(POLY, gate - length / 2, yb - 0.13, gate + length / 2, yb + w + 0.13)
    return [column + 0.085 for column in columns], gates


def fet(c, x, yb, w, implant, gate_y, mirror=False, length=L_MIN, fingers=1):
    """Fingers side by side on one diffusion, each w wide, gates strapped by poly at gate_y below or
    above the diffusion. Returns the x of every source or drain contact column, left to right, and of
    every gate. With one finger it returns (source, drain, gate), swapped by mirror."""
    contacts, gates = strip(c, x, yb, w, implant, length, fingers)
    for gate in gates:
        if gate_y < yb:
            c.box(POLY, gate - length / 2, gate_y, gate + length / 2, yb)
        else:
            c.box(POLY, gate - length / 2, yb + w, gate + length / 2, gate_y)
        gate_contact(c, gate, gate_y)
    if fingers > 1:
        # Gate contacts closer than the NPC spacing share one NPC box along the strap.
        c.box(NPC, gates[0] - 0.185, gate_y - 0.185, gates[-1] + 0.185, gate_y + 0.185)
        c.box(POLY, gates[0] - 0.165, gate_y - 0.165, gates[-1] + 0.165, gate_y + 0.165)
        c.box(LI, gates[0] - 0.165, gate_y - 0.165, gates[-1] + 0.165, gate_y + 0.165)
        c.box(M1, gates[0] - 0.18, gate_y - 0.18, gates[-1] + 0.18, gate_y + 0.18)
    if fingers == 1:
        source, drain = contacts
        return (drain, source, gates[0]) if mirror else (source, drain, gates[0])
    return contacts, gates


def tap_stripe(c, x, y1, y2, implant):
    c.box(TAP, x, y1, x + 0.41, y2)
    c.box(implant, x - 0.125, y1 - 0.125, x + 0.41 + 0.125, y2 + 0.125)
    contact_column(c, x + 0.12, y1, y2)
    return x + 0.205


def li_tail(c, x, y_from, y_to):
    c.box(LI, x - 0.085, min(y_from, y_to - 0.085), x + 0.085, max(y_from, y_to + 0.085))
    c.mcon(x, y_to)


# CAPACITORS
def mim(c, x1, y1, x2, y2):
    """A cap_mim_m3_1 on capm from (x1, y1) to (x2, y2): metal 3 below as the bottom plate, metal 4 over
    the whole of it as the top plate, with a via3 array inside the capm."""
    c.box(CAPM, x1, y1, x2, y2)
    c.box(M3, x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    c.box(M4, x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    columns, rows = int((x2 - x1 - 1.0) / 0.8 + 1e-9) + 1, int((y2 - y1 - 1.0) / 0.8 + 1e-9) + 1
    margin_x, margin_y = snap((x2 - x1 - (columns - 1) * 0.8 - 0.2) / 2), snap((y2 - y1 - (rows - 1) * 0.8 - 0.2) / 2)
    for i in range(columns):
        for j in range(rows):
            c.box(VIA3, x1 + margin_x + i * 0.8, y1 + margin_y + j * 0.8, x1 + margin_x + i * 0.8 + 0.2, y1 + margin_y + j * 0.8 + 0.2)


# POLY RESISTORS
RPM, POLY_RES = (86, 20), (66, 13)


def poly_resistor(c, x, y, w, length):
    """A res_high_po of width w whose body runs up from (x, y) for length, between two contact heads of
    2 um slots. The marker covers the body only, which is what Magic and the model call l. Returns the
    centres of the bottom and top heads, on metal 1."""
    head = 2.08
    c.box(POLY, x, y - head, x + w, y + length + head)
    c.box(POLY_RES, x, y, x + w, y + length)
    slots = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-9))
    first = snap(x + (w - (slots - 1) * 0.71 - 0.19) / 2)
    for y1 in (y - 2.0, y + length):
        for index in range(slots):
            left = first + index * 0.71
            c.box(LICON, left, y1, left + 0.19, y1 + 2.0)
            for row in range(5):
                c.square(MCON, left + 0.095, y1 + 0.28 + row * 0.36, 0.085)
        c.box(LI, x, y1 - (0.08 if y1 < y else 0), x + w, y1 + 2.0 + (0.08 if y1 > y else 0))
        c.box(M1, x + w / 2 - max(w, 0.36) / 2, y1 + 0.05, x + w / 2 + max(w, 0.36) / 2, y1 + 1.95)
    grow_x = max(0.2, (1.27 - w) / 2)
    c.box(NPC, x - 0.095, y - head - 0.095, x + w + 0.095, y + length + head + 0.095)
    c.box(PSDM, x - 0.11, y - head - 0.11, x + w + 0.11, y + length + head + 0.11)
    c.box(RPM, x - grow_x, y - head - 0.2, x + w + grow_x, y + length + head + 0.2)
    return (x + w / 2, y - 1.0), (x + w / 2, y + length + 1.0)
