# ----------------------------------------------------------------
# code_dac.py
# Common-centroid layout of the five-bit code DAC
# ----------------------------------------------------------------
# Run as: klayout -zz -r layout/code_dac.py [-rd output=PATH]
# with KLAYOUT_PATH set to the kit's klayout folder. The output path
# may also come from CODE_DAC_GDS.
import os

import pya

# ---------------------------------------------------------------- output
OUTPUT = globals().get("output") or os.environ.get("CODE_DAC_GDS") or "build/layout/code_dac.gds"

# ---------------------------------------------------------------- sizes (um)
UNIT_W      = 2.0     # current source finger width
UNIT_L      = 4.0     # current source finger length
SWITCH_L    = 0.13
GAP         = 0.62    # diffusion gap between pieces in a row
ROW_PITCH   = 7.2     # unit centre to unit centre between rows
TRACK_FIRST = 1.15    # first track centre below a row
TRACK_PITCH = 0.55
TRACK_H     = 0.30
BUS_W       = 0.44
BAND_GAP    = 2.0     # between switch bands

# ---------------------------------------------------------------- array plan
# Pieces of each row from left to right, as (fingers, net). Every weight's
# centroid falls on the centre single of row 0. The base's odd three units
# sit at (+1, +1), (-1, 0) and (0, -1) in piece columns, which sum to zero.
DUMMY = "VSS"
ROWS = {
     1: [(4, "TAIL3"), (2, "TAIL2"), (1, "TAIL1"), (1, DUMMY), (1, "BASE"), (2, "BASE"), (4, "TAIL4")],
     0: [(4, "TAIL4"), (2, "BASE"), (1, "BASE"), (1, "TAIL0"), (1, DUMMY), (2, "BASE"), (4, "TAIL4")],
    -1: [(4, "TAIL4"), (2, "BASE"), (1, DUMMY), (1, "BASE"), (1, "TAIL1"), (2, "TAIL2"), (4, "TAIL3")],
}
DUMMY_ROWS = (2, -2)
TRACKS = ["VSS", "BASE", "TAIL4", "TAIL3", "TAIL2", "TAIL1", "TAIL0"]

# Switch bands from top to bottom: (tail, finger width, code bit).
# Widths are 0.5 um a unit, so every switch drops the same voltage.
SWITCHES = [("TAIL4", 8.0, 4), ("TAIL3", 4.0, 3), ("BASE", 5.5, None),
            ("TAIL2", 2.0, 2), ("TAIL1", 1.0, 1), ("TAIL0", 0.5, 0)]
BUSES = ["BASE", "TAIL4", "TAIL3", "TAIL2", "TAIL1", "TAIL0"]

# ---------------------------------------------------------------- layout and layers
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("code_dac")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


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


# ---------------------------------------------------------------- devices
class Device:
    """A placed PCell transistor. Columns and gates are centre x values."""

    def __init__(self, kind, width, length, fingers, x, y):
        params = {"w": f"{width * fingers:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        pitch = length + 0.38
        self.x, self.y, self.width, self.length = x, y, width, length
        self.columns = [x + 0.15 + pitch * n for n in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + pitch * n for n in range(fingers)]
        self.right = x + 0.3 + pitch * fingers
        self.top = y + width


def piece_width(fingers, length=UNIT_L):
    return 0.3 + fingers * (length + 0.38)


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


vnm_x = -half - 1.2
ring_inner = (-half - 2.2, row_base(-2) - 1.6, half + 1.6, row_base(2) + UNIT_W + 1.2)
ring_width = 0.62
bus_x = {net: half + 3.4 + 1.0 * n for n, net in enumerate(BUSES)}
tail_spans = {net: [] for net in BUSES}
vnm_rows = []
fingers_at = {net: [] for net in BUSES}

for row, pieces in sorted(full_rows.items()):
    base = row_base(row)
    x = -half
    extent = {}
    for position, (fingers, net) in enumerate(pieces):
        device = Device("nmos", UNIT_W, UNIT_L, fingers, x, base)
        side = position - centre_piece
        if net == DUMMY:
            nets = [DUMMY] * (fingers + 1)
        elif fingers == 1:
            nets = [net, "VSS"] if side > 0 else ["VSS", net]
        else:
            nets = [net if n % 2 else "VSS" for n in range(fingers + 1)]

        # gate bar, VNM on top and dummies tied to VSS below
        if net == DUMMY:
            box("poly", device.gates[0] - UNIT_L / 2, base - 0.62, device.gates[-1] + UNIT_L / 2, base - 0.18)
            for gate in device.gates:
                square("cont", gate, base - 0.40, 0.16)
            box("metal1", device.columns[0] - 0.08, base - 0.53, device.columns[-1] + 0.08, base - 0.27)
        else:
            box("poly", device.gates[0] - UNIT_L / 2, base + UNIT_W + 0.18, device.gates[-1] + UNIT_L / 2, base + UNIT_W + 0.62)
            for gate in device.gates:
                square("cont", gate, base + UNIT_W + 0.40, 0.16)
                fingers_at[net].append((gate, base + UNIT_W / 2))
            extent["vnm_right"] = device.right

        # source and drain columns down to their tracks
        if row in ROWS:
            for column, column_net in zip(device.columns, nets):
                target = track_y(row, column_net)
                box("metal1", column - 0.08, base, column + 0.08, target - 0.1)
                via1(column, target, metal2=0)
                extent.setdefault(column_net, column)
        else:
            for column in device.columns:
                box("metal1", column - 0.08, base, column + 0.08, base - 0.4)
        x = device.right + GAP

    if row in ROWS:
        # VNM line over the gate bars
        box("metal1", vnm_x - 0.2, base + UNIT_W + 0.27, extent["vnm_right"], base + UNIT_W + 0.53)
        vnm_rows.append(base + UNIT_W + 0.40)

        # tracks: VSS to the ring on both sides, tails out to their buses
        for net in {net for _, net in ROWS[row]} | {"VSS"}:
            y = track_y(row, net)
            if net == "VSS":
                box("metal2", ring_inner[0] - ring_width, y - TRACK_H / 2, ring_inner[2] + ring_width, y + TRACK_H / 2)
                via1(ring_inner[0] - ring_width / 2, y, metal2=0)
                via1(ring_inner[2] + ring_width / 2, y, metal2=0)
            else:
                box("metal2", extent[net] - 0.21, y - TRACK_H / 2, bus_x[net] + 0.21, y + TRACK_H / 2)
                via2(bus_x[net], y, metal2=0)
                tail_spans[net].append(y)
    else:
        # dummy row tied to the ring
        box("metal1", ring_inner[0] - ring_width, base - 0.53, ring_inner[2] + ring_width, base - 0.27)

# centroid check
for net, places in fingers_at.items():
    x_mean = sum(x for x, _ in places) / len(places)
    y_mean = sum(y for _, y in places) / len(places)
    if abs(x_mean) > 1e-3 or abs(y_mean) > 1e-3:
        raise RuntimeError(f"code_dac: the centroid of {net} is at ({x_mean:.3f}, {y_mean:.3f}), not at the centre")

# VNM bus
for y in vnm_rows:
    via1(vnm_x, y)
    via2(vnm_x, y)
box("metal3", vnm_x - BUS_W / 2, min(vnm_rows) - 0.21, vnm_x + BUS_W / 2, max(vnm_rows) + 0.21)
label("metal3", "VNM", vnm_x, max(vnm_rows))

# ---------------------------------------------------------------- substrate ring
left, bottom, right, upper = ring_inner
outer = (left - ring_width, bottom - ring_width, right + ring_width, upper + ring_width)
for x1, y1, x2, y2 in [(outer[0], outer[1], outer[2], bottom), (outer[0], upper, outer[2], outer[3]),
                       (outer[0], bottom, left, upper), (right, bottom, outer[2], upper)]:
    box("activ", x1, y1, x2, y2)
    box("metal1", x1, y1, x2, y2)
    box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    count_x = int((x2 - x1 - 0.3) / 0.5) + 1
    count_y = int((y2 - y1 - 0.3) / 0.5) + 1
    for i in range(count_x):
        for j in range(count_y):
            cx = (x1 + x2) / 2 + (i - (count_x - 1) / 2) * 0.5
            cy = (y1 + y2) / 2 + (j - (count_y - 1) / 2) * 0.5
            square("cont", cx, cy, 0.16)
label("metal1", "VSS", outer[0] + 0.31, 0.0)

# ---------------------------------------------------------------- switches and inverters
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

# Tails reach the switches on metal4, since the array's tracks pass
# under the buses on metal2 at any height.
for tail, width, bit, y in bands:
    middle = y + width / 2
    fingers = 1 if bit is None else 2
    Device("nmos", width, SWITCH_L, fingers, switch_x, y)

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
    if bit is None:
        box("metal1", gate_1, y + width + 0.33, vdd_x, y + width + 0.59)
        via1(vdd_x, y + width + 0.46)
        via2(vdd_x, y + width + 0.46)
        continue

    via1(column_r, middle, metal2=0)
    box("metal2", column_r - 0.10, middle - 0.15, vdd_x + 0.21, middle + 0.15)
    via2(vdd_x, middle)
    box("poly", gate_2 - 0.065, y, gate_2 + 0.065, y - 0.4)
    poly_contact(gate_2, y - 0.46)

    # inverter, input level with the steering gate pad
    code, code_bar = y + width + 0.46, y - 0.46
    base = y + max(width - 0.49, 0.0)
    nmos = Device("nmos", 0.3, SWITCH_L, 1, inverter_n, base)
    pmos = Device("pmos", 0.6, SWITCH_L, 1, inverter_p, base)
    box("poly", nmos.gates[0] - 0.065, base + 0.3, nmos.gates[0] + 0.065, code)
    box("poly", pmos.gates[0] - 0.065, base + 0.6, pmos.gates[0] + 0.065, code)
    box("poly", nmos.gates[0] - 0.065, code - 0.15, pmos.gates[0] + 0.065, code + 0.15)
    contact_x = (nmos.right + inverter_p) / 2
    poly_contact(contact_x, code)
    box("metal1", gate_1, code - 0.13, contact_x, code + 0.13)
    label("metal1", f"CODE{bit}", contact_x, code)

    # inverter output to the dump gate
    box("metal1", nmos.columns[1] - 0.08, base, nmos.columns[1] + 0.08, code_bar)
    box("metal1", pmos.columns[0] - 0.08, base, pmos.columns[0] + 0.08, code_bar)
    box("metal1", gate_2 - 0.13, code_bar - 0.13, pmos.columns[0] + 0.08, code_bar + 0.13)

    # inverter supplies
    via1(nmos.columns[0], base + 0.15)
    via2(nmos.columns[0], base + 0.15)
    via1(pmos.columns[1], base + 0.30)
    via2(pmos.columns[1], base + 0.30)
    inverter_bases.append(base)

# supply lines of the switch column and the inverters
low, high = bands[-1][3] - 1.0, bands[0][3] + bands[0][1] + 1.2
box("metal3", vstarve_x - BUS_W / 2, low, vstarve_x + BUS_W / 2, high - 0.6)
box("metal3", vdd_x - BUS_W / 2, low, vdd_x + BUS_W / 2, high + 0.21)
box("metal3", vdd_inverter - BUS_W / 2, low, vdd_inverter + BUS_W / 2, high + 0.21)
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

# n-well and its tap for the inverter PMOS
tap_x = inverter_p + 1.6
box("nwell", inverter_p - 0.5, low, tap_x + 0.9, high - 0.6)
box("activ", tap_x, low + 0.5, tap_x + 0.4, high - 1.1)
box("metal1", tap_x, low + 0.5, tap_x + 0.4, high - 1.1)
for n in range(int((high - low - 1.9) / 0.5)):
    square("cont", tap_x + 0.2, low + 0.8 + 0.5 * n, 0.16)
for base in inverter_bases:
    box("metal1", vdd_inverter, base + 0.17, tap_x + 0.2, base + 0.43)

# tail buses
for net, spans in tail_spans.items():
    box("metal3", bus_x[net] - BUS_W / 2, min(spans) - 0.21, bus_x[net] + BUS_W / 2, max(spans) + 0.21)

# ---------------------------------------------------------------- write
folder = os.path.dirname(OUTPUT)
if folder:
    os.makedirs(folder, exist_ok=True)
layout.write(OUTPUT)
print(f"code_dac: wrote {OUTPUT}")
