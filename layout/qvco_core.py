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

# Size the tuning slices, which the PCells follow
MIM_SIDE = 15.1
FINGERS = 8
FINGER_WIDTH = 2.2
RESISTOR_LENGTH = 13.0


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

    def lifted(self, rise):
        return Frame(self.x0, self.y(rise), self.sign)

    def flipped(self, at):
        return Frame(self.x0, self.y(at), -self.sign)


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


# Set the tuning block
# Six slices stand in two rows of three, the upper row drawn as the lower one
# mirrored. The middle column holds a gate slice below and a drain slice above,
# each joined across to the column under its bus, so the gate side is the drain
# side turned end for end. A gate resistor is longer than a row, so it runs from
# its gate bar past the mid-line, and its far end drops to its level rail there.
SLICE_GAP = 2.2
SLICE_PITCH = round(MIM_SIDE + SLICE_GAP, 3)
BLOCK = round(2.0 + MIM_SIDE + SLICE_PITCH, 3)
VARACTOR_X = 2.0
VARACTOR_Y = 1.6
VARACTOR_WIDTH = round(0.68 + (FINGERS - 1) * 0.88 + 0.5, 3)
RESISTOR_X = round(VARACTOR_X + VARACTOR_WIDTH + 1.66, 3)
# Column, row and gate level of each slice, gate side first
SLICES = [(0, 0, 1), (1, 0, 2), (0, 1, 3), (2, 1, 1), (1, 1, 2), (2, 0, 3)]

# Set the floorplan
GATE_X = 4.5
DRAIN_X = 47.5
# Column origins of the slices, the drain column reaching at least 2 um past the drain bus
SLICE_X = (0.0, SLICE_PITCH, max(2 * SLICE_PITCH, round(DRAIN_X + 0.4 - MIM_SIDE, 3)))
# The drain column keeps the gate column's 2.06 um from the shield beside it.
WIDTH = max(56.0, round(SLICE_X[2] + 1.6 + MIM_SIDE + 2.06 + 0.95 + 1.41, 3))
HEIGHT = round(BLOCK + 37.52, 3)
BUS = 1.5
COLUMNS = 1 if unit else 2
TIER = 18.2
# The lower tier's drain landing keeps clear of the cross-coupling band below it.
GAP = 3.0
STRIP = 14.2
Q_ROW = HEIGHT + 2 * (GAP + TIER) + STRIP
CORE_TOP = Q_ROW + HEIGHT
LEFT = -13.0
RIGHT = COLUMNS * WIDTH + 28.0

# The Colpitts device, tail and divider are drawn above the tuning block, from
# its top edge. Cross-coupling wires run in band A from a west cell and in band B
# from an east one, 4 um clear of the divider's top plate, which is on the tail gate.
BAND_B = (12.04, 13.94)
PLATE = (20.54, 25.58)
BAND_A = (32.18, 34.08)
NBIAS = (26.26, 26.86)

# Horizontal rails of the lower slice row: net, level, y1, y2
FAR = round(VARACTOR_Y + FINGER_WIDTH, 3)
ROW_RAILS = [
    ("tune", M2, FAR + 0.2, FAR + 1.0),
    ("tune", M3, FAR, FAR + 1.4),
    ("vdd", M2, FAR + 1.5, FAR + 2.7),
]
# Gate level rails, one pitch apart about the block's mid-line
LEVEL_RAILS = [("vgb%d" % level, M2, BLOCK / 2 + offset - 0.275, BLOCK / 2 + offset + 0.275)
               for level, offset in ((1, -1.0), (2, 0.0), (3, 1.0))]
TUNING_RAILS = (ROW_RAILS + [(net, level, BLOCK - y2, BLOCK - y1) for net, level, y1, y2 in ROW_RAILS]
                + LEVEL_RAILS)
# Horizontal rails above the tuning block
CELL_RAILS = [
    ("vdd", M1, 5.3, 6.8),
    ("vdd", M2, 5.3, 6.8),
    ("vss", M1, 10.0, 11.5),
    ("vss", M2, 10.0, 11.5),
    ("nbias", M2) + NBIAS,
]
# Horizontal rails of one tier, in its own frame
TIER_RAILS = [("vss", M2, 4.3, 5.7), ("vdd", M1, 16.4, 17.8)]
# Bus landings of the gate and drain, from the pad below the bus to TopMetal2
GATE_TOWER = (2.5, -1.7, 6.5, 2.58)
DRAIN_TOWER = (45.1, 2.9, 49.9, 8.3)

# Vertical straps: net, level, x1, x2
EAST = COLUMNS * WIDTH
STRAPS = [
    ("vdd", M3, LEFT + 0.5, LEFT + 4.5),
    ("vss", M4, LEFT + 5.5, LEFT + 9.5),
    ("vss", M4, EAST + 3.5, EAST + 7.5),
    ("tune", M3, EAST + 8.5, EAST + 10.5),
    ("vgb1", M4, EAST + 11.5, EAST + 13.5),
    ("vgb2", M4, EAST + 14.5, EAST + 16.5),
    ("vgb3", M4, EAST + 17.5, EAST + 19.5),
    ("nbias", M3, EAST + 20.5, EAST + 22.5),
    ("vdd", M3, EAST + 23.5, EAST + 27.5),
]


def rails(frame):
    """Every horizontal rail of a cell drawn in frame: net, level, y1, y2."""
    upper = frame.lifted(BLOCK)
    return ([(net, level) + frame.span(y1, y2) for net, level, y1, y2 in TUNING_RAILS]
            + [(net, level) + upper.span(y1, y2) for net, level, y1, y2 in CELL_RAILS])


def tuning_pair(x0, row, level, frame):
    # Find the slice's gate level rail before leaving the cell's frame
    rail = frame.span(*LEVEL_RAILS[level - 1][2:])
    if row:
        frame = frame.flipped(BLOCK)

    # Stack the MIM over its MOS capacitor, gate towards the block's edge
    put("cmim", {"w": "%gu" % MIM_SIDE, "l": "%gu" % MIM_SIDE}, x0 + 1.6, 1.0, MIM_SIDE, frame)
    # Cover the whole MIM with TopMetal1, since at some sizes the PCell's plate
    # shrinks to its Vmim grid and would miss the bus vias and the joins
    metal(TM1, x0 + 1.59, 0.99, x0 + 1.61 + MIM_SIDE, 1.01 + MIM_SIDE, frame)
    capacitor = Mos("pmos", round(FINGERS * FINGER_WIDTH, 3), 0.5, FINGERS,
                    x0 + VARACTOR_X, VARACTOR_Y, "bottom", frame)
    vias(M1, *capacitor.join(0.3, 0.5, list(range(FINGERS + 1))))
    stack(*capacitor.gate_box(), M1, M5)
    tap = (x0 + VARACTOR_X + 1.0, FAR + 1.6, x0 + VARACTOR_X + VARACTOR_WIDTH - 1.0)
    ntap(*tap, frame)
    vias(M1, tap[0], tap[1], tap[2], tap[1] + 1.0, frame)
    box(NWELL, x0 + VARACTOR_X - 0.31, VARACTOR_Y - 0.31,
        x0 + VARACTOR_X + VARACTOR_WIDTH + 0.31, FAR + 2.84, frame)

    # Run the gate resistor inwards from the gate bar, its near contact centred on the bar
    # and the upper row's resistor beside the lower's
    x = x0 + RESISTOR_X + 2.0 * row
    bottom = VARACTOR_Y - 0.145
    put("rhigh", {"w": "0.5u", "l": "%gu" % RESISTOR_LENGTH}, x, bottom, RESISTOR_LENGTH, frame)
    metal(M1, capacitor.gate_x[1], capacitor.gate_y[0], frame.x0 + x + 0.48, capacitor.gate_y[1])

    # Drop the far contact onto the level rail
    head = frame.span(bottom + RESISTOR_LENGTH + 0.05, bottom + RESISTOR_LENGTH + 0.41)
    x += frame.x0
    metal(M1, x + 0.02, min(head[0], rail[0]), x + 0.48, max(head[1], rail[1]))
    vias(M1, x + 0.02, rail[0], x + 0.48, rail[1])


def draw_cell(frame):
    # Draw the tuning slices
    for column, row, level in SLICES:
        tuning_pair(SLICE_X[column], row, level, frame)

    # Join the middle column's plates to the gate slice beside them below and the drain slice above
    rows = (1.0, 1.0 + SLICE_PITCH)
    metal(TM1, SLICE_X[0] + 1.6 + MIM_SIDE, rows[0], SLICE_X[1] + 1.6, rows[0] + MIM_SIDE, frame)
    metal(TM1, SLICE_X[1] + 1.6 + MIM_SIDE, rows[1], SLICE_X[2] + 1.6, rows[1] + MIM_SIDE, frame)
    upper = frame.lifted(BLOCK)

    # Draw the pMOS slices, gate strap below and drain plate above
    yp = 2.8
    metal(M2, 3.5, 1.7, 47.8, 2.58, upper)
    metal(M3, 3.5, 1.2, 47.8, 2.2, upper)
    vias(M2, 3.5, 1.7, 47.8, 2.2, upper)
    for index in range(8):
        xs = 4.0 + 5.6 * index
        device = Mos("pmos", 15.2, 0.13, 8, xs, yp, "bottom", upper)
        vias(M1, *device.gate_box())
        for k in (1, 3, 5, 7):
            device.pad(k, 0.3)
        for k in (0, 2, 4, 6, 8):
            device.extend(k, 5.3 - upper.back(device.far))
        metal(M2, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, upper)
        vias(M2, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, upper)
        vias(M3, xs + 0.53, yp + 0.24, xs + 3.85, yp + 1.8, upper)
    ntap(4.0, 5.55, 48.0, upper)
    box(NWELL, 3.5, 2.49, 48.5, 6.9, upper)

    # Draw the nMOS tail units under the same drain plate
    yn = 8.5
    metal(M2, 15.6, 7.4, 44.0, 8.28, upper)
    for index in range(13):
        xs = 18.0 + 2.0 * index
        device = Mos("nmos", 2, 0.13, 2, xs, yn, "bottom", upper)
        vias(M1, *device.gate_box())
        centre = device.pad(1, 0.16)
        for k in (0, 2):
            device.extend(k, 10.0 - upper.back(device.far))
        metal(M2, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, upper)
        vias(M2, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, upper)
        vias(M3, centre - 0.4, yn + 0.1, centre + 0.4, yn + 0.9, upper)
    ptap(18.0, 10.25, 44.0, upper)
    for level in (M3, M4):
        metal(level, 4.3, 2.9, 48.7, 4.6, upper)
        metal(level, 18.3, 2.9, 43.5, 9.4, upper)

    # Raise the gate and the drain to the buses
    stack(GATE_TOWER[0], 0.2, GATE_TOWER[2], GATE_TOWER[3], M3, TM1, upper)
    metal(TM1, *GATE_TOWER, upper)
    stack(*DRAIN_TOWER, M4, TM1, upper)
    for x1, y1, x2, y2 in (GATE_TOWER, DRAIN_TOWER):
        metal(TM2, x1, y1, x2, y2, upper)
        array(VIAS[TM1][0], 0.9, 1.06, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, upper)

    # Run the rails across the cell
    for net, level, y1, y2 in rails(frame):
        metal(level, 0.0, y1, WIDTH, y2)
    for y1, y2 in ((5.3, 6.8), (10.0, 11.5)):
        vias(M1, 0.5, y1, WIDTH - 0.5, y2, upper)
    for net, level, y1, y2 in TUNING_RAILS:
        if net == "tune" and level == M2:
            vias(M2, 0.5, y1, WIDTH - 0.5, y2, frame)

    # Draw the tail bias, divider and cross-coupling capacitor
    lift = PLATE[0] - 18.18
    put("cmim", {"w": "10.5u", "l": "10.5u"}, 20.0, 15.45 + lift, 10.5, upper)
    vias(M2, 23.0, 10.0, 27.0, 11.5, upper)
    metal(M3, 23.0, 10.0, 27.0, 16.9 + lift, upper)
    stack(23.0, 15.1 + lift, 27.0, 16.9 + lift, M3, M5, upper)
    put("cmim", {"w": "5.3u", "l": "5.3u"}, DRAIN_X - 2.65, PLATE[0] - 0.13, 5.3, upper)
    metal(M3, 15.6, 7.4, 16.4, 21.7 + lift, upper)
    vias(M2, 15.6, 7.4, 16.4, 8.28, upper)
    stack(15.0, 19.7 + lift, 17.0, 21.7 + lift, M3, TM1, upper)
    metal(TM1, 15.0, 19.7 + lift, 20.3, 21.7 + lift, upper)
    metal(M4, 15.0, 19.9 + lift, 46.0, 20.7 + lift, upper)
    vias(M4, 44.44, 19.9 + lift, 46.0, 20.7 + lift, upper)
    put("rhigh", {"w": "0.5u", "l": "6.5u"}, 9.0, 16.3 + lift, 6.5, upper)
    metal(M2, 9.02, 15.8 + lift, 16.4, 16.25 + lift, upper)
    array(VIAS[M1][0], 0.19, 0.29, 9.02, 15.89 + lift, 9.48, 16.15 + lift, upper)
    vias(M2, 15.6, 15.8 + lift, 16.4, 16.25 + lift, upper)
    metal(M2, 9.02, 22.85 + lift, 9.48, NBIAS[1], upper)
    array(VIAS[M1][0], 0.19, 0.29, 9.02, 22.95 + lift, 9.48, 23.21 + lift, upper)

    # Run the tank buses full height, so that either end can meet a winding
    for centre in (GATE_X, DRAIN_X):
        metal(TM2, centre - BUS, 0.0, centre + BUS, HEIGHT, frame)
    # Stop the plates' vias a via space short of the top, where the upper row meets the gate tower's
    for centre in (GATE_X, DRAIN_X):
        for y in rows:
            array(VIAS[TM1][0], 0.9, 1.06, centre - 1.0, y + 0.6, centre + 1.0, y + MIM_SIDE - 1.6, frame)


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
for cells, row_frame, _ in rows:
    frame = row_frame.lifted(BLOCK)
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
            metal(TM1, x - 0.95, 1.01, x + 0.95, BLOCK - 1.01, frame)
            array(VIAS[TM1][0], 0.9, 1.06, x - 0.45, 1.6, x + 0.45, BLOCK - 1.6, frame)
    for cells, row_frame, _ in rows:
        frame = row_frame.lifted(BLOCK)
        for band in (BAND_A, BAND_B):
            metal(TM1, -2.36, band[0], 13.0, band[1], frame)
            array(VIAS[TM1][0], 0.9, 1.06, -1.86, band[0] + 0.5, -0.96, band[1] - 0.5, frame)

# Run the rails out to the straps
print("drawing the supply and bias straps")
for cells, frame, _ in rows:
    for net, level, y1, y2 in rails(frame):
        if net in ("vdd", "vss"):
            metal(level, LEFT + 0.5, y1, 0.0, y2)
            metal(level, COLUMNS * WIDTH, y1, RIGHT - 0.5, y2)
        else:
            reach = max(x2 for strap_net, _, _, x2 in STRAPS if strap_net == net)
            metal(level, COLUMNS * WIDTH, y1, reach, y2)
for frame in tiers:
    for net, level, y1, y2 in TIER_RAILS:
        metal(level, LEFT + 0.5, y1, RIGHT - 0.5, y2, frame=Frame(0.0, frame.base, frame.sign))

# Draw the straps and join them to their rails
top_y = Q_ROW if unit else CORE_TOP
for net, level, x1, x2 in STRAPS:
    metal(level, x1, 0.0, x2, top_y)
    label(level, net, (x1 + x2) / 2, top_y / 2)
    crossings = [(y1, y2, rail_level) for cells, frame, _ in rows
                 for rail_net, rail_level, y1, y2 in rails(frame) if rail_net == net]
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
            total += bus_run(pya.Point(nm(x), nm(y + 1.0)), landing(x0, frame.lifted(BLOCK), tower), bus)
        print("loop d_%s: %.1f um" % (name, total))

# Block the kit's metal fill over the whole core
bound = top.bbox()
grid = 5
bound = pya.Box(bound.left // grid * grid, bound.bottom // grid * grid,
                -(-bound.right // grid) * grid, -(-bound.top // grid) * grid)
top.shapes(layout.layer(*NO_METAL_FILL)).insert(bound)

layout.write(out_path)
print("wrote", out_path)
