# ----------------------------------------------------------------
# gain_dac.py
# Gain array and its VNG generator
# ----------------------------------------------------------------
# Run as: klayout -zz -r layout/gain_dac.py [-rd output=PATH]
# with KLAYOUT_PATH set to the kit's klayout folder. The output path
# may also come from GAIN_DAC_GDS.
import os

import pya

# ---------------------------------------------------------------- output
OUTPUT = globals().get("output") or os.environ.get("GAIN_DAC_GDS") or "build/layout/gain_dac.gds"

# ---------------------------------------------------------------- sizes (um)
UNIT_W      = 2.0     # gain unit finger width
UNIT_L      = 4.0     # gain unit finger length
MIRROR_W    = 4.0     # generator PMOS finger width
SWITCH_L    = 0.13
GAP         = 0.62    # diffusion gap between pieces in a row
ROW_PITCH   = 7.2     # unit centre to unit centre between rows
TRACK_FIRST = 1.15    # first track centre below a row
TRACK_PITCH = 0.55
TRACK_H     = 0.30
BUS_W       = 0.44
WIRE        = 0.30
BAND_GAP    = 2.0     # between switch bands
WELL_SPACE  = 1.8     # NMOS diffusion to the generator's n-well tap
GENERATOR_DROP = 5.6  # array's lowest poly to the mirror's gate line

# ---------------------------------------------------------------- array plan
# Pieces of each row from left to right, as (fingers, net). Every net's
# centroid falls on the centre single of row 0. VNG is the generator's
# eight-unit diode, whose gates share the gain units' line.
DUMMY = "VSS"
ROWS = {
     1: [(4, "TAIL4"), (2, "VNG"), (1, "TAIL1"), (1, DUMMY), (1, DUMMY), (2, "VNG"), (4, "TAIL4")],
     0: [(4, "TAIL3"), (2, "TAIL2"), (1, DUMMY), (1, "TAIL0"), (1, DUMMY), (2, "TAIL2"), (4, "TAIL3")],
    -1: [(4, "TAIL4"), (2, "VNG"), (1, DUMMY), (1, DUMMY), (1, "TAIL1"), (2, "VNG"), (4, "TAIL4")],
}
DUMMY_ROWS = (2, -2)
TRACKS = ["VSS", "VNG", "TAIL4", "TAIL3", "TAIL2", "TAIL1", "TAIL0"]

# Switch bands from top to bottom: (tail, finger width, code bit).
# Widths are 0.5 um a unit, as in the code DAC.
SWITCHES = [("TAIL4", 8.0, 4), ("TAIL3", 4.0, 3), ("TAIL2", 2.0, 2), ("TAIL1", 1.0, 1), ("TAIL0", 0.5, 0)]
BUSES = ["TAIL4", "TAIL3", "TAIL2", "TAIL1", "TAIL0"]

# ---------------------------------------------------------------- generator plan
# Mirror pieces from left to right, as (fingers, drain net). The diode
# VPG sits beside the one-finger output, and the outputs of 2 and 4
# fingers are split about it.
VDD_DUMMY = "VDD"
MIRROR = [(1, VDD_DUMMY), (2, "GS2"), (1, "GS1"), (1, "VPG"), (1, "GS0"), (1, "GS1"), (2, "GS2"), (1, VDD_DUMMY)]
GAIN_SWITCHES = [("GS0", 1.0, 0), ("GS1", 2.0, 1), ("GS2", 4.0, 2)]
GENERATOR_TRACKS = ["VSS", "VDD", "VPG", "GS0", "GS1", "GS2", "VNG"]

# ---------------------------------------------------------------- layout and layers
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gain_dac")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def fail(message):
    # KLayout exits with status 0 on SystemExit, so stop with an error.
    raise RuntimeError(f"gain_dac: {message}")


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.DText(text, x, y))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y, metal2=0.42):
    square("via1", x, y, 0.19)
    box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
    if metal2:
        square("metal2", x, y, metal2)


def via2(x, y, metal2=0.42):
    square("via2", x, y, 0.19)
    square("metal3", x, y, 0.42)
    if metal2:
        square("metal2", x, y, metal2)


def narrow_stack(x, y):
    """Via1 to via3 on one spot, with pads 0.2 um wide to pass between columns."""
    square("via1", x, y, 0.19)
    box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
    for metal, via in (("metal2", "via2"), ("metal3", "via3")):
        box(metal, x - 0.10, y - 0.38, x + 0.10, y + 0.38)
        square(via, x, y, 0.19)
    square("metal4", x, y, 0.42)


def poly_contact(x, y):
    """Poly pad with one contact and its metal1 pad, centred at (x, y)."""
    square("poly", x, y, 0.30)
    square("cont", x, y, 0.16)
    box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def hwire(layer, x1, x2, y, width=WIRE):
    box(layer, min(x1, x2) - 0.21, y - width / 2, max(x1, x2) + 0.21, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    box(layer, x - width / 2, min(y1, y2) - 0.21, x + width / 2, max(y1, y2) + 0.21)


def tap_contacts(x1, y1, x2, y2):
    count_x = int((x2 - x1 - 0.3) / 0.5) + 1
    count_y = int((y2 - y1 - 0.3) / 0.5) + 1
    for i in range(count_x):
        for j in range(count_y):
            cx = (x1 + x2) / 2 + (i - (count_x - 1) / 2) * 0.5
            cy = (y1 + y2) / 2 + (j - (count_y - 1) / 2) * 0.5
            square("cont", cx, cy, 0.16)


# ---------------------------------------------------------------- devices
class Device:
    """A placed PCell transistor. Columns and gates are centre x values."""

    def __init__(self, kind, width, length, fingers, x, y):
        params = {"w": f"{width * fingers:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.implant = cell.dbbox_per_layer(index["psd"]).moved(x, y)
        pitch = length + 0.38
        self.x, self.y, self.width, self.length = x, y, width, length
        self.columns = [x + 0.15 + pitch * n for n in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + pitch * n for n in range(fingers)]
        self.right = x + 0.3 + pitch * fingers
        self.top = y + width


def piece_width(fingers, length=UNIT_L):
    return 0.3 + fingers * (length + 0.38)


def piece_nets(fingers, net, side, supply, dummy):
    """Diffusion nets of a piece: outer columns on the supply, singles open to the centre."""
    if net == dummy:
        return [supply] * (fingers + 1)
    if fingers == 1:
        return [net, supply] if side > 0 else [supply, net]
    return [net if n % 2 else supply for n in range(fingers + 1)]


def dummy_gate(device, base):
    """Gate bar below a dummy, tied to its own columns."""
    box("poly", device.gates[0] - device.length / 2, base - 0.62, device.gates[-1] + device.length / 2, base - 0.18)
    for gate in device.gates:
        square("cont", gate, base - 0.40, 0.16)
    box("metal1", device.columns[0] - 0.08, base - 0.53, device.columns[-1] + 0.08, base - 0.27)


def gate_bar(device, base):
    """Gate bar above a device, contacted at every finger."""
    box("poly", device.gates[0] - device.length / 2, base + device.width + 0.18,
        device.gates[-1] + device.length / 2, base + device.width + 0.62)
    for gate in device.gates:
        square("cont", gate, base + device.width + 0.40, 0.16)


# ---------------------------------------------------------------- array rows
full_rows = {row: [(1, DUMMY)] + pieces + [(1, DUMMY)] for row, pieces in ROWS.items()}
template = [fingers for fingers, _ in full_rows[0]]
for row in DUMMY_ROWS:
    full_rows[row] = [(fingers, DUMMY) for fingers in template]

row_width = sum(piece_width(fingers) for fingers in template) + GAP * (len(template) - 1)
half = row_width / 2
centre_piece = len(template) // 2


def row_base(row):
    return row * ROW_PITCH - UNIT_W / 2


def track_y(row, net):
    nets = [name for name in TRACKS if name in {net for _, net in ROWS[row]} | {"VSS"}]
    return row_base(row) - TRACK_FIRST - TRACK_PITCH * nets.index(net)


vng_x = -half - 1.2
bus_x = {net: half + 3.4 + 1.0 * n for n, net in enumerate(BUSES)}
tail_spans = {net: [] for net in BUSES}
vng_rows = []
fingers_at = {net: [] for net in BUSES + ["VNG"]}
ring_left, ring_right = -half - 2.2, half + 1.6
ring_width = 0.62
track_ends = []

for row, pieces in sorted(full_rows.items()):
    base = row_base(row)
    x = -half
    extent = {}
    for position, (fingers, net) in enumerate(pieces):
        device = Device("nmos", UNIT_W, UNIT_L, fingers, x, base)
        nets = piece_nets(fingers, net, position - centre_piece, "VSS", DUMMY)

        # gate bar, VNG on top and dummies tied to VSS below
        if net == DUMMY:
            dummy_gate(device, base)
        else:
            gate_bar(device, base)
            for gate in device.gates:
                fingers_at[net].append((gate, base + UNIT_W / 2))
            extent["gate_right"] = device.right

        # source and drain columns down to their tracks
        if row in ROWS:
            for column, column_net in zip(device.columns, nets):
                target = track_y(row, column_net)
                box("metal1", column - 0.08, base, column + 0.08, target - 0.1)
                via1(column, target, metal2=0)
                extent.setdefault(column_net, column)
                extent[column_net + "_right"] = column
        else:
            for column in device.columns:
                box("metal1", column - 0.08, base, column + 0.08, base - 0.4)
        x = device.right + GAP

    if row in ROWS:
        # VNG line over the gate bars
        box("metal1", vng_x - 0.2, base + UNIT_W + 0.27, extent["gate_right"], base + UNIT_W + 0.53)
        vng_rows.append(base + UNIT_W + 0.40)

        # tracks: VSS to the ring on both sides, the diode to the VNG bus,
        # tails out to their buses
        for net in {net for _, net in ROWS[row]} | {"VSS"}:
            y = track_y(row, net)
            if net == "VSS":
                track_ends.append(y)
            elif net == "VNG":
                box("metal2", vng_x - 0.21, y - TRACK_H / 2, extent["VNG_right"] + 0.21, y + TRACK_H / 2)
                via2(vng_x, y, metal2=0)
                vng_rows.append(y)
            else:
                box("metal2", extent[net] - 0.21, y - TRACK_H / 2, bus_x[net] + 0.21, y + TRACK_H / 2)
                via2(bus_x[net], y, metal2=0)
                tail_spans[net].append(y)

# centroid check
for net, places in fingers_at.items():
    x_mean = sum(x for x, _ in places) / len(places)
    y_mean = sum(y for _, y in places) / len(places)
    if abs(x_mean) > 1e-3 or abs(y_mean) > 1e-3:
        fail(f"the centroid of {net} is at ({x_mean:.3f}, {y_mean:.3f}), not at the centre")

# VNG line ends on the bus
for row in ROWS:
    y = row_base(row) + UNIT_W + 0.40
    via1(vng_x, y)
    via2(vng_x, y)

# ---------------------------------------------------------------- generator
# The PMOS mirror and its series switches sit in one n-well below the
# array, with the VNM reference to their left. Their tracks run below
# them, as in the array.
array_bottom = row_base(-2) - 0.62
mirror_base = array_bottom - GENERATOR_DROP - MIRROR_W - 0.40


def generator_track(net):
    return mirror_base - TRACK_FIRST - TRACK_PITCH * GENERATOR_TRACKS.index(net)


generator_low = generator_track(GENERATOR_TRACKS[-1])
spans = {net: [] for net in GENERATOR_TRACKS}

# VNM reference, one unit
reference = Device("nmos", UNIT_W, UNIT_L, 1, -half, mirror_base)
gate_bar(reference, mirror_base)
vnm_y = mirror_base + UNIT_W + 0.40
box("metal1", reference.columns[0] - 0.08, vnm_y - 0.13, reference.right, vnm_y + 0.13)
label("metal1", "VNM", reference.columns[0], vnm_y)
for column, net in zip(reference.columns, ("VSS", "VPG")):
    spans[net].append(column)

# n-well tap at the mirror's left end
tap_left = reference.right + WELL_SPACE
box("activ", tap_left, mirror_base, tap_left + 0.4, mirror_base + MIRROR_W)
box("metal1", tap_left, mirror_base, tap_left + 0.4, mirror_base + MIRROR_W)
tap_contacts(tap_left, mirror_base, tap_left + 0.4, mirror_base + MIRROR_W)
spans["VDD"].append(tap_left + 0.2)

# mirror
mirror_centre = len(MIRROR) // 2
x = tap_left + 1.4
gate_left = gate_right = None
implant = pya.DBox()
for position, (fingers, net) in enumerate(MIRROR):
    device = Device("pmos", MIRROR_W, UNIT_L, fingers, x, mirror_base)
    implant += device.implant
    side = 1 if position >= mirror_centre else -1
    nets = piece_nets(fingers, net, side, "VDD", VDD_DUMMY)
    if net == VDD_DUMMY:
        dummy_gate(device, mirror_base)
    else:
        gate_bar(device, mirror_base)
        gate_left = device.gates[0] if gate_left is None else gate_left
        gate_right = device.right
    for column, column_net in zip(device.columns, nets):
        spans[column_net].append(column)
        if net == "VPG" and column_net == "VPG":
            # diode: drain up to the gate line
            box("metal1", column - 0.08, device.top - 0.2, column + 0.08, device.top + 0.5)
    x = device.right + GAP
mirror_right = x - GAP

vpg_y = mirror_base + MIRROR_W + 0.40
box("metal1", gate_left - UNIT_L / 2, vpg_y - 0.13, gate_right, vpg_y + 0.13)

# The gaps between mirror pieces are narrower than the pSD space, so
# one implant covers the row.
box("psd", implant.left, implant.bottom, implant.right, implant.top)

# series switches, drain on VNG, gate pad above
switch_pads = {}
x = mirror_right + 1.6
for net, width, bit in GAIN_SWITCHES:
    device = Device("pmos", width, SWITCH_L, 1, x, mirror_base)
    spans[net].append(device.columns[0])
    spans["VNG"].append(device.columns[1])
    gate = device.gates[0]
    box("poly", gate - 0.065, device.top, gate + 0.065, device.top + 0.4)
    pad_y = device.top + 0.46
    poly_contact(gate, pad_y)
    via1(gate, pad_y)
    via2(gate, pad_y)
    switch_pads[bit] = (gate, pad_y)
    x = device.right + 2.0
generator_right = x - 2.0

# Well tie along the top of mirror and switches, joined to the left tap,
# so that every PMOS lies within the latch-up distance of a tie.
tie_low = vpg_y + 0.8
box("activ", tap_left, tie_low, generator_right + 0.4, tie_low + 0.4)
box("metal1", tap_left, tie_low, generator_right + 0.4, tie_low + 0.4)
box("activ", tap_left, mirror_base, tap_left + 0.4, tie_low)
box("metal1", tap_left, mirror_base, tap_left + 0.4, tie_low)
tap_contacts(tap_left, tie_low, generator_right + 0.4, tie_low + 0.4)
box("nwell", tap_left - 0.6, mirror_base - 0.9, generator_right + 1.0, tie_low + 0.9)

# columns down to the generator tracks
y_of = {net: generator_track(net) for net in GENERATOR_TRACKS}
for net, columns in spans.items():
    for column in columns:
        box("metal1", column - 0.08, mirror_base, column + 0.08, y_of[net] - 0.1)
        via1(column, y_of[net], metal2=0)

# generator tracks: VSS to the ring, VNG to its bus, VDD out to the inverters' line
hwire("metal2", ring_left - ring_width / 2, max(spans["VSS"]), y_of["VSS"], TRACK_H)
via1(ring_left - ring_width / 2, y_of["VSS"], metal2=0)
hwire("metal2", vng_x, max(spans["VNG"]), y_of["VNG"], TRACK_H)
via2(vng_x, y_of["VNG"], metal2=0)
vng_rows.append(y_of["VNG"])
for net in ("VPG", "GS0", "GS1", "GS2"):
    hwire("metal2", min(spans[net]), max(spans[net]), y_of[net], TRACK_H)

# VNG bus
box("metal3", vng_x - BUS_W / 2, min(vng_rows) - 0.21, vng_x + BUS_W / 2, max(vng_rows) + 0.21)
label("metal3", "VNG", vng_x, max(vng_rows))

# ---------------------------------------------------------------- switch column
switch_x = bus_x[BUSES[-1]] + 1.8
column_l, column_m, column_r = switch_x + 0.15, switch_x + 0.66, switch_x + 1.17
gate_1, gate_2 = switch_x + 0.405, switch_x + 0.915
vstarve_x = switch_x - 0.8
vdd_x = switch_x + 2.0
inverter_n = switch_x + 3.2
inverter_p = inverter_n + 2.2
vss_inverter = inverter_n + 0.15
vdd_inverter = inverter_p + 0.66

total = sum(width for _, width, _ in SWITCHES) + BAND_GAP * (len(SWITCHES) - 1)
y0 = total / 2
bands, inverter_bases = [], []
for tail, width, bit in SWITCHES:
    y0 -= width
    bands.append((tail, width, bit, y0))
    y0 -= BAND_GAP


def inverter(base, code, code_bar, name):
    """Complement inverter beside the switch column; returns the output's x."""
    nmos = Device("nmos", 0.3, SWITCH_L, 1, inverter_n, base)
    pmos = Device("pmos", 0.6, SWITCH_L, 1, inverter_p, base)
    box("poly", nmos.gates[0] - 0.065, base + 0.3, nmos.gates[0] + 0.065, code)
    box("poly", pmos.gates[0] - 0.065, base + 0.6, pmos.gates[0] + 0.065, code)
    box("poly", nmos.gates[0] - 0.065, code - 0.15, pmos.gates[0] + 0.065, code + 0.15)
    contact_x = (nmos.right + inverter_p) / 2
    poly_contact(contact_x, code)
    box("metal1", contact_x - 0.4, code - 0.13, contact_x + 0.4, code + 0.13)
    label("metal1", name, contact_x, code)

    box("metal1", nmos.columns[1] - 0.08, base, nmos.columns[1] + 0.08, code_bar)
    box("metal1", pmos.columns[0] - 0.08, base, pmos.columns[0] + 0.08, code_bar)

    via1(nmos.columns[0], base + 0.15)
    via2(nmos.columns[0], base + 0.15)
    via1(pmos.columns[1], base + 0.30)
    via2(pmos.columns[1], base + 0.30)
    inverter_bases.append(base)
    return contact_x, nmos, pmos


# Tails reach the switches on metal4, since the array's tracks pass
# under the buses on metal2 at any height.
for tail, width, bit, y in bands:
    middle = y + width / 2
    Device("nmos", width, SWITCH_L, 2, switch_x, y)

    # tail from its bus
    square("via3", bus_x[tail], middle, 0.19)
    square("metal3", bus_x[tail], middle, 0.42)
    box("metal4", bus_x[tail] - 0.21, middle - 0.21, column_m + 0.21, middle + 0.21)
    narrow_stack(column_m, middle)
    tail_spans[tail].append(middle)

    # VSTARVE below the device
    box("metal1", column_l - 0.08, y, column_l + 0.08, y - 0.6)
    via1(column_l, y - 0.6)
    box("metal2", vstarve_x - 0.21, y - 0.81, column_l, y - 0.39)
    via2(vstarve_x, y - 0.6)

    # gate pads: the steering gate above, the dump gate below
    box("poly", gate_1 - 0.065, y + width, gate_1 + 0.065, y + width + 0.4)
    poly_contact(gate_1, y + width + 0.46)
    via1(column_r, middle, metal2=0)
    box("metal2", column_r - 0.10, middle - 0.15, vdd_x + 0.21, middle + 0.15)
    via2(vdd_x, middle)
    box("poly", gate_2 - 0.065, y, gate_2 + 0.065, y - 0.4)
    poly_contact(gate_2, y - 0.46)

    # inverter, input level with the steering gate pad
    code, code_bar = y + width + 0.46, y - 0.46
    base = y + max(width - 0.49, 0.0)
    contact_x, nmos, pmos = inverter(base, code, code_bar, f"CODE{bit}")
    box("metal1", gate_1, code - 0.13, contact_x, code + 0.13)
    box("metal1", gate_2 - 0.13, code_bar - 0.13, pmos.columns[0] + 0.08, code_bar + 0.13)

# Gain inverters below the generator's tracks. Each output runs left on
# metal2 and up on metal3 to its series switch's gate pad.
gain_low = None
for number, (_, _, bit) in enumerate(GAIN_SWITCHES):
    base = generator_low - 1.6 - 2.4 * number
    code, code_bar = base + 0.95, base - 0.46
    contact_x, nmos, pmos = inverter(base, code, code_bar, f"GAIN{bit}")
    box("metal1", nmos.columns[1] - 0.08, code_bar - 0.13, pmos.columns[0] + 0.08, code_bar + 0.13)
    via1(nmos.columns[1], code_bar, metal2=0)
    pad_x, pad_y = switch_pads[bit]
    hwire("metal2", pad_x, nmos.columns[1], code_bar)
    via2(pad_x, code_bar)
    vwire("metal3", pad_x, code_bar, pad_y)
    gain_low = code_bar

# ---------------------------------------------------------------- substrate ring
ring_inner = (ring_left, gain_low - 1.2, ring_right, row_base(2) + UNIT_W + 1.2)
left, bottom, right, upper = ring_inner
outer = (left - ring_width, bottom - ring_width, right + ring_width, upper + ring_width)
for x1, y1, x2, y2 in [(outer[0], outer[1], outer[2], bottom), (outer[0], upper, outer[2], outer[3]),
                       (outer[0], bottom, left, upper), (right, bottom, outer[2], upper)]:
    box("activ", x1, y1, x2, y2)
    box("metal1", x1, y1, x2, y2)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    tap_contacts(x1, y1, x2, y2)
label("metal1", "VSS", outer[0] + 0.31, 0.0)

# tie between the array and the generator, for the latch-up distance
split = (left, row_base(-2) - 1.6 - ring_width, right, row_base(-2) - 1.6)
box("activ", *split)
box("metal1", *split)
box("psd", split[0] - 0.1, split[1] - 0.1, split[2] + 0.1, split[3] + 0.1)
tap_contacts(*split)

# array VSS tracks across the ring
for y in track_ends:
    box("metal2", outer[0], y - TRACK_H / 2, outer[2], y + TRACK_H / 2)
    via1(left - ring_width / 2, y, metal2=0)
    via1(right + ring_width / 2, y, metal2=0)

# dummy rows tied to the ring
for row in DUMMY_ROWS:
    base = row_base(row)
    box("metal1", outer[0], base - 0.53, outer[2], base - 0.27)

# ---------------------------------------------------------------- supply lines
low, high = bands[-1][3] - 1.0, bands[0][3] + bands[0][1] + 1.2
inverter_low = gain_low - 0.6
box("metal3", vstarve_x - BUS_W / 2, low, vstarve_x + BUS_W / 2, high - 0.6)
box("metal3", vdd_x - BUS_W / 2, low, vdd_x + BUS_W / 2, high + 0.21)
box("metal3", vdd_inverter - BUS_W / 2, inverter_low, vdd_inverter + BUS_W / 2, high + 0.21)
box("metal3", vss_inverter - BUS_W / 2, outer[1] + 0.1, vss_inverter + BUS_W / 2, high - 0.6)
label("metal3", "VSTARVE", vstarve_x, 0.0)
label("metal3", "VDD", vdd_x, high - 0.3)

box("metal2", vdd_x - 0.21, high - 0.21, vdd_inverter + 0.21, high + 0.21)
via2(vdd_x, high)
via2(vdd_inverter, high)

vss_route = outer[1] + ring_width / 2
box("metal2", outer[2] - 0.31, vss_route - 0.21, vss_inverter + 0.21, vss_route + 0.21)
via2(vss_inverter, vss_route)
via1(outer[2] - 0.31, vss_route)

# generator VDD track to the inverters' line
hwire("metal2", min(spans["VDD"]), vdd_inverter, y_of["VDD"], TRACK_H)
via2(vdd_inverter, y_of["VDD"], metal2=0)

# n-well and its tap for the inverter PMOS
tap_x = inverter_p + 1.6
box("nwell", inverter_p - 0.5, inverter_low, tap_x + 0.9, high - 0.6)
box("activ", tap_x, inverter_low + 0.5, tap_x + 0.4, high - 1.1)
box("metal1", tap_x, inverter_low + 0.5, tap_x + 0.4, high - 1.1)
for n in range(int((high - inverter_low - 1.9) / 0.5)):
    square("cont", tap_x + 0.2, inverter_low + 0.8 + 0.5 * n, 0.16)
for base in inverter_bases:
    box("metal1", vdd_inverter, base + 0.17, tap_x + 0.2, base + 0.43)

# tail buses
for net, spans_y in tail_spans.items():
    box("metal3", bus_x[net] - BUS_W / 2, min(spans_y) - 0.21, bus_x[net] + BUS_W / 2, max(spans_y) + 0.21)
    label("metal3", net, bus_x[net], min(spans_y))

# ---------------------------------------------------------------- write
folder = os.path.dirname(OUTPUT)
if folder:
    os.makedirs(folder, exist_ok=True)
layout.write(OUTPUT)
print(f"gain_dac: wrote {OUTPUT}")
