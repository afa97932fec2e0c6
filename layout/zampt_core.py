# Zampt core layout

import os
import re
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
output = os.environ.get("ZAMPT_GDS", os.path.join(root, "build", "layout", "zampt_core.gds"))

def fail(message):
    # KLayout ends a script quietly with status 0 on sys.exit, so stop the process itself.
    sys.stderr.write(message + "\n")
    sys.stderr.flush()
    os._exit(1)


# Layers and rules, um
layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
via = 0.19
pad = 0.29
metal1_pad = 0.31
wire = 0.2
pitch = 0.7
row_gap = 1.0
row_width = 110.0
shield = "vss"


# Read the core netlist and its two leaf cells
def read_subcircuits(path):
    subcircuits = {}
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    name = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            subcircuits[name] = {"ports": fields[2:], "devices": []}
        elif fields[0].lower() == ".ends":
            name = None
        elif name and fields[0][0] in "xX":
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            subcircuits[name]["devices"].append((fields[0], nodes[:-1], nodes[-1], params))
    return subcircuits


cells = {}
for path in ("netlist/zampt_core.spice", "build/xschem/zampt_ota.spice", "build/xschem/zampt_sc.spice"):
    cells.update(read_subcircuits(os.path.join(root, path)))
core = cells["zampt_core"]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Flatten the core into devices with core-level nets
devices = []
for instance, nodes, model, params in core["devices"]:
    cell = cells[model]
    nets = dict(zip(cell["ports"], nodes))
    for name, pins, device_model, device_params in cell["devices"]:
        if device_model == "cparasitic":
            continue
        pins = [nets.get(pin, instance + "_" + pin) for pin in pins]
        fingers = int(device_params.get("ng", "1"))
        for finger in range(fingers):
            devices.append({
                "name": instance + "_" + name + ("" if fingers == 1 else "_%d" % finger),
                "model": device_model, "pins": pins,
                "w": value(device_params["w"]) * 1e6 / fingers,
                "l": value(device_params["l"]) * 1e6,
            })
ports = core["ports"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("zampt_core")
index = {name: layout.layer(*number) for name, number in layers.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# Device templates: each returns its pins (net, x, y, layer of the wire up) with its width and height
def shapes_of(cell, layer):
    return [shape.dbox for shape in cell.shapes(index[layer]).each() if not shape.is_text()]


def mos(device, x, y):
    w, l = device["w"], device["l"]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    cell = place(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)
    drain, gate, source, body = device["pins"]

    # read the PCell's strips, gate and active area
    strips = sorted(shapes_of(cell, "Metal1"), key=lambda strip: strip.left)
    poly = shapes_of(cell, "GatPoly")[0]
    active = pya.DBox()
    for part in shapes_of(cell, "Activ"):
        active += part
    left = x + strips[0].center().x
    right = x + strips[-1].center().x
    gate_x = x + strips[-1].right + 0.5
    gate_y = y + poly.top + 0.15
    top_y = gate_y + 0.55
    tap_x = gate_x + 0.6

    # source and drain pads above the gate contact
    for strip, center in ((strips[0], left), (strips[-1], right)):
        box("Metal1", x + strip.left, y + strip.bottom, x + strip.right, top_y)
        square("Metal1", center, top_y, metal1_pad)
        square("Via1", center, top_y, via)

    # gate contact beside the drain
    box("GatPoly", x + poly.left, y + poly.top - 0.05, x + poly.right, gate_y + 0.15)
    box("GatPoly", x + poly.left, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    square("Cont", gate_x, gate_y, 0.16)
    square("Metal1", gate_x, gate_y, metal1_pad)
    square("Via1", gate_x, gate_y, via)

    # body tie: the kit's ptap1, and for the n-well an n+ tap drawn here without the ntap1's buried layer
    if kind == "nmos":
        place("ptap1", {"w": "1u", "l": "1u"}, tap_x, y)
    else:
        box("Activ", tap_x, y, tap_x + 1.0, y + 1.0)
        box("Metal1", tap_x + 0.08, y + 0.03, tap_x + 0.92, y + 0.97)
        for cx in (0.16, 0.5, 0.84):
            for cy in (0.16, 0.5, 0.84):
                square("Cont", tap_x + cx, y + cy, 0.16)
        box("NWell", x + active.left - 0.31, y - 0.31, tap_x + 1.31, max(y + active.top + 0.31, y + 1.31))
    square("Via1", tap_x + 0.5, y + 0.5, via)
    pins = [(drain, left, top_y, "Metal2"), (source, right, top_y, "Metal2"),
            (gate, gate_x, gate_y, "Metal2"), (body, tap_x + 0.5, y + 0.5, "Metal2")]
    return pins, tap_x + 1.31 - x, max(top_y + 0.2 - y, 1.31)


def cmim(device, x, y, dummy=False):
    size = device["w"]
    cell = place("cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)
    plate = shapes_of(cell, "TopMetal1")[0]
    width = max(plate.right + 1.94, size + 1.2) + 4.2

    # top plate on TopMetal1 out to a Metal5 island on the left
    tab = 1.64
    tab_y = y + plate.top - tab
    box("TopMetal1", x - 4.2, tab_y, x + plate.left + tab, tab_y + tab)
    island_x = x - 3.4
    island_y = tab_y + tab / 2
    square("TopVia1", island_x, island_y, 0.42)
    if dummy:
        # A dummy's island joins its own bottom plate, so the dummy is one shorted device.
        box("Metal5", island_x - 0.65, island_y - 0.65, x, island_y + 0.65)
        return [], width, size + 1.2
    square("Metal5", island_x, island_y, 1.3)
    square("Via4", island_x, island_y, via)

    # bottom plate on a Metal5 tab
    box("Metal5", x - 2.2, y + 0.2, x - 0.6, y + 0.8)
    square("Via4", x - 1.7, y + 0.5, via)
    plate_top, plate_bottom = device["pins"]
    pins = [(plate_top, island_x, island_y, "Metal4"), (plate_bottom, x - 1.7, y + 0.5, "Metal4")]
    return pins, width, size + 1.2


def resistor(device, x, y):
    # The body lies along x, rotated from the PCell's y.
    w, l = device["w"], device["l"]
    cell = layout.create_cell("rhigh", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    origin = x + l + 0.61
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 90, False, origin, y + 0.2)))
    pins = []
    for net, along in ((device["pins"][0], -0.28), (device["pins"][1], l + 0.28)):
        px = origin - along
        square("Metal1", px, y + 0.45, metal1_pad)
        square("Via1", px, y + 0.45, via)
        pins.append((net, px, y + 0.45, "Metal2"))
    return pins, l + 1.8, 1.3


# Split the devices: input pair, unit array, rows of the rest by kind
def by_name(names):
    found = []
    for name in names:
        match = [device for device in devices if device["name"] == name]
        if not match:
            fail("layout: no device %s in the core netlist" % name)
        found.append(match[0])
    return found


pair = by_name(["xota_XMIA1", "xota_XMIB1", "xota_XMIB2", "xota_XMIA2"])
sides = {"p": by_name(["xsc_XCsp%d" % unit for unit in range(6)] + ["xsc_XCfp"]),
         "n": by_name(["xsc_XCsn%d" % unit for unit in range(6)] + ["xsc_XCfn"])}
special = {device["name"] for device in pair + sides["p"] + sides["n"]}
rest = [device for device in devices if device["name"] not in special]

kinds = [("nmos", lambda d: d["model"] == "sg13_lv_nmos"), ("pmos", lambda d: d["model"] == "sg13_lv_pmos"),
         ("cmim", lambda d: d["model"] == "cap_cmim"), ("rhigh", lambda d: d["model"] == "rhigh")]
rows = []
placed = set()
for kind, test in kinds:
    line, width = [], 0.0
    # devices on the summing nodes first, so that those nets' spines stay short
    group = sorted([device for device in rest if test(device)],
                   key=lambda device: not set(device["pins"]) & {"sump", "sumn"})
    for device in group:
        placed.add(device["name"])
        size = device["w"] + 6.2 if kind == "cmim" else device["l"] + 1.8 if kind == "rhigh" else device["l"] + 5.0
        if line and width + size > row_width:
            rows.append((kind, line))
            line, width = [], 0.0
        line.append(device)
        width += size
    if line:
        rows.append((kind, line))
rows.sort(key=lambda row: not any(set(device["pins"]) & {"sump", "sumn"} for device in row[1]))
missing = [device["name"] for device in rest if device["name"] not in placed]
if missing:
    fail("layout: no placement for " + ", ".join(missing))

# Common-centroid unit array: s sampling, f feedback, p and n the sides, d a dummy
pattern = ["ps ns ps pf ns ps ns", "ns ps ns nf ps ns ps"]
unit = sides["p"][0]["w"]
channels = []
y = 0.0


def close_row(pins, height):
    # A row's channel above it holds one Metal3 track per net of the row, each between vss shield
    # tracks, because coupling between neighbours moved the high-impedance nodes with the outputs.
    global y
    order = [shield]
    for net in sorted({pin[0] for pin in pins} - {shield}):
        order += [net, shield]
    channel_y = y + height + 1.0
    tracks = [(net, channel_y + number * pitch) for number, net in enumerate(order)]
    channels.append((tracks, pins))
    y = channel_y + len(order) * pitch + row_gap


def array_row(text, dummies):
    x = 0.0
    pins = []
    used = {"ps": 0, "pf": 6, "ns": 0, "nf": 6}
    for entry in ["d"] + text.split() + ["d"]:
        if entry == "d" or dummies:
            more, width, _ = cmim({"w": unit}, x, y, dummy=True)
        else:
            more, width, _ = cmim(sides[entry[0]][used[entry]], x, y)
            used[entry] += 1
        pins += more
        x += width
    return pins, unit + 1.2


# unit array with its ring of dummies
_, height = array_row(pattern[0], True)
y += height + 1.0
for text in pattern:
    close_row(*array_row(text, False))
_, height = array_row(pattern[0], True)
y += height + 2.0

# input pair between dummies: D A B B A D
x = 0.0
pins = []
height = 0.0
pair_dummy = dict(pair[0], pins=["vdd", "vdd", "vdd", "vdd"])
for device in [pair_dummy] + pair + [pair_dummy]:
    more, width, tall = mos(device, x, y)
    pins += more
    height = max(height, tall)
    x += width + 2.2
close_row(pins, height)

# remaining devices in rows
for kind, line in rows:
    x = 0.0
    pins = []
    height = 0.0
    for device in line:
        if kind == "cmim":
            more, width, tall = cmim(device, x + 4.2, y + 0.6)
            tall += 0.6
        elif kind == "rhigh":
            more, width, tall = resistor(device, x, y)
        else:
            more, width, tall = mos(device, x, y)
            width += 2.2
        pins += more
        height = max(height, tall)
        x += width
    close_row(pins, height)

# Route each pin up to its net's first track in the channel above its row
via_up = {"Metal2": "Via2", "Metal4": "Via3"}
right_edge = top.dbbox().right + 2.0
uses = {}
for tracks, pins in channels:
    for net, track_y in tracks:
        uses.setdefault(net, []).append(track_y)
stubs = [port for port in ports if port not in uses]
spines = sorted(net for net in uses if len(uses[net]) > 1 or net in ports) + stubs
spine_x = {net: right_edge + (2 * number + 1) * pitch for number, net in enumerate(spines)}

for tracks, pins in channels:
    first = {}
    row_left = min(pin[1] for pin in pins)
    row_right = max(pin[1] for pin in pins)
    for net, track_y in tracks:
        xs = [px for name, px, _, _ in pins if name == net]
        if net in first or not xs:
            xs = [row_left, row_right]
        first.setdefault(net, track_y)
        if net in spine_x:
            xs.append(spine_x[net])
        box("Metal3", min(xs) - 0.4, track_y - wire / 2, max(xs) + 0.4, track_y + wire / 2)
    for net, px, py, metal in pins:
        track_y = first[net]
        square(metal, px, py, pad)
        box(metal, px - wire / 2, py, px + wire / 2, track_y)
        square(metal, px, track_y, pad)
        square(via_up[metal], px, track_y, via)
        square("Metal3", px, track_y, pad)

# Spines on Metal4 join a net's tracks, and carry its port label
for net, x in spine_x.items():
    if net in stubs:
        continue
    low, high = min(uses[net]), max(uses[net])
    box("Metal4", x - wire / 2, low - 0.4, x + wire / 2, high + 0.4)
    for track_y in uses[net]:
        square("Via3", x, track_y, via)
        square("Metal4", x, track_y, pad)
        square("Metal3", x, track_y, pad)
    if net in ports:
        top.shapes(layout.layer(50, 25)).insert(pya.DText(net, pya.DTrans(x, (low + high) / 2)))

# A port that no device uses still gets its labelled stub.
for net in stubs:
    box("Metal4", spine_x[net] - wire / 2, y, spine_x[net] + wire / 2, y + 1.0)
    top.shapes(layout.layer(50, 25)).insert(pya.DText(net, pya.DTrans(spine_x[net], y + 0.5)))

# Shield spines between the spines, joined to vss by a bar above the last channel
bar_y = y + 1.0
low = min(min(uses[net]) for net in spines if net not in stubs)
for number in range(len(spines) + 1):
    x = right_edge + 2 * number * pitch
    box("Metal4", x - wire / 2, low - 0.4, x + wire / 2, bar_y + 0.145)
    square("Via3", x, bar_y, via)
    square("Metal4", x, bar_y, pad)
box("Metal3", right_edge - 0.4, bar_y - wire / 2, right_edge + 2 * len(spines) * pitch + 0.4, bar_y + wire / 2)
box("Metal4", spine_x[shield] - wire / 2, low - 0.4, spine_x[shield] + wire / 2, bar_y + 0.145)
square("Via3", spine_x[shield], bar_y, via)

# Write the layout
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print("layout: wrote %s, %d devices, %d rows, %.0f x %.0f um" % (
    output, len(devices), len(channels), top.dbbox().width(), top.dbbox().height()))
