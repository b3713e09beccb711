# klayout -zz -r layout/pdm_integrator.py -rd out=build/gds/pdm_integrator.gds
# needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the SG13_dev PCells

import collections

import pya

OUT = globals().get("out", "build/gds/pdm_integrator.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4_pin": (50, 2), "metal4_text": (50, 25),
}

PORTS = ["vdd", "vss", "itun", "vconst", "vtri", "slope", "slope_b"]
NETLIST = globals().get("netlist", "cells/pdm_integrator.spice")

# rows from the bottom. An entry is a device of the netlist, "name/k" for k of its
# fingers, "dummy/name" for one shorted finger of its size, "ptap" or "ntap" for a
# substrate or well tie, or a number for extra space in um.
ROWS = [
    ["ptap", "dummy/xm4", "xm4/10", "ptap", "xm5/10", "ptap", "xm5/10", "ptap", "xm4/10", "dummy/xm4", "ptap"],
    ["ptap", "xmk1", "xmt1a", "xmt1b", "ptap", "xmt1c", "xmt2a", "ptap", "xmt2b", "xmt2c", "xmk2", "ptap"],
    ["ptap", "xmc4", "xmc5", "ptap", "xmcb", "xmlsa", "xmlsb", "ptap", "xmlsc", "xmls", "xmfb", "ptap",
     "xmcd", "xmnf", "xmsf", "ptap"],
    ["ptap", "xmnac", "xmna", "xmnb", "xmnbc", "xmsw1", "xmsw2", "xmdump", "ptap", "xmt5a", "xmt5b", "ptap",
     "xmbc", "xmin", "xmskn", "ptap", "xmsl1", "xmsl2", "ptap"],
    ["ntap", "xmt3", "xmt4", "xmtbc", "ntap", "xmt6", "ntap", "dummy/xmpa", "xmpb/1", "xmpf", "xmpa", "xmpc",
     "xmpb/1", "dummy/xmpa", "ntap", 1.0, "xmpd", "xmip", "xmskp", "ntap"],
    ["ntap", "xmt7", "xmst", "xmsa", "xmsb", "xmscap", "ntap"],
]

# where each capacitor goes, by its top plate net: below the rows or right of them
CAPACITOR_PLACE = {"vtri": "below", "cmp": "right"}

GAP = 1.2
UNIT_GAP = 2.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
VIA = 0.19


def read_netlist(path):
    """MOS devices and capacitors of the one subcircuit in the netlist."""
    devices, capacitors = {}, {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        size = {key: float(value.rstrip("u")) for key, value in params.items() if key in ("w", "l")}
        if nodes[-1].startswith("sg13_lv_"):
            drain, gate, source, _, model = nodes
            fingers = int(params.get("ng", "1"))
            devices[fields[0]] = (model[8:], size["w"] / fingers, size["l"], fingers, drain, gate, source)
        elif nodes[-1] == "cap_cmim":
            top, bottom, _ = nodes
            capacitors[fields[0]] = (size["w"], size["l"], top, bottom)
        else:
            raise RuntimeError(f"{path}: no layout for {fields[0]}")
    return devices, capacitors


def placements(devices):
    """Each row entry as (device, model, finger, length, fingers, drain, gate, source)."""
    drawn = {name: 0 for name in devices}
    rows = []
    for row in ROWS:
        entries = []
        for item in row:
            if isinstance(item, float) or item in ("ptap", "ntap"):
                entries.append(item)
                continue
            if item.startswith("dummy/"):
                model, finger, length = devices[item[6:]][:3]
                rail = "vdd" if model == "pmos" else "vss"
                entries.append((item, model, finger, length, 1, rail, rail, rail))
                continue
            name, _, count = item.partition("/")
            model, finger, length, fingers, drain, gate, source = devices[name]
            count = int(count) if count else fingers
            drawn[name] += count
            entries.append((name, model, finger, length, count, drain, gate, source))
        rows.append(entries)
    wrong = {name: count for name, count in drawn.items() if count != devices[name][3]}
    if wrong:
        raise RuntimeError(f"fingers drawn differ from the netlist: {wrong}")
    return rows


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pdm_integrator")
        self.cell = self.top
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        self.square(f"via{level}", x, y, VIA)
        self.square(f"metal{level}", x, y, 0.29)
        self.square(f"metal{level + 1}", x, y, 0.29)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name}")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        boxes = {}
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            box = shape.dbbox()
            boxes[(round(box.left, 3), round(box.right, 3))] = box
        return [boxes[key] for key in sorted(boxes)]

    def device(self, entry, x):
        name, model, finger, length, fingers, drain, gate, source = entry
        cell = self.pcell(model, {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}, x, 0.0)
        strips = [box for box in self.shapes_of(cell, "metal1") if box.height() > 0.1]
        gates = self.shapes_of(cell, "gatpoly")
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{name}: unexpected PCell geometry")
        centres = [x + (box.left + box.right) / 2 for box in strips]

        # gate strap, contacts and via to metal2
        gate_centres = [x + (box.left + box.right) / 2 for box in gates]
        left = min(x + gates[0].left, gate_centres[0] - 0.15)
        right = max(x + gates[-1].right, gate_centres[-1] + 0.15)
        self.box("gatpoly", left, finger + 0.10, right, finger + 0.48)
        for centre in gate_centres:
            self.square("cont", centre, finger + 0.33, 0.16)
        self.box("metal1", gate_centres[0] - 0.20, finger + 0.19, gate_centres[-1] + 0.20, finger + 0.47)
        self.square("via1", gate_centres[0], finger + 0.33, VIA)
        self.box("metal2", gate_centres[0] - 0.10, finger + 0.185, gate_centres[0] + 0.10, finger + 0.475)
        self.pins.append((gate, gate_centres[0], finger + 0.33, "up"))

        # sources: strips down to a metal1 bar
        sources, drains = centres[0::2], centres[1::2]
        for centre in sources:
            self.box("metal1", centre - 0.08, -1.0, centre + 0.08, 0.1)
        self.box("metal1", sources[0] - 0.13, -1.0, sources[-1] + 0.13, -0.70)
        self.square("via1", sources[0], -0.85, VIA)
        self.box("metal2", sources[0] - 0.10, -0.995, sources[0] + 0.10, -0.705)
        self.pins.append((source, sources[0], -0.85, "down"))

        # drains: a via under each strip and a metal2 bar
        for centre in drains:
            self.box("metal1", centre - 0.08, -0.45, centre + 0.08, 0.1)
            self.box("metal1", centre - 0.105, -0.345, centre + 0.105, -0.055)
            self.square("via1", centre, -0.20, VIA)
        self.box("metal2", drains[0] - 0.10, -0.35, drains[-1] + 0.10, -0.05)
        self.pins.append((drain, drains[0], -0.20, "down"))
        return x + strips[-1].right + 0.04, finger + 0.48

    def tie(self, kind, x):
        self.pcell("ptap1" if kind == "ptap" else "ntap1", {"w": "1u", "l": "1u"}, x, 0.0)
        self.square("via1", x + 0.5, 0.5, VIA)
        self.box("metal2", x + 0.4, 0.355, x + 0.6, 0.645)
        self.pins.append(("vss" if kind == "ptap" else "vdd", x + 0.5, 0.5, "down"))
        return x + 1.0, 1.0


def draw_rows(core, placed):
    rows = []
    for number, row in enumerate(placed):
        core.cell = core.layout.create_cell(f"pdm_integrator_row{number}")
        core.pins = []
        x = 0.0
        height = 0.0
        for item in row:
            if isinstance(item, float):
                x += item
                continue
            if item in ("ptap", "ntap"):
                x, top = core.tie(item, x)
            else:
                x, top = core.device(item, x)
            height = max(height, top)
            x += GAP
        if "ntap" in row:
            core.box("nwell", -0.6, -0.6, x - GAP + 0.6, height + 0.2)
        rows.append({"cell": core.cell, "pins": core.pins, "width": x - GAP, "height": height})
    core.cell = core.top
    return rows


def channel_nets(below, above):
    """Tracks of one channel from the top: nets reached from above, shared, then from below.

    Stubs from below end low and stubs from above end high, so they never overlap.
    vtri runs between two vss tracks.
    """
    up = list(dict.fromkeys(pin[0] for pin in below if pin[3] == "up")) if below else []
    down = list(dict.fromkeys(pin[0] for pin in above if pin[3] == "down")) if above else []
    shared = [net for net in up if net in down]
    order = [net for net in down if net not in shared] + shared + [net for net in up if net not in shared]
    if "vtri" in order:
        order.remove("vtri")
        if "vss" in order:
            order.remove("vss")
        where = len(order) if "vtri" in up and "vtri" not in down else 0
        order[where:where] = ["vss", "vtri", "vss_shield"]
    return order


def build(placed):
    core = Core()
    rows = draw_rows(core, placed)

    # stack the rows with a routing channel below, between and above them
    channels = []
    y = 0.0
    below = None
    for number in range(len(rows) + 1):
        above = rows[number] if number < len(rows) else None
        nets = channel_nets(below["pins"] if below else None, above["pins"] if above else None)
        bottom = y + 0.8
        tracks = {net: bottom + 0.3 + TRACK_PITCH * k for k, net in enumerate(reversed(nets))}
        top = bottom + 0.3 + TRACK_PITCH * len(nets) + 0.2
        channels.append(tracks)
        if above:
            above["y"] = top + 1.3
            y = above["y"] + above["height"]
            below = above
    devices_top = y

    # row instances and their pins in the top cell
    for row in rows:
        core.top.insert(pya.DCellInstArray(row["cell"].cell_index(), pya.DTrans(0.0, row["y"])))
    stubs = []
    for number, row in enumerate(rows):
        for net, x, y, direction in row["pins"]:
            tracks = channels[number] if direction == "down" else channels[number + 1]
            stubs.append((net, x, row["y"] + y, tracks[net]))
    return core, rows, channels, stubs, devices_top


def trunk_net(net):
    return "vss" if net == "vss_shield" else net


def route(core, channels, stubs):
    # metal2 stubs onto metal3 tracks, metal3 tracks onto metal4 trunks at the left
    order = ["vdd", "itun", "vconst", "slope", "slope_b", "vss", "vtri", "vss_shield"]
    nets = list(dict.fromkeys(order + [trunk_net(net) for tracks in channels for net in tracks]))
    trunk = {net: -1.5 - TRUNK_PITCH * k for k, net in enumerate(reversed(nets))}
    reach = {}
    for net, x, y, track in stubs:
        core.box("metal2", x - 0.10, min(y, track) - 0.145, x + 0.10, max(y, track) + 0.145)
        core.via(2, x, track)
        reach[track] = max(reach.get(track, 0.0), x)
    for tracks in channels:
        for net, track in tracks.items():
            if net in ("vss", "vss_shield") and "vtri" in tracks:
                right = reach.get(tracks["vtri"], 0.0) + 1.0
                reach[track] = max(reach.get(track, 0.0), right)
            column = trunk[trunk_net(net)]
            core.box("metal3", column - 0.145, track - TRACK_WIDTH / 2, reach.get(track, column) + 0.145,
                     track + TRACK_WIDTH / 2)
            core.via(3, column, track)
            if trunk_net(net) == "vss":
                core.via(3, trunk["vss_shield"], track)
    return trunk


def capacitor_groups(capacitors):
    """Equal capacitors on the same two nets form one square array."""
    result = []
    for (width, length, top, bottom), units in collections.Counter(capacitors.values()).items():
        side = round(units ** 0.5)
        if side * side != units or width != length:
            raise RuntimeError(f"capacitor on {top} is not a square array of square units")
        result.append((width, side, top, bottom, CAPACITOR_PLACE[top]))
    return result


def capacitors(core, trunk, rows, groups):
    """Units of one capacitor share one metal5 bottom plate and one topmetal1 top plate.

    The top plate is brought out left of the bottom plate onto a metal5 island,
    and both plates run on metal5 to their trunks.
    """
    straps = []
    right_of_rows = max(row["width"] for row in rows) + 3.0
    for side, units, plate, bottom, place in groups:
        span = units * side + (units - 1) * UNIT_GAP
        x, y = (0.0, -3.0 - span) if place == "below" else (right_of_rows + 6.0, 1.0)
        for column in range(units):
            for row in range(units):
                core.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"},
                           x + column * (side + UNIT_GAP), y + row * (side + UNIT_GAP))
        core.box("metal5", x - 0.6, y - 0.6, x + span + 0.6, y + span + 0.6)
        core.box("topmetal1", x - 0.04, y - 0.04, x + span + 0.04, y + span + 0.04)
        middle = y + span / 2
        core.box("topmetal1", x - 6.0, middle - 1.5, x + 2.0, middle + 1.5)
        core.box("metal5", x - 5.8, middle - 1.2, x - 1.6, middle + 1.2)
        for dx in (-5.2, -4.36, -3.52, -2.68):
            for dy in (-0.42, 0.42):
                core.square("topvia1", x + dx + 0.21, middle + dy, 0.42)
        straps.append((plate, x - 5.8, middle))
        straps.append((bottom, x - 0.6, y + 3.0))

    # metal5 straps to the trunks
    for net, right, level in straps:
        column = trunk[net]
        core.box("metal5", column - 0.6, level - 0.6, right, level + 0.6)
        for dy in (-0.3, 0.3):
            core.square("via4", column, level + dy, VIA)
        core.box("metal4", column - 0.2, level - 0.6, column + 0.2, level + 0.6)
    return straps


def trunks(core, trunk, channels, straps):
    for net, x in trunk.items():
        levels = [track for tracks in channels for other, track in tracks.items() if trunk_net(other) == trunk_net(net)]
        levels += [level for other, _, level in straps if other == net]
        if net == "vss_shield":
            levels += [level for other, _, level in straps if other == "vtri"]
        if not levels:
            continue
        top = max(levels) + 0.6
        core.box("metal4", x - TRUNK_WIDTH / 2, min(levels) - 0.6, x + TRUNK_WIDTH / 2, top + 1.0)
        if net in PORTS:
            core.box("metal4_pin", x - TRUNK_WIDTH / 2, top, x + TRUNK_WIDTH / 2, top + 1.0)
            core.top.shapes(core.index["metal4_text"]).insert(pya.DText(net, pya.DTrans(x, top + 0.5)))


def check_stubs(stubs):
    # two metal2 stubs of different nets must not meet in a channel
    for first, (net, x, y, track) in enumerate(stubs):
        for other, other_x, other_y, other_track in stubs[first + 1:]:
            low = max(min(y, track), min(other_y, other_track)) - 0.5
            high = min(max(y, track), max(other_y, other_track))
            if other != net and abs(x - other_x) < 0.41 and high > low:
                raise RuntimeError(f"stubs of {net} and {other} meet near x = {x:.2f} um")


devices, capacitor_list = read_netlist(NETLIST)
core, rows, channels, stubs, devices_top = build(placements(devices))
check_stubs(stubs)
trunk = route(core, channels, stubs)
straps = capacitors(core, trunk, rows, capacitor_groups(capacitor_list))
trunks(core, trunk, channels, straps)
core.layout.write(OUT)
