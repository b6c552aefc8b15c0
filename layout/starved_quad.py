# ----------------------------------------------------------------
# starved_quad.py
# Interleaved starved cells of the chain and the ring
# ----------------------------------------------------------------
# Run as: klayout -zz -r layout/starved_quad.py [-rd output=PATH]
# with KLAYOUT_PATH set to the kit's klayout folder. The output path
# may also come from STARVED_QUAD_GDS.
import os

import pya

OUTPUT = globals().get("output") or os.environ.get("STARVED_QUAD_GDS") or "build/layout/starved_quad.gds"

# ---------------------------------------------------------------- device sizes
# Each device of the cell netlist: total width and length in um, fingers.
SIZES = {
    #        kind    width  length fingers
    "XMS":  ("pmos", 62.4, 0.70, 8),
    "XMSW": ("pmos", 36.4, 0.13, 4),
    "XMPD": ("nmos",  8.0, 0.13, 2),
    "XMRN": ("nmos",  1.0, 0.13, 1),
    "XMRP": ("pmos",  1.0, 0.13, 1),
    "XMRM": ("pmos",  8.0, 0.13, 2),
    "XMRA": ("nmos",  8.0, 0.13, 2),
    "XMN1": ("nmos",  3.0, 0.13, 1),
    "XMP1": ("pmos",  5.4, 0.13, 2),
    "XMN2": ("nmos",  1.0, 0.13, 1),
    "XMP2": ("pmos",  4.0, 0.13, 1),
    "XMN3": ("nmos", 12.0, 0.13, 4),
    "XMP3": ("pmos",  6.0, 0.13, 2),
    "XMFN": ("nmos",  1.0, 0.13, 1),
    "XMFP": ("pmos",  2.0, 0.13, 1),
}
CAP_W, CAP_L = 6.7, 6.7

# ---------------------------------------------------------------- cells and nets
# Chain and ring alternate, so both paths span the same distance and
# every link runs over two slices.
CELLS = [
    #  instance  input      output     re-arm    trip flag
    ("XCELL1", "IN_B",    "MID_DLY", "REARM1", "FIRE1"),
    ("XCELA",  "RIN_B",   "A_OUT",   "PULSE",  "A_FIRE"),
    ("XCELL2", "MID_DLY", "DLY",     "VSS",    "FIRE2"),
    ("XCELB",  "A_OUT",   "B_OUT",   "VSS",    "B_FIRE"),
]

# Columns of the pair row from left to right: (PMOS, NMOS, net between
# them). Even diffusion columns take the first net of each device, odd
# ones the second. XMRA sits under XMRM but takes its gate from the
# re-arm inverter's poly, because the two gates are REARM and REARMB.
PAIRS = [
    ("XMRP", "XMRN", "REARMB"),
    ("XMRM", "XMRA", None),
    ("XMSW", "XMPD", "RAMP"),
    ("XMP1", "XMN1", "SENSE"),
    ("XMFP", "XMFN", "FIRE"),
    ("XMP2", "XMN2", "SHARP"),
    ("XMP3", "XMN3", "OUT"),
]
COLUMN_NETS = {
    "XMS":  ("VDD",  "MID"),
    "XMSW": ("RAMP", "MID"),    "XMPD": ("VSS", "RAMP"),
    "XMRP": ("VDD",  "REARMB"), "XMRN": ("VSS", "REARMB"),
    "XMRM": ("VDD",  "MID"),    "XMRA": ("VSS", "RAMP"),
    "XMP1": ("VDD",  "SENSE"),  "XMN1": ("VSS", "SENSE"),
    "XMP2": ("VDD",  "SHARP"),  "XMN2": ("VSS", "SHARP"),
    "XMP3": ("VDD",  "OUT"),    "XMN3": ("VSS", "OUT"),
    "XMFP": ("VDD",  "FIRE"),   "XMFN": ("VSS", "FIRE"),
}
GATE_NETS = {"REARMB": ["XMRM"], "RAMP": ["XMP1"], "SENSE": ["XMFP", "XMP2"], "SHARP": ["XMP3"]}
SHARED_BARS = {"XMRA": "XMRN"}
METAL3_LINKS = {"FIRE"}

# ---------------------------------------------------------------- spacing (um)
MARGIN      = 0.6     # slice edge to the nearest diffusion
DEVICE_GAP  = 0.7     # diffusion to diffusion in a row, for the pSD space
LINK_OFFSET = 0.3     # right diffusion edge to the drain link centre
LINK_TO_ROW = 0.6     # drain link centre to the next diffusion
GATE_GAP    = 2.0     # NMOS top to PMOS bottom
WIRE        = 0.30    # metal2 to metal4 wires
TRACK_LOW   = 0.6     # lower link track centre
TRACK_HIGH  = 1.6
RAIL_LOW    = 2.4     # VSS rail bottom
RAIL_H      = 0.9
RAIL_TO_ROW = 0.4     # rail top to the lowest NMOS diffusion
VDD_RAIL_H  = 0.7
PLATE_SPACE = 0.6     # metal5 plate to the ramp landing

# ---------------------------------------------------------------- layout and layers
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("starved_quad")
slice_cell = layout.create_cell("starved_quad_slice")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def fail(message):
    # KLayout exits with status 0 on SystemExit, so stop with an error.
    raise RuntimeError(f"starved_quad: {message}")


def box(layer, x1, y1, x2, y2, cell=slice_cell):
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size, cell=slice_cell):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.DText(text, x, y))


def hwire(layer, x1, x2, y, cell=slice_cell):
    box(layer, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2, cell)


def vwire(layer, x, y1, y2, cell=slice_cell):
    box(layer, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2, cell)


def via1(x, y, pad=True, cell=slice_cell):
    """Via1 on a diffusion column or a contact pad, with a metal2 pad unless a wire covers it."""
    square("via1", x, y, 0.19, cell)
    box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18, cell)
    if pad:
        square("metal2", x, y, 0.42, cell)


def via_up(x, y, lowest, highest, cell=slice_cell):
    """Stacked vias from metal(lowest) to metal(highest), each metal padded."""
    for level in range(lowest, highest):
        square("via1" if level == 1 else f"via{level}", x, y, 0.19, cell)
        lower = f"metal{level}"
        if level == 1:
            box(lower, x - 0.145, y - 0.18, x + 0.145, y + 0.18, cell)
        else:
            square(lower, x, y, 0.42, cell)
    square(f"metal{highest}", x, y, 0.42, cell)


def diffusion_width(name):
    _, _, length, fingers = SIZES[name]
    return 0.3 + fingers * (length + 0.38)


def finger_width(name):
    return SIZES[name][1] / SIZES[name][3]


def poly_contact(x, y):
    square("poly", x, y, 0.30)
    square("cont", x, y, 0.16)
    box("metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)


# ---------------------------------------------------------------- devices
class Device:
    """A placed PCell transistor. Columns and gates are centre x values."""

    def __init__(self, name, x, edge, gate_above):
        kind, width, length, fingers = SIZES[name]
        self.finger = width / fingers
        self.bottom = edge - self.finger if gate_above else edge
        self.top = self.bottom + self.finger
        params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        slice_cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, self.bottom)))
        pitch = length + 0.38
        self.name, self.length, self.gate_above = name, length, gate_above
        self.columns = [x + 0.15 + pitch * n for n in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + pitch * n for n in range(fingers)]
        self.left, self.right = x, x + 0.3 + pitch * fingers
        even, odd = COLUMN_NETS[name]
        self.nets = [odd if n % 2 else even for n in range(fingers + 1)]

    def gate_bar(self):
        """Poly bar joining every gate on the gate side; returns its outer edge."""
        low, high = (self.top + 0.18, self.top + 0.62) if self.gate_above else (self.bottom - 0.62, self.bottom - 0.18)
        box("poly", self.gates[0] - self.length / 2, low, self.gates[-1] + self.length / 2, high)
        return high if self.gate_above else low

    def columns_of(self, net):
        return [column for column, column_net in zip(self.columns, self.nets) if column_net == net]

    def to_rail(self, net, y):
        """Diffusion columns of net extended on metal1 to a rail edge at y."""
        for column in self.columns_of(net):
            box("metal1", column - 0.08, self.bottom if y < self.bottom else self.top, column + 0.08, y)

    def strap(self, net, y, reach=None):
        """Metal2 strap over the columns of net at y, extended to x = reach."""
        columns = self.columns_of(net)
        for column in columns:
            via1(column, y, pad=False)
        ends = columns + ([reach] if reach is not None else [])
        hwire("metal2", min(ends), max(ends), y)

    def strap_height(self, near_gate):
        """A strap centre near the gate side, or near the far side."""
        inset = min(0.35, self.finger / 2)
        if self.gate_above:
            return self.top - inset if near_gate else self.bottom + inset
        return self.bottom + inset if near_gate else self.top - inset


# ---------------------------------------------------------------- vertical plan
n_tallest = max(finger_width(nmos) for _, nmos, _ in PAIRS if nmos)
p_tallest = max(finger_width(pmos) for pmos, _, _ in PAIRS)
rail_high = RAIL_LOW + RAIL_H
n_edge = rail_high + RAIL_TO_ROW + n_tallest
p_edge = n_edge + GATE_GAP
gate_mid = (n_edge + p_edge) / 2
vdd_low = p_edge + p_tallest + 0.45
vdd_high = vdd_low + VDD_RAIL_H
starve_edge = vdd_high + 0.45

cap_low = RAIL_LOW + RAIL_H + 0.3
plate_high = cap_low + CAP_L + 0.6
landing_y = plate_high + PLATE_SPACE + 0.31

# ---------------------------------------------------------------- pair row
x = MARGIN
pins = {}
links = {}
devices = {}
for pmos_name, nmos_name, output in PAIRS:
    pmos = Device(pmos_name, x, p_edge, gate_above=False)
    nmos = Device(nmos_name, x, n_edge, gate_above=True) if nmos_name else None
    devices[pmos_name] = pmos
    if nmos:
        devices[nmos_name] = nmos

    # gates joined through the first finger, pad in the gap
    pad_x = pmos.gates[0]
    low = nmos.gate_bar() if nmos and nmos_name not in SHARED_BARS else gate_mid
    high = pmos.gate_bar()
    box("poly", pad_x - pmos.length / 2, low, pad_x + pmos.length / 2, high)
    poly_contact(pad_x, gate_mid)
    pins[pmos_name] = pad_x

    # supplies on metal1 to the rails
    if COLUMN_NETS[pmos_name][0] == "VDD":
        pmos.to_rail("VDD", vdd_low)
    if nmos:
        nmos.to_rail("VSS", rail_high)

    right = max(pmos.right, nmos.right if nmos else 0)
    if output:
        link = right + LINK_OFFSET
        links[output] = link
        low_strap = nmos.strap_height(near_gate=True)
        high_strap = pmos.strap_height(near_gate=True)
        nmos.strap(output, low_strap, reach=link)
        pmos.strap(output, high_strap, reach=link)
        if output in METAL3_LINKS:
            via_up(link, low_strap, 2, 3)
            via_up(link, high_strap, 2, 3)
            vwire("metal3", link, 0.15, high_strap)
        else:
            vwire("metal2", link, low_strap, high_strap)
        x = link + LINK_TO_ROW
    else:
        x = right + DEVICE_GAP

slice_width = max(links["OUT"] + WIRE / 2 + MARGIN / 2, diffusion_width("XMS") + 2 * MARGIN, CAP_W + 1.8)

# outputs of each pair to the next gates, at the middle of the gap
# The trip flag's link is on metal3, so SENSE passes under it.
for net, gate_devices in GATE_NETS.items():
    for gate_device in gate_devices:
        via1(pins[gate_device], gate_mid)
    hwire("metal2", links[net], max(pins[gate_device] for gate_device in gate_devices), gate_mid)

# re-arm NMOS gate on the re-arm inverter's poly bar, drain to the reset
for name, owner in SHARED_BARS.items():
    device, source = devices[name], devices[owner]
    box("poly", source.gates[0] - source.length / 2, device.top + 0.18,
        device.gates[-1] + device.length / 2, device.top + 0.62)
rearm_pull, reset = devices["XMRA"], devices["XMPD"]
rearm_pull.strap("RAMP", rearm_pull.strap_height(near_gate=True), reach=reset.columns_of("RAMP")[0])

# ---------------------------------------------------------------- MID node
# MID is strapped along the switch's far end, next to the starving
# device, because every femtofarad on MID is shared onto the ramp.
switch, restore = devices["XMSW"], devices["XMRM"]
mid_y = switch.strap_height(near_gate=False)
restore_x = restore.columns_of("MID")[0]
restore_y = restore.strap_height(near_gate=False)
switch.strap("MID", mid_y, reach=restore_x)
restore.strap("MID", restore_y)
vwire("metal2", restore_x, restore_y, mid_y)
mid_x = switch.columns_of("MID")[-1]

# ---------------------------------------------------------------- starving device
starve_x = (slice_width - diffusion_width("XMS")) / 2
starve = Device("XMS", starve_x, starve_edge + finger_width("XMS"), gate_above=True)
starve.to_rail("VDD", vdd_high)
starve_strap = starve.strap_height(near_gate=False)
starve.strap("MID", starve_strap, reach=mid_x)
vwire("metal2", mid_x, mid_y, starve_strap)
bar_top = starve.gate_bar()
vstarve_y = starve.top + 0.40
for gate in starve.gates:
    square("cont", gate, vstarve_y, 0.16)

# ---------------------------------------------------------------- ramp capacitor
plate_x = slice_width / 2
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_W:.4g}u", "l": f"{CAP_L:.4g}u"})
slice_cell.insert(pya.DCellInstArray(capacitor.cell_index(),
                                     pya.DTrans(plate_x - CAP_W / 2, cap_low)))
plate_left, plate_right = plate_x - CAP_W / 2 - 0.6, plate_x + CAP_W / 2 + 0.6

# Ramp up to a metal5 landing above the plate, and down again on
# topmetal1 to the top plate.
ramp_x = links["RAMP"]
ramp_from = switch.strap_height(near_gate=True)
via_up(ramp_x, ramp_from, 2, 3)
vwire("metal3", ramp_x, ramp_from, landing_y)
via_up(ramp_x, landing_y, 3, 5)
square("metal5", ramp_x, landing_y, 0.62)
square("topvia1", ramp_x, landing_y, 0.42)
top_plate_low = cap_low + 0.45
box("topmetal1", ramp_x - 0.82, top_plate_low, ramp_x + 0.82, landing_y + 0.63)
if not (plate_x - CAP_W / 2 + 0.45 <= ramp_x - 0.82 and ramp_x + 0.82 <= plate_x + CAP_W / 2 - 0.45):
    fail("the ramp's topmetal1 strip misses the capacitor's top plate")

# Bottom plate down to the VSS rail, at the two outermost places clear
# of the metal3 stubs.
stubs = [pins["XMRP"], pins["XMSW"], links["OUT"], links["FIRE"]]
rail_mid = RAIL_LOW + RAIL_H / 2
box("metal5", plate_left, RAIL_LOW, plate_right, cap_low)
places = [plate_left + 0.3 + 0.05 * n for n in range(int((plate_right - plate_left - 0.6) / 0.05) + 1)]
places = [place for place in places if min(abs(place - stub) for stub in stubs) >= 0.8]
if not places:
    fail("no place on the VSS rail for the bottom plate taps")
for place in (places[0], places[-1]):
    via_up(place, rail_mid, 1, 5)

# ---------------------------------------------------------------- stubs to the bottom edge
# Input, output, re-arm and trip flag leave on metal3 and run down to
# the bottom edge, over both link tracks, in every slice alike.
for x_stub, from_metal in ((pins["XMSW"], 1), (pins["XMRP"], 1), (links["OUT"], 2)):
    via_up(x_stub, gate_mid, from_metal, 3)
    vwire("metal3", x_stub, 0.15, gate_mid)
in_x, rearm_x, out_x, fire_x = pins["XMSW"], pins["XMRP"], links["OUT"], links["FIRE"]

# ---------------------------------------------------------------- quad
pitch = slice_width
width = pitch * len(CELLS)
for number in range(len(CELLS)):
    top.insert(pya.DCellInstArray(slice_cell.cell_index(), pya.DTrans(number * pitch, 0)))


def tie_contacts(y):
    count = int((width - 1.1) / 0.5) + 1
    first = (width - 0.5 * (count - 1)) / 2
    for n in range(count):
        square("cont", first + 0.5 * n, y, 0.16, top)


# VSS rail and substrate tie
box("metal1", 0, RAIL_LOW, width, rail_high, top)
box("activ", 0.3, RAIL_LOW + 0.2, width - 0.3, rail_high - 0.2, top)
box("psd", 0.2, RAIL_LOW + 0.1, width - 0.2, rail_high - 0.1, top)
tie_contacts(rail_mid)
label("metal1", "VSS", 0.4, rail_mid)

# n-well, VDD rail and well tie
nwell_low = n_edge + GATE_GAP / 2
nwell_high = bar_top + 0.5
box("nwell", 0, nwell_low, width, nwell_high, top)
vdd_mid = (vdd_low + vdd_high) / 2
box("metal1", 0, vdd_low, width, vdd_high, top)
box("activ", 0.3, vdd_mid - 0.2, width - 0.3, vdd_mid + 0.2, top)
tie_contacts(vdd_mid)
label("metal1", "VDD", 0.4, vdd_mid)

# VSTARVE along all four starving gates
box("metal1", 0, vstarve_y - 0.13, width, vstarve_y + 0.13, top)
label("metal1", "VSTARVE", 0.4, vstarve_y)

# re-arm inputs tied low or brought out, links and ports
inputs = [cell[1] for cell in CELLS]
linked = [cell[2] for cell in CELLS if cell[2] in inputs]
tracks = dict(zip(linked, (TRACK_HIGH, TRACK_LOW)))
for number, (_, input_net, output_net, rearm_net, fire_net) in enumerate(CELLS):
    left = number * pitch
    if rearm_net == "VSS":
        via_up(left + rearm_x, rail_mid, 1, 3, top)
    else:
        label("metal3", rearm_net, left + rearm_x, 0.3)
    label("metal3", fire_net, left + fire_x, 0.3)
    for net, x_stub in ((input_net, in_x), (output_net, out_x)):
        if net in tracks:
            via_up(left + x_stub, tracks[net], 2, 3, top)
        else:
            label("metal3", net, left + x_stub, 0.3)

for net, y in tracks.items():
    ends = [number * pitch + x_stub for number, cell in enumerate(CELLS)
            for net_here, x_stub in ((cell[1], in_x), (cell[2], out_x)) if net_here == net]
    hwire("metal2", min(ends), max(ends), y, top)
    label("metal2", net, (min(ends) + max(ends)) / 2, y)

# ---------------------------------------------------------------- write
folder = os.path.dirname(OUTPUT)
if folder:
    os.makedirs(folder, exist_ok=True)
layout.write(OUTPUT)
print(f"starved_quad: wrote {OUTPUT}, {width:.2f} x {nwell_high:.2f} um")
