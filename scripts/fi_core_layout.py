# ============================================================================
# fi_core_layout.py   drawn fi_core from the kit's PCells
# ============================================================================
# Run as: klayout -zz -r scripts/fi_core_layout.py -rd out=build/gds/fi_core.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
#
# Every terminal lands on a Metal2 strap in its device's column and rises on
# Metal3 to a Metal4 track in the channel above or below its row. Upward
# risers take even slots of a global 0.5 um grid and downward ones odd slots,
# so the risers of two rows that share a channel never meet. A net that
# reaches more than one channel is joined by a Metal5 column.

import math
import os
import re

import pya

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "fi_core.spice")
OUT = globals().get("out", os.path.join(ROOT, "build", "gds", "fi_core.gds"))

SLOT = 0.5            # riser grid
RISER = 0.26          # Metal3 riser width
TRACK = 0.3           # Metal4 track width
TRACK_WIDE = 1.0      # supply tracks
SPACE = 0.3           # Metal4 and Metal5 spacing
COLUMN = 0.4          # Metal5 column width
COLUMN_WIDE = 1.6
MARGIN = 0.45         # device column margin
GROUP_GAP = 4.0       # between well groups
WELL_OVER = 1.0       # NWell beyond the group's columns
TAP_EVERY = 12.0      # latch-up: P+ in NWell within 20 um of a tie
CHANNEL_MARGIN = 1.0
TAP_Y = 2.0           # tie away from the well edge
WIDE_NETS = ("VDDA", "VSSA")
OUTPUT_SPACE = 1.2    # fine outputs apart, to keep their coupling small and alike

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------


def read_netlist(path):
    """Subcircuits as {name: (ports, params, [(instance, nodes, model, params)])}."""
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    circuits, current = {}, None
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = circuits[words[1]] = (ports, params, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current[2].append((words[0], nodes[:-1], nodes[-1], params))
    return circuits


def value_um(text, scope):
    expr = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1)", text.strip("{}"))
    return float(eval(expr, {}, dict(scope)))


def size(value):
    return f"{round(value, 4):g}u"


CIRCUITS = read_netlist(NETLIST)


def device_of(subckt, name, scope=None):
    scope = dict(CIRCUITS[subckt][1], **(scope or {}))
    scope = {k: float(v) for k, v in scope.items()}
    for instance, nodes, model, params in CIRCUITS[subckt][2]:
        if instance == name:
            kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rppd": "rppd"}[model]
            found = {"kind": kind, "w": value_um(params["w"], scope), "l": value_um(params["l"], scope)}
            if kind != "rppd":
                found["ng"] = int(round(value_um(params.get("ng", "1"), scope)))
            return found
    raise KeyError(f"{subckt}.{name}")


# ----------------------------------------------------------------------------
# Layout database
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fi_core")

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "Metal4.pin": (50, 2), "Metal5.pin": (67, 2), "Metal4.text": (50, 25), "Metal5.text": (67, 25),
}.items()}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(layer, x, y):
    x, y = snap(x), snap(y)
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} failed for {params}")
        PCELLS[key] = cell
    return PCELLS[key]


def shapes_of(cell, layer):
    found, it = [], cell.begin_shapes_rec(LAYER[layer])
    while not it.at_end():
        if it.shape().is_box() or it.shape().is_polygon():
            found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return found


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device is a dict: kind, sizes, terms {terminal: net}, and after placement
# its column [x0, x1] and its straps {terminal: y} in row coordinates.


class Device:
    def __init__(self, kind, sizes, terms, dummy=None):
        self.kind, self.sizes, self.terms, self.dummy = kind, sizes, terms, dummy
        if kind in ("pmos", "nmos"):
            self.cell = pcell(kind, w=size(sizes["w"]), l=size(sizes["l"]), ng=sizes["ng"])
        elif kind == "rppd":
            self.cell = pcell("rppd", w=size(sizes["w"]), l=size(sizes["l"]))
        else:
            self.cell = pcell(kind, w="1u", l="1u")
        self.measure()

    def measure(self):
        cell = self.cell
        active = shapes_of(cell, "Activ")
        if self.kind in ("pmos", "nmos"):
            body = max(active, key=lambda b: b.area())
            self.width = body.width()
            stripes = sorted((b for b in shapes_of(cell, "Metal1")), key=lambda b: b.left)
            unique = []
            for b in stripes:
                if not unique or abs(b.left - unique[-1].left) > 1e-6:
                    unique.append(b)
            self.stripes = unique
            fingers = sorted({(round(b.left, 4), round(b.right, 4)) for b in shapes_of(cell, "GatPoly")})
            self.fingers = fingers
            self.finger_w = body.height()
            stripe_top = max(b.top for b in unique)
            poly_top = max(b.top for b in shapes_of(cell, "GatPoly"))
            self.gate_y = max(stripe_top + 0.25, poly_top + 0.1) + 0.13
            self.bottom = -0.45
            self.top = self.gate_y + 0.45
            self.straps = {"S": 0.3 * self.finger_w, "D": 0.7 * self.finger_w, "G": self.gate_y}
        elif self.kind == "rppd":
            pads = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.bottom)
            self.pads = [pads[0], pads[-1]]
            self.width = self.sizes["w"] + 0.4
            self.bottom = -0.75
            self.top = self.sizes["l"] + 0.75
            self.straps = {"A": self.pads[0].center().y, "B": self.pads[1].center().y}
        else:
            self.width = 1.0
            self.bottom = 0.0
            self.top = TAP_Y + 1.3
            self.straps = {"B": TAP_Y + 0.5}

    def slots_needed(self, directions):
        """Risers by direction: up on even slots, down on odd."""
        if self.dummy is not None:
            return ([1, 0] if directions[self.dummy] == "up" else [0, 1])
        up = sum(directions[net] == "up" for net in self.terms.values())
        return [up, len(self.terms) - up]


# ----------------------------------------------------------------------------
# Rows from the schematic
# ----------------------------------------------------------------------------

core_ports, _, core_instances = CIRCUITS["fi_core"]


def instances(subckt):
    return [(name, nodes, params) for name, nodes, model, params in core_instances if model == subckt]


def mos(subckt, name, d, g, s, scope=None, dummy=None):
    sizes = device_of(subckt, name, scope)
    return Device(sizes["kind"], sizes, {"D": d, "G": g, "S": s}, dummy)


def res(subckt, name, a, b, scope=None, dummy=None):
    sizes = device_of(subckt, name, scope)
    return Device("rppd", sizes, {"A": a, "B": b}, dummy)


def dummy_mos(subckt, name, net):
    sizes = dict(device_of(subckt, name))
    sizes["w"], sizes["ng"] = sizes["w"] / sizes["ng"], 1
    return Device(sizes["kind"], sizes, {"D": net, "G": net, "S": net}, net)


def dummy_res(subckt, name, net, scope=None):
    return Device("rppd", device_of(subckt, name, scope), {"A": net, "B": net}, net)


class Group:
    def __init__(self, body, devices, well=None):
        self.body, self.devices, self.well = body, devices, well


rows = []

# level-shift strings and their sources
string_row = []
strings = [(name, nodes) for name, nodes, model, params in core_instances if model == "rppd"]
string_row.append(Group("VSSA", [res("fi_core", name, nodes[0], nodes[1]) for name, nodes in strings]))
for name, nodes, params in instances("fi_source"):
    out, vbs, vdda, vssa = nodes
    scope = {"units": float(params.get("units", 1))}
    inner = f"{name}.S"
    string_row.append(Group("VSSA", [res("fi_source", "XR", vdda, inner, scope)]))
    string_row.append(Group(vdda, [mos("fi_source", "XM", out, vbs, inner, scope)], well=vdda))
rows.append(string_row)

# folders: tails, pairs and sinks
quads = instances("fi_quad")
folds = {nodes[0]: (name, nodes) for name, nodes, params in instances("fi_fold")}
mirrors = {nodes[0]: (name, nodes) for name, nodes, params in instances("fi_mirror")}
folders = []
for name, nodes, params in quads:
    key = frozenset(nodes[2:4])
    for folder in folders:
        if folder[0] == key:
            folder[1].append((name, nodes))
            break
    else:
        folders.append((key, [(name, nodes)]))

mirror_ports, _, mirror_body = CIRCUITS["fi_mirror"]


def unit_order():
    """Units of the eight groups, spread about the row centre."""
    groups = [(name, int(params.get("units", 1))) for name, nodes, model, params in mirror_body]
    left = []
    halves = {name: units // 2 for name, units in groups}
    while any(halves.values()):
        for name, _ in groups:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    centre = [name for name, units in groups if units % 2]
    return left + centre + left[::-1]


UNIT_ORDER = unit_order()


def mirror_rows(instance, nodes):
    local = dict(zip(mirror_ports, nodes))
    vdda, vcp = local["VDDA"], local["VCP"]
    units = {name: [local.get(n, f"{instance}.{n}") for n in unit_nodes]
             for name, unit_nodes, model, params in mirror_body}
    resistors, gates, cascodes = [], [], []
    resistors.append(dummy_res("fi_unit", "XR", vdda, {"units": 1}))
    gates.append(dummy_mos("fi_unit", "XM", vdda))
    cascodes.append(dummy_mos("fi_unit", "XC", vdda))
    for group in UNIT_ORDER:
        out, gate, _, _, _ = units[group]
        source, drain = f"{instance}.{group}.S", f"{instance}.{group}.D"
        resistors.append(res("fi_unit", "XR", vdda, source, {"units": 1}))
        gates.append(mos("fi_unit", "XM", drain, gate, source, {"units": 1}))
        cascodes.append(mos("fi_unit", "XC", out, vcp, drain, {"units": 1}))
    resistors.append(dummy_res("fi_unit", "XR", vdda, {"units": 1}))
    gates.append(dummy_mos("fi_unit", "XM", vdda))
    cascodes.append(dummy_mos("fi_unit", "XC", vdda))
    return (Group(local["VSSA"], resistors), Group(vdda, gates, well=vdda), Group(vdda, cascodes, well=vdda))


band_p, band_n = [], []
for key, members in folders:
    pairs = []
    vdda = members[0][1][5]
    side_p = members[0][1][2]
    tails_devices = [dummy_mos("fi_quad", "XT1", vdda)]
    for name, (ga, gb, da, db, vbpt, vdda) in members:
        tail1, tail2 = f"{name}.TAIL1", f"{name}.TAIL2"
        tails_devices += [mos("fi_quad", "XT1", tail1, vbpt, vdda), mos("fi_quad", "XT2", tail2, vbpt, vdda)]
        pairs.append(Group(tail1, [dummy_mos("fi_quad", "XA1", tail1), mos("fi_quad", "XA1", da, ga, tail1),
                                   mos("fi_quad", "XB1", db, gb, tail1), dummy_mos("fi_quad", "XB1", tail1)], well=tail1))
        pairs.append(Group(tail2, [dummy_mos("fi_quad", "XB2", tail2), mos("fi_quad", "XB2", db, gb, tail2),
                                   mos("fi_quad", "XA2", da, ga, tail2), dummy_mos("fi_quad", "XA2", tail2)], well=tail2))
    tails_devices.append(dummy_mos("fi_quad", "XT1", vdda))
    rows.append([Group(vdda, tails_devices, well=vdda)])
    rows.append(pairs)

    sinks, sink_res, cascode = [], [], []
    for x_net in sorted(key):
        name, (x, mi, vbns, vcn, vssa) = folds[x_net]
        sinks.append(mos("fi_fold", "XS", x, vbns, f"{name}.K"))
        cascode.append(mos("fi_fold", "XC", mi, vcn, x))
        sink_res.append(res("fi_fold", "XR", f"{name}.K", vssa))
        (band_p if x_net == side_p else band_n).append(mirrors[mi])
    rows.append([Group(vssa, sinks + cascode), Group(vssa, sink_res)])

# Mirrors in two bands that face each other across the output channel. The
# second band runs backwards, so the crossover of folder 0 into outputs 13
# to 15 meets the last mirror of the other side at the same end.
built_p = [mirror_rows(name, nodes) for name, nodes in band_p]
built_n = [mirror_rows(name, nodes) for name, nodes in band_n[::-1]]
for part in (0, 1, 2):
    rows.append([one[part] for one in built_p])
OUTPUT_CHANNEL = len(rows)
for part in (2, 1, 0):
    rows.append([one[part] for one in built_n])
OUTPUTS = [net for net in core_ports if re.fullmatch(r"F[PN]\d+", net)]

# ----------------------------------------------------------------------------
# Channels: channel k lies below row k, channel len(rows) above the last
# ----------------------------------------------------------------------------

net_rows = {}
for index, row in enumerate(rows):
    for group in row:
        for device in group.devices:
            for net in device.terms.values():
                net_rows.setdefault(net, set()).add(index)
        net_rows.setdefault(group.body, set()).add(index)

net_channels = {}
for net, used in net_rows.items():
    if net in OUTPUTS and used <= {OUTPUT_CHANNEL - 1, OUTPUT_CHANNEL}:
        net_channels[net] = [OUTPUT_CHANNEL]
        continue
    chosen, todo = [], sorted(used)
    while todo:
        first = todo[0]
        channel = first + 1 if first + 1 in used or first + 1 < len(rows) else first
        chosen.append(channel)
        todo = [r for r in todo if r not in (channel - 1, channel)]
    net_channels[net] = chosen


def direction(net, row):
    return "up" if row + 1 in net_channels[net] else "down"

# ----------------------------------------------------------------------------
# Placement in x
# ----------------------------------------------------------------------------


def tap_device(body, well):
    return Device("ntap1" if well else "ptap1", {}, {"B": body})


def fit(device, x0, directions):
    """Column width that holds the device and its risers on free slots."""
    up, down = device.slots_needed(directions)
    width = device.width + 2 * MARGIN
    while True:
        lo, hi = x0 + 0.35, x0 + width - 0.35
        slots = [k for k in range(math.ceil(lo / SLOT), math.floor(hi / SLOT) + 1)]
        even = [k for k in slots if k % 2 == 0]
        odd = [k for k in slots if k % 2 == 1]
        if len(even) >= up and len(odd) >= down:
            return width, even, odd
        width += SLOT / 2


placed = []          # (row, device, x0, x1)
risers = []          # (row, net, x, strap y list, up)
row_width = []
for index, row in enumerate(rows):
    x = WELL_OVER
    for group in row:
        group.x0 = x
        members, since = [], TAP_EVERY
        for device in group.devices:
            if since >= TAP_EVERY:
                members.append(tap_device(group.body, group.well))
                since = 0.0
            members.append(device)
            since += device.width + 2 * MARGIN
        members.append(tap_device(group.body, group.well))
        group.members = members
        for device in members:
            directions = {net: direction(net, index) for net in device.terms.values()}
            width, even, odd = fit(device, x, directions)
            device.x0, device.x1 = x, x + width
            if device.dummy is not None:
                k = (even if directions[device.dummy] == "up" else odd)[0]
                risers.append((index, device, device.dummy, k * SLOT, [device.straps[t] for t in device.terms], directions[device.dummy] == "up"))
            else:
                for terminal, net in device.terms.items():
                    k = (even if directions[net] == "up" else odd).pop(0)
                    risers.append((index, device, net, k * SLOT, [device.straps[terminal]], directions[net] == "up"))
            placed.append((index, device))
            x += width
        group.x1 = x
        x += GROUP_GAP
    row_width.append(x - GROUP_GAP)

# ----------------------------------------------------------------------------
# Channels and rows in y
# ----------------------------------------------------------------------------

channel_nets = [[] for _ in range(len(rows) + 1)]
for net, chosen in net_channels.items():
    for channel in chosen:
        channel_nets[channel].append(net)

# Tracks fed from the row below go low in the channel, those fed from above
# go high, so risers are short and output risers do not run side by side.
feeds = {}
for index, device, net, x, straps, up in risers:
    feeds.setdefault((index + 1 if up else index, net), []).append(0.0 if up else 1.0)
from_above = {key: sum(values) / len(values) for key, values in feeds.items()}

row_bottom, row_top, track_y = [], [], {}
y = 0.0
for index in range(len(rows) + 1):
    y += CHANNEL_MARGIN
    previous = None
    for net in sorted(channel_nets[index], key=lambda n: (from_above[(index, n)], n)):
        width = TRACK_WIDE if net in WIDE_NETS else TRACK
        if net in OUTPUTS or previous in OUTPUTS:
            y += OUTPUT_SPACE - SPACE
        track_y[(index, net)] = y + width / 2
        y += width + SPACE
        previous = net
    y += CHANNEL_MARGIN
    if index < len(rows):
        low = min(d.bottom for g in rows[index] for d in g.members)
        high = max(d.top for g in rows[index] for d in g.members)
        row_bottom.append(y)
        row_top.append(y + high - low)
        for group in rows[index]:
            for device in group.members:
                device.base = snap(y - low, 0.01)
        y += high - low

# ----------------------------------------------------------------------------
# Devices, straps and wells
# ----------------------------------------------------------------------------


def draw_mos(device, base):
    ox = snap((device.x0 + device.x1) / 2 - device.width / 2, 0.01)
    top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(ox, base)))
    wf = device.finger_w
    gate = base + device.gate_y
    for index, stripe in enumerate(device.stripes):
        cx = ox + stripe.center().x
        terminal = "S" if index % 2 == 0 else "D"
        sy = base + device.straps[terminal]
        box("Metal1", cx - 0.105, sy - 0.145, cx + 0.105, sy + 0.145)
        via("Via1", cx, sy)
    for left, right in device.fingers:
        box("GatPoly", ox + left, base + wf, ox + right, gate + 0.18)
        cx = ox + (left + right) / 2
        box("Cont", cx - 0.08, gate - 0.08, cx + 0.08, gate + 0.08)
    first, last = device.fingers[0], device.fingers[-1]
    left = ox + (first[0] + first[1]) / 2 - 0.25
    right = ox + (last[0] + last[1]) / 2 + 0.25
    box("GatPoly", left, gate - 0.18, right, gate + 0.18)
    box("Metal1", left, gate - 0.13, right, gate + 0.13)
    count = max(1, int((right - left - 0.1) / 0.6))
    for i in range(count):
        via("Via1", left + (right - left) * (i + 0.5) / count, gate)
    for terminal in ("S", "D", "G"):
        sy = base + device.straps[terminal]
        box("Metal2", device.x0 + 0.15, sy - 0.2, device.x1 - 0.15, sy + 0.2)


def draw_res(device, base):
    ox = snap((device.x0 + device.x1) / 2 - device.sizes["w"] / 2, 0.01)
    top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(ox, base)))
    for pad, terminal in zip(device.pads, ("A", "B")):
        sy = base + device.straps[terminal]
        count = max(1, int((pad.width() - 0.1) // 0.5))
        for i in range(count):
            via("Via1", ox + pad.left + (pad.width() / count) * (i + 0.5), sy)
        box("Metal2", device.x0 + 0.15, sy - 0.2, device.x1 - 0.15, sy + 0.2)


def draw_tap(device, base):
    ox = snap((device.x0 + device.x1) / 2 - 0.5, 0.01)
    top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(ox, base + TAP_Y)))
    sy = base + device.straps["B"]
    via("Via1", ox + 0.5, sy)
    box("Metal2", device.x0 + 0.15, sy - 0.2, device.x1 - 0.15, sy + 0.2)


for index, device in placed:
    if device.kind in ("pmos", "nmos"):
        draw_mos(device, device.base)
    elif device.kind == "rppd":
        draw_res(device, device.base)
    else:
        draw_tap(device, device.base)

for index, row in enumerate(rows):
    for group in row:
        if group.well:
            box("NWell", group.x0 - WELL_OVER, row_bottom[index] + 0.05, group.x1 + WELL_OVER, row_top[index] - 0.05)

# ----------------------------------------------------------------------------
# Risers and tracks
# ----------------------------------------------------------------------------

track_span = {}
for index, device, net, x, straps, up in risers:
    channel = index + 1 if up else index
    ty = track_y[(channel, net)]
    ys = [device.base + s for s in straps]
    low, high = (min(ys), ty) if up else (ty, max(ys))
    box("Metal3", x - RISER / 2, low - 0.2, x + RISER / 2, high + 0.2)
    for sy in ys:
        via("Via2", x, sy)
    via("Via3", x, ty)
    span = track_span.setdefault((channel, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)

# equal track length for every fine output
longest = max(track_span[(OUTPUT_CHANNEL, net)][1] - track_span[(OUTPUT_CHANNEL, net)][0] for net in OUTPUTS)
band_right = max(row_width[OUTPUT_CHANNEL - 1], row_width[OUTPUT_CHANNEL])
for net in OUTPUTS:
    span = track_span[(OUTPUT_CHANNEL, net)]
    span[0] = min(span[0], band_right - longest)
    span[1] = span[0] + longest

# Metal5 columns near the middle of each net that spans channels
column_nets = sorted((net for net, chosen in net_channels.items() if len(chosen) > 1),
                    key=lambda n: (n not in WIDE_NETS, -len(net_channels[n]), n))
riser_x = {}
for index, device, net, x, straps, up in risers:
    riser_x.setdefault(net, []).append(x)
columns = []


def column_free(x, width, y0, y1):
    for cx, cw, cy0, cy1, _ in columns:
        if abs(cx - x) < (cw + width) / 2 + SPACE and y0 < cy1 + SPACE and cy0 < y1 + SPACE:
            return False
    return True


for net in column_nets:
    width = COLUMN_WIDE if net in WIDE_NETS else COLUMN
    ys = [track_y[(channel, net)] for channel in net_channels[net]]
    y0, y1 = min(ys) - 0.6, max(ys) + 0.6
    xs = sorted(riser_x[net])
    targets = [xs[0], xs[len(xs) // 2], xs[-1]] if net in WIDE_NETS else [xs[len(xs) // 2]]
    for target in targets:
        for step in range(2000):
            x = snap(target + (step + 1) // 2 * (1 if step % 2 else -1) * 0.5, 0.01)
            if column_free(x, width, y0, y1):
                break
        columns.append((x, width, y0, y1, net))

for (channel, net), (x0, x1) in track_span.items():
    width = TRACK_WIDE if net in WIDE_NETS else TRACK
    ty = track_y[(channel, net)]
    for cx, cw, cy0, cy1, owner in columns:
        if owner == net and cy0 < ty < cy1:
            reach = 0.4 if net in WIDE_NETS else 0.0
            x0, x1 = min(x0, cx - reach), max(x1, cx + reach)
            for offset in ((-0.45, 0, 0.45) if net in WIDE_NETS else (0,)):
                via("Via4", cx + offset, ty)
    x1 = max(x1, x0 + 1.5)
    box("Metal4", x0 - 0.3, ty - width / 2, x1 + 0.3, ty + width / 2)

for cx, cw, cy0, cy1, net in columns:
    box("Metal5", cx - cw / 2, cy0, cx + cw / 2, cy1)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

for net in core_ports:
    own = [c for c in columns if c[4] == net]
    if own:
        cx, cw, cy0, cy1, _ = own[0]
        x, y = cx, (cy0 + cy1) / 2
        box("Metal5.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.shapes(LAYER["Metal5.pin"]).insert(pya.DText(net, x, y))
    elif net in net_channels:
        channel = net_channels[net][0]
        x, y = track_span[(channel, net)][1], track_y[(channel, net)]
        box("Metal4.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.shapes(LAYER["Metal4.pin"]).insert(pya.DText(net, x, y))
    else:
        raise RuntimeError(f"port {net} is on no device")

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
layout.write(OUT)
print(f"fi_core: {len(placed)} devices and taps, {len(rows)} rows, "
      f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(columns)} Metal5 columns, "
      f"fine output tracks {longest:.1f} um")
