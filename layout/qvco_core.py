# qvco_core layout
import pya

# Choose the output, the whole core or with -rd unit=1 the one-cell unit
unit = globals().get("unit", "0") == "1"
top_name = "qvco_unit" if unit else "qvco_core"
out_path = globals().get("out", "build/gds/%s.gds" % top_name)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(top_name)
target = top

# Name the kit's layers
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
# Via above each metal: layer, size, space and inset from the pad edge
VIAS = [((19, 0), 0.19, 0.29, 0.06), ((29, 0), 0.19, 0.29, 0.06),
        ((49, 0), 0.19, 0.29, 0.06), ((66, 0), 0.19, 0.29, 0.06),
        ((125, 0), 0.42, 0.42, 0.42), ((133, 0), 0.9, 1.06, 0.5)]
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
TEXT = 25
# NoMetFiller.drawing blocks the kit's fill on Metal1 to TopMetal2. The per-layer
# nofill layers (datatype 23) are left out because Magic reads them as obstructions
# that cut the extracted tank capacitance, and Activ.nofill also loses every gate.
NO_METAL_FILL = (160, 0)


def nm(value):
    return int(round(value * 1000))


class Frame:
    """A column's origin and a tier's base. A sign of -1 mirrors the wiring top to bottom."""

    def __init__(self, x0=0.0, base=0.0, sign=1):
        self.x0, self.base, self.sign = x0, base, sign

    def y(self, value):
        return self.base + self.sign * value

    def span(self, y1, y2):
        return tuple(sorted((self.y(y1), self.y(y2))))

    def back(self, y):
        return (y - self.base) * self.sign

    def origin(self, y, height):
        # PCells are only ever translated, so a mirrored device keeps its own orientation.
        return self.y(y) if self.sign > 0 else self.y(y) - height

    def side(self, side):
        if self.sign > 0:
            return side
        return "top" if side == "bottom" else "bottom"


FLAT = Frame()


def box(spec, x1, y1, x2, y2, frame=FLAT):
    y1, y2 = frame.span(y1, y2)
    x1, x2 = frame.x0 + x1, frame.x0 + x2
    target.shapes(layout.layer(*spec)).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def metal(level, x1, y1, x2, y2, frame=FLAT):
    box(METALS[level], x1, y1, x2, y2, frame)


def array(spec, size, space, x1, y1, x2, y2, frame=FLAT):
    assert x2 - x1 >= size - 1e-6 and y2 - y1 >= size - 1e-6, (spec, x1, y1, x2, y2)
    y1, y2 = frame.span(y1, y2)
    x1, x2 = frame.x0 + x1, frame.x0 + x2
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * pitch, 3)
            y = round(bottom + j * pitch, 3)
            box(spec, x, y, x + size, y + size)


def vias(level, x1, y1, x2, y2, frame=FLAT):
    spec, size, space, inset = VIAS[level]
    array(spec, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset, frame)


def stack(x1, y1, x2, y2, low, high, frame=FLAT):
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2, frame)
    for level in range(low, high):
        vias(level, x1, y1, x2, y2, frame)


def label(level, name, x, y):
    spec = METALS[level]
    top.shapes(layout.layer(spec[0], TEXT)).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


def put(name, params, x, y, height, frame):
    # Only for PCells that are symmetric about their own mid-height, as cmim and the resistors are
    place(name, params, frame.x0 + x, frame.origin(y, height))


def ntap(x1, y1, x2, frame=FLAT):
    place("ntap1", {"w": "%gu" % round(x2 - x1, 3), "l": "1u"},
          frame.x0 + x1, frame.origin(y1, 1.0))
    metal(M1, x1, y1, x2, y1 + 1.0, frame)


def ptap(x1, y1, x2, frame=FLAT):
    place("ptap1", {"w": "%gu" % round(x2 - x1, 3), "l": "1u"},
          frame.x0 + x1, frame.origin(y1, 1.0))
    metal(M1, x1, y1, x2, y1 + 1.0, frame)


class Mos:
    """A MOS PCell with a contacted poly bar along one side."""

    def __init__(self, kind, w, l, ng, x, y, side, frame=FLAT):
        self.pitch = round(l + 0.38, 3)
        self.height = round(w / ng, 3)
        place(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng},
              frame.x0 + x, frame.origin(y, self.height))
        # Work in absolute coordinates from here on.
        self.x = frame.x0 + x
        self.y = frame.origin(y, self.height)
        side = frame.side(side)
        self.side = side
        if side == "bottom":
            edge, sign = self.y, -1
            self.far, self.away = self.y + self.height, 1
        else:
            edge, sign = self.y + self.height, 1
            self.far, self.away = self.y, -1
        self.gate_x = (self.x + 0.34, self.x + 0.34 + (ng - 1) * self.pitch + l)
        self.gate_y = tuple(sorted((edge + sign * 0.22, edge + sign * 0.53)))
        self.gate_outer = edge + sign * 0.53
        poly_y = sorted((edge + sign * 0.16, edge + sign * 0.56))
        cont_y = sorted((edge + sign * 0.295, edge + sign * 0.455))
        box(POLY, self.gate_x[0], poly_y[0], self.gate_x[1], poly_y[1])
        array(CONT, 0.16, 0.18, self.gate_x[0] + 0.07, cont_y[0],
              self.gate_x[1] - 0.07, cont_y[1])
        metal(M1, self.gate_x[0], self.gate_y[0], self.gate_x[1], self.gate_y[1])

    def gate_box(self):
        return self.gate_x[0], self.gate_y[0], self.gate_x[1], self.gate_y[1]

    def strip(self, k):
        x1 = self.x + 0.07 + k * self.pitch
        return x1, x1 + 0.16

    def extend(self, k, depth):
        x1, x2 = self.strip(k)
        end = self.far + self.away * depth
        metal(M1, x1, min(self.far, end), x2, max(self.far, end))

    def join(self, depth, thickness, strips):
        # Strips run out on the side away from the gate into one bar.
        for k in strips:
            self.extend(k, depth)
        inner = self.far + self.away * depth
        outer = inner + self.away * thickness
        bar = (self.strip(strips[0])[0], min(inner, outer),
               self.strip(strips[-1])[1], max(inner, outer))
        metal(M1, *bar)
        return bar

    def pad(self, k, inset):
        # A widened strip with a Via1 column reaches Metal2, inset on the gate side.
        x1, x2 = self.strip(k)
        centre = (x1 + x2) / 2
        metal(M1, centre - 0.13, self.y, centre + 0.13, self.y + self.height)
        low, high = (inset, 0.16) if self.side == "bottom" else (0.16, inset)
        array(VIAS[M1][0], 0.19, 0.29, centre - 0.095, self.y + low,
              centre + 0.095, self.y + self.height - high)
        return centre


# Set the floorplan
WIDTH = 56.0
HEIGHT = 62.22
GATE_X = 4.5
DRAIN_X = 47.5
BUS = 1.5
COLUMNS = 1 if unit else 2
TIER = 18.2
# The lower tier's drain landing keeps clear of the cross-coupling band below it.
GAP = 3.0
STRIP = 14.2
Q_ROW = HEIGHT + 2 * (GAP + TIER) + STRIP
CORE_TOP = Q_ROW + HEIGHT
LEFT = -13.0
RIGHT = COLUMNS * WIDTH + 22.0

# Cross-coupling wires run in band A from a west cell and in band B from an east
# one, 4 um clear of the divider's top plate, which is on the tail gate.
BAND_B = (36.74, 38.64)
PLATE = (45.24, 50.28)
BAND_A = (56.88, 58.78)
NBIAS = (50.96, 51.56)

# Horizontal rails of one cell: net, level, y1, y2
CELL_RAILS = [
    ("vgb", M2, 5.95, 6.5),
    ("vdd", M2, 9.3, 10.5),
    ("tune", M2, 11.0, 11.8),
    ("tune", M3, 10.6, 12.0),
    ("vdd", M1, 30.0, 31.5),
    ("vdd", M2, 30.0, 31.5),
    ("vss", M1, 34.7, 36.2),
    ("vss", M2, 34.7, 36.2),
    ("nbias", M2) + NBIAS,
]
# Horizontal rails of one tier, in its own frame
TIER_RAILS = [("vss", M2, 4.3, 5.7), ("vdd", M1, 16.4, 17.8)]
# Bus landings of the gate and drain, from the pad below the bus to TopMetal2
GATE_TOWER = (2.5, 23.0, 6.5, 27.28)
DRAIN_TOWER = (45.1, 27.6, 49.9, 33.0)

# Vertical straps: net, level, x1, x2
EAST = COLUMNS * WIDTH
STRAPS = [
    ("vdd", M3, LEFT + 0.5, LEFT + 4.5),
    ("vss", M4, LEFT + 5.5, LEFT + 9.5),
    ("vss", M4, EAST + 3.5, EAST + 7.5),
    ("tune", M3, EAST + 8.5, EAST + 10.5),
    ("vgb", M4, EAST + 11.5, EAST + 13.5),
    ("nbias", M3, EAST + 14.5, EAST + 16.5),
    ("vdd", M3, EAST + 17.5, EAST + 21.5),
]


def tuning_pair(x0, frame):
    # Stack the MIM over its MOS capacitor, with the bias resistor beside
    put("cmim", {"w": "22.7u", "l": "22.7u"}, x0 + 1.6, 1.0, 22.7, frame)
    capacitor = Mos("pmos", 39.6, 0.5, 18, x0 + 4.0, 12.0, "top", frame)
    vias(M1, *capacitor.join(0.3, 0.5, list(range(19))))
    stack(*capacitor.gate_box(), M1, M5)
    ntap(x0 + 5.0, 9.4, x0 + 19.0, frame)
    vias(M1, x0 + 5.0, 9.4, x0 + 19.0, 10.4, frame)
    box(NWELL, x0 + 3.69, 9.16, x0 + 20.45, 14.51, frame)
    put("rhigh", {"w": "0.5u", "l": "6.5u"}, x0 + 21.8, 6.5, 6.5, frame)
    metal(M1, x0 + 21.82, 13.15, x0 + 22.28, frame.back(capacitor.gate_outer), frame)
    metal(M1, capacitor.gate_x[1], capacitor.gate_y[0], frame.x0 + x0 + 22.28, capacitor.gate_y[1])
    array(VIAS[M1][0], 0.19, 0.29, x0 + 21.82, 6.09, x0 + 22.28, 6.35, frame)


def draw_cell(frame):
    # Draw the tuning capacitors of the gate and of the drain
    tuning_pair(0.0, frame)
    tuning_pair(26.1, frame)

    # Draw the pMOS slices, gate strap below and drain plate above
    yp = 27.5
    metal(M2, 3.5, 26.4, 47.8, 27.28, frame)
    metal(M3, 3.5, 25.9, 47.8, 26.9, frame)
    vias(M2, 3.5, 26.4, 47.8, 26.9, frame)
    for index in range(8):
        xs = 4.0 + 5.6 * index
        device = Mos("pmos", 15.2, 0.13, 8, xs, yp, "bottom", frame)
        vias(M1, *device.gate_box())
        for k in (1, 3, 5, 7):
            device.pad(k, 0.3)
        for k in (0, 2, 4, 6, 8):
            device.extend(k, 30.0 - frame.back(device.far))
        metal(M2, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, frame)
        vias(M2, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, frame)
        vias(M3, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, frame)
    ntap(4.0, 30.25, 48.0, frame)
    box(NWELL, 3.5, 27.19, 48.5, 31.6, frame)

    # Draw the nMOS tail units under the same drain plate
    yn = 33.2
    metal(M2, 15.6, 32.1, 44.0, 32.98, frame)
    for index in range(13):
        xs = 18.0 + 2.0 * index
        device = Mos("nmos", 2, 0.13, 2, xs, yn, "bottom", frame)
        vias(M1, *device.gate_box())
        centre = device.pad(1, 0.16)
        for k in (0, 2):
            device.extend(k, 34.7 - frame.back(device.far))
        metal(M2, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, frame)
        vias(M2, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, frame)
        vias(M3, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, frame)
    ptap(18.0, 34.95, 44.0, frame)
    for level in (M3, M4):
        metal(level, 4.3, 27.6, 48.7, 29.3, frame)
        metal(level, 18.3, 27.6, 43.5, 34.1, frame)

    # Raise the gate and the drain to the buses
    stack(GATE_TOWER[0], 24.9, GATE_TOWER[2], GATE_TOWER[3], M3, TM1, frame)
    metal(TM1, *GATE_TOWER, frame)
    stack(*DRAIN_TOWER, M4, TM1, frame)
    for x1, y1, x2, y2 in (GATE_TOWER, DRAIN_TOWER):
        metal(TM2, x1, y1, x2, y2, frame)
        array(VIAS[TM1][0], 0.9, 1.06, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, frame)

    # Run the rails across the cell
    for net, level, y1, y2 in CELL_RAILS:
        metal(level, 0.0, y1, WIDTH, y2, frame)
    for y1, y2 in ((30.0, 31.5), (34.7, 36.2)):
        vias(M1, 0.5, y1, WIDTH - 0.5, y2, frame)
    vias(M2, 0.5, 11.0, WIDTH - 0.5, 11.8, frame)

    # Draw the tail bias, divider and cross-coupling capacitor
    lift = PLATE[0] - 42.88
    put("cmim", {"w": "10.5u", "l": "10.5u"}, 20.0, 40.15 + lift, 10.5, frame)
    vias(M2, 23.0, 34.7, 27.0, 36.2, frame)
    metal(M3, 23.0, 34.7, 27.0, 41.6 + lift, frame)
    stack(23.0, 39.8 + lift, 27.0, 41.6 + lift, M3, M5, frame)
    put("cmim", {"w": "5.3u", "l": "5.3u"}, DRAIN_X - 2.65, PLATE[0] - 0.13, 5.3, frame)
    metal(M3, 15.6, 32.1, 16.4, 46.4 + lift, frame)
    vias(M2, 15.6, 32.1, 16.4, 32.98, frame)
    stack(15.0, 44.4 + lift, 17.0, 46.4 + lift, M3, TM1, frame)
    metal(TM1, 15.0, 44.4 + lift, 20.3, 46.4 + lift, frame)
    metal(M4, 15.0, 44.6 + lift, 46.0, 45.4 + lift, frame)
    vias(M4, 44.44, 44.6 + lift, 46.0, 45.4 + lift, frame)
    put("rhigh", {"w": "0.5u", "l": "6.5u"}, 9.0, 41.0 + lift, 6.5, frame)
    metal(M2, 9.02, 40.5 + lift, 16.4, 40.95 + lift, frame)
    array(VIAS[M1][0], 0.19, 0.29, 9.02, 40.59 + lift, 9.48, 40.85 + lift, frame)
    vias(M2, 15.6, 40.5 + lift, 16.4, 40.95 + lift, frame)
    metal(M2, 9.02, 47.55 + lift, 9.48, NBIAS[1], frame)
    array(VIAS[M1][0], 0.19, 0.29, 9.02, 47.65 + lift, 9.48, 47.91 + lift, frame)

    # Run the tank buses full height, so that either end can meet a winding
    for centre in (GATE_X, DRAIN_X):
        metal(TM2, centre - BUS, 0.0, centre + BUS, HEIGHT, frame)
    for centre in (GATE_X, DRAIN_X):
        array(VIAS[TM1][0], 0.9, 1.06, centre - 1.0, 1.6, centre + 1.0, 23.1, frame)


def draw_tier(frame, drain_half, gate_half):
    """One column of one tier: a link's resistor and first capacitor, and
    another link's second capacitor, whose gate meets this column's cell."""
    if drain_half:
        place("rppd", {"w": "6u", "l": "4.5u"}, frame.x0 + DRAIN_X - 3.0, frame.origin(3.8, 4.5))
        stack(DRAIN_X - 3.0, 1.4, DRAIN_X + 3.0, 3.67, M1, TM1, frame)
        array(VIAS[TM1][0], 0.9, 1.06, DRAIN_X - 1.0, 1.9, DRAIN_X + 1.0, 3.17, frame)
        metal(TM2, DRAIN_X - BUS, -GAP, DRAIN_X + BUS, 3.67, frame)
        first = Mos("pmos", 56, 1, 28, 10.0, 9.6, "bottom", frame)
        metal(M1, DRAIN_X - 1.5, 8.43, DRAIN_X + 1.5, 9.38, frame)
        first.join(0.3, 0.5, list(range(29)))
    if gate_half:
        second = Mos("pmos", 56, 1, 28, 1.0, 13.2, "bottom", frame)
        stack(GATE_X - 1.0, 11.0, GATE_X + 1.0, 12.98, M1, TM1, frame)
        array(VIAS[TM1][0], 0.9, 1.06, GATE_X - 0.5, 11.5, GATE_X + 0.5, 12.48, frame)
        metal(TM2, GATE_X - BUS, -GAP, GATE_X + BUS, 12.98, frame)
        second.join(0.3, 0.5, list(range(29)))
    ntap(1.5, 16.6, 47.5, frame)
    box(NWELL, 0.5, 9.29, 49.5, 18.0, frame)
    ptap(8.0, 4.5, 38.0, frame)
    vias(M1, 8.0, 4.5, 38.0, 5.5, frame)


def riser(frame, x, bar_y, track):
    """Metal2 from a capacitor's outer bar to a Metal3 track in the strip."""
    y1, y2 = sorted((frame.y(bar_y), track[1] if frame.sign > 0 else track[0]))
    x = frame.x0 + x
    metal(M2, x - 0.4, y1, x + 0.4, y2)
    bar = frame.span(bar_y, bar_y + 0.5)
    vias(M1, x - 0.4, bar[0], x + 0.4, bar[1])
    vias(M2, x - 0.4, track[0], x + 0.4, track[1])


# Draw the Colpitts cells and place them
# The Q row is the I row mirrored about the core's mid-line, so that both rows
# keep their ports on the outer edge and the same bus length to the devices.
print("drawing the Colpitts cells")
I_ROW = [("ip", 0.0), ("in", WIDTH)][:COLUMNS]
Q_ROW_CELLS = [("qn", 0.0), ("qp", WIDTH)][:COLUMNS]
rows = [(I_ROW, Frame(0.0, 0.0, 1), "qvco_cell")]
if not unit:
    rows.append((Q_ROW_CELLS, Frame(0.0, CORE_TOP, -1), "qvco_cell_mirrored"))
for cells, frame, cell_name in rows:
    cell = layout.create_cell(cell_name)
    target = cell
    draw_cell(Frame(0.0, 0.0 if frame.sign > 0 else HEIGHT, frame.sign))
    target = top
    for name, x0 in cells:
        top.insert(pya.CellInstArray(cell.cell_index(),
                                     pya.Trans(nm(x0), nm(frame.origin(0.0, HEIGHT)))))

# Draw the tiers between the rows, the upper one mirroring the lower
print("drawing the links")
lower = [Frame(x0, HEIGHT + GAP, 1) for x0 in (0.0, WIDTH)][:COLUMNS]
upper = [Frame(x0, Q_ROW - GAP, -1) for x0 in (0.0, WIDTH)][:COLUMNS]
tiers = [lower[0], upper[0]]
if unit:
    draw_tier(lower[0], True, False)
    draw_tier(upper[0], False, True)
else:
    for frame in lower + upper:
        draw_tier(frame, True, True)

# Join each link's two capacitors
# Each link runs from its first capacitor in one tier to its second in the
# other. Every track spans the whole strip, so the four middle nets see the
# same length and the same crossings whichever columns they join.
centre = HEIGHT + GAP + TIER + STRIP / 2
tracks = [(centre + offset - 0.3, centre + offset + 0.3) for offset in (-3.6, -1.2, 1.2, 3.6)]
links = [
    ("m1", lower[0], upper[0], 0),
    ("m2", upper[0], lower[-1], 1),
    ("m3", lower[-1], upper[-1], 2),
    ("m4", upper[-1], lower[0], 3),
]
FIRST_EXIT, SECOND_EXIT, UPPER_SHIFT = 43.4, 20.0, 1.6
span = (SECOND_EXIT - 0.4, (COLUMNS - 1) * WIDTH + FIRST_EXIT + UPPER_SHIFT + 0.4)
for name, first, second, index in links[:1] if unit else links:
    track = tracks[index]
    riser(first, FIRST_EXIT + (0.0 if first.sign > 0 else UPPER_SHIFT), 11.9, track)
    riser(second, SECOND_EXIT + (0.0 if second.sign > 0 else UPPER_SHIFT), 15.5, track)
    metal(M3, span[0], track[0], span[1], track[1])
    label(M3, name, (span[0] + span[1]) / 2, (track[0] + track[1]) / 2)

# Run a supply track beyond each outer track, so that all four have two neighbours
for offset in (-6.0, 6.0):
    metal(M3, LEFT + 0.5, centre + offset - 0.3, span[1], centre + offset + 0.3)

# Reach each cross-coupling capacitor to its partner's drain bus
for cells, frame, _ in rows:
    for index, (name, x0) in enumerate(cells):
        plate_x = x0 + DRAIN_X
        partner_x = (WIDTH - x0) + DRAIN_X
        band = BAND_A if index == 0 else BAND_B
        tab = (PLATE[1], BAND_A[0]) if index == 0 else (BAND_B[1], PLATE[0])
        metal(TM1, plate_x - 0.82, tab[0], plate_x + 0.82, tab[1], frame)
        if partner_x > plate_x:
            span = (plate_x - 0.82, partner_x + 0.95)
        else:
            span = (partner_x - 0.95, plate_x + 0.82)
        metal(TM1, span[0], band[0], span[1], band[1], frame)
        landing = partner_x
        if not unit:
            array(VIAS[TM1][0], 0.9, 1.06, landing - 0.45, band[0] + 0.5,
                  landing + 0.45, band[1] - 0.5, frame)
        elif index == 0:
            label(TM1, "d_in", partner_x, frame.y((band[0] + band[1]) / 2))

# Draw the column shields
# A grounded shield runs between the columns and beyond each outer one, so that
# every bus and plate edge sees ground beside it rather than another tank net.
# Two grounded bands under the west gate bus stand in for the two cross-coupling
# wires that pass under the east one.
if not unit:
    for index in range(COLUMNS + 1):
        x = index * WIDTH - 1.41
        metal(TM2, x - 1.0, 0.0, x + 1.0, CORE_TOP)
        for frame in tiers:
            stack(x - 1.0, 4.0, x + 1.0, 6.0, M2, TM2, Frame(0.0, frame.base, frame.sign))
        for cells, frame, _ in rows:
            metal(TM1, x - 0.95, 1.01, x + 0.95, 23.69, frame)
            array(VIAS[TM1][0], 0.9, 1.06, x - 0.45, 1.6, x + 0.45, 23.1, frame)
    for cells, frame, _ in rows:
        for band in (BAND_A, BAND_B):
            metal(TM1, -2.36, band[0], 13.0, band[1], frame)
            array(VIAS[TM1][0], 0.9, 1.06, -1.86, band[0] + 0.5, -0.96, band[1] - 0.5, frame)

# Run the rails out to the straps
print("drawing the supply and bias straps")
for cells, frame, _ in rows:
    for net, level, y1, y2 in CELL_RAILS:
        if net in ("vdd", "vss"):
            metal(level, LEFT + 0.5, y1, 0.0, y2, frame)
            metal(level, COLUMNS * WIDTH, y1, RIGHT - 0.5, y2, frame)
        else:
            reach = max(x2 for strap_net, _, _, x2 in STRAPS if strap_net == net)
            metal(level, COLUMNS * WIDTH, y1, reach, y2, frame)
for frame in tiers:
    for net, level, y1, y2 in TIER_RAILS:
        metal(level, LEFT + 0.5, y1, RIGHT - 0.5, y2, frame=Frame(0.0, frame.base, frame.sign))

# Draw the straps and join them to their rails
top_y = Q_ROW if unit else CORE_TOP
for net, level, x1, x2 in STRAPS:
    metal(level, x1, 0.0, x2, top_y)
    label(level, net, (x1 + x2) / 2, top_y / 2)
    crossings = [frame.span(y1, y2) + (rail_level,) for cells, frame, _ in rows
                 for rail_net, rail_level, y1, y2 in CELL_RAILS if rail_net == net]
    crossings += [frame.span(y1, y2) + (rail_level,) for frame in tiers
                  for rail_net, rail_level, y1, y2 in TIER_RAILS if rail_net == net]
    for y1, y2, rail_level in crossings:
        if rail_level < level:
            stack(x1, y1, x2, y2, rail_level, level)

# Label the ports on pads of the top cell over the bus ends
ports = {}
for cells, frame, _ in rows:
    edge = frame.span(0.0, 2.0)[0]
    for name, x0 in cells:
        ports["g_" + name] = (x0 + GATE_X, edge)
        ports["d_" + name] = (x0 + DRAIN_X, edge)
if unit:
    ports["g_qn"] = (GATE_X, Q_ROW - 2.0)
for name, (x, y) in ports.items():
    metal(TM2, x - BUS, y, x + BUS, y + 2.0)
    label(TM2, name, x, y + 1.0)


def landing(x0, frame, tower):
    # The centre of a tower's TopVia2 array, as drawn
    x1, y1, x2, y2 = tower
    y1, y2 = frame.span(y1, y2)
    area = pya.Region(pya.Box(nm(x0 + x1), nm(y1), nm(x0 + x2), nm(y2)))
    drawn = pya.Region(top.begin_shapes_rec(layout.layer(*VIAS[TM1][0]))).inside(area)
    assert not drawn.is_empty(), ("no landing", x0, tower)
    return drawn.bbox().center()


def bus_run(start, end, bus):
    # Manhattan run along the centre line, which must stay on TopMetal2
    corner = pya.Point(start.x, end.y)
    length = 0
    for a, b in ((start, corner), (corner, end)):
        line = pya.Region(pya.Box(min(a.x, b.x) - 1, min(a.y, b.y) - 1,
                                  max(a.x, b.x) + 1, max(a.y, b.y) + 1))
        assert (line - bus).is_empty(), ("centre line leaves the bus", a, b)
        length += abs(a.x - b.x) + abs(a.y - b.y)
    return length * layout.dbu


# Print each winding loop
# A loop is the centre line of TopMetal2 from the g port to the gate landing,
# plus from the drain landing to the d port.
bus = pya.Region(top.begin_shapes_rec(layout.layer(*METALS[TM2]))).merged()
for cells, frame, _ in rows:
    for name, x0 in cells:
        total = 0.0
        for port, tower in (("g_" + name, GATE_TOWER), ("d_" + name, DRAIN_TOWER)):
            x, y = ports[port]
            total += bus_run(pya.Point(nm(x), nm(y + 1.0)), landing(x0, frame, tower), bus)
        print("loop d_%s: %.1f um" % (name, total))

# Block the kit's metal fill over the whole core
bound = top.bbox()
grid = 5
bound = pya.Box(bound.left // grid * grid, bound.bottom // grid * grid,
                -(-bound.right // grid) * grid, -(-bound.top // grid) * grid)
top.shapes(layout.layer(*NO_METAL_FILL)).insert(bound)

layout.write(out_path)
print("wrote", out_path)
