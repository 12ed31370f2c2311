import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "circuit" / "mdac1.spice"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, MIM = (125, 0), (126, 0), (36, 0)
M4_PIN, M4_TEXT = (50, 2), (50, 25)

# RULES AND PITCHES
GRID = 0.005
CUT = 0.19          # Via1 to Via4
TOPCUT = 0.42       # TopVia1
COLUMN = 0.7        # terminal columns and channel tracks
WIRE = 0.28         # Metal3 columns and Metal4 tracks
SLOT_GAP = 2.0      # above NW.b1 between wells of different nets
CELL = 15.0         # capacitor array pitch
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST READER

@dataclass
class Subckt:
    ports: list
    defaults: dict
    lines: list


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(path, found=None):
    found = {} if found is None else found
    current = None
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".include":
            read_subckts(path.parent / line.split()[1].strip("\"'"), found)
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1]] = Subckt(ports, defaults, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.lines.append(words)
    return found


def flatten(subckts, name, nets, scope, prefix=""):
    """Leaf devices of one subcircuit, with nets named from the top."""
    cell = subckts[name]
    params = dict(cell.defaults) | scope
    local = dict(zip(cell.ports, nets))
    devices = []
    for words in cell.lines:
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model, pins = plain[-1], [local.get(net, prefix + net) for net in plain[:-1]]
        values = {key: params[value[1:-1]] if value.startswith("{") else value for key, value in settings.items()}
        if model in subckts:
            devices += flatten(subckts, model, pins, values, f"{prefix}{words[0]}.")
        else:
            devices.append(Device(prefix + words[0], model, pins, {key: number(value) for key, value in values.items()}))
    return devices


# PCELLS

def pcell_name(device):
    size = lambda key: f"{device.params[key] * 1e6:.4g}".replace(".", "p")
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return f"{device.model[-4:]}_w{size('w')}_l{size('l')}_ng{int(device.params.get('ng', 1))}"
    if device.model in ("rppd", "cap_cmim"):
        return f"{device.model}_w{size('w')}_l{size('l')}"
    raise ValueError(f"{device.name}: no layout for {device.model}")


def pcell_spec(device):
    text = lambda key: f"{device.params[key] * 1e6:.6g}u"
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return {"pcell": device.model[-4:], "params": {"w": text("w"), "l": text("l"), "ng": str(int(device.params.get("ng", 1)))}}
    return {"pcell": {"rppd": "rppd", "cap_cmim": "cmim"}[device.model], "params": {"w": text("w"), "l": text("l")}}


def make_pcells(devices):
    specs = {pcell_name(device): pcell_spec(device) for device in devices}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "pcells.json").write_text(json.dumps(specs, indent=1, sort_keys=True))
    environment = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"specs={BUILD / 'pcells.json'}",
                    "-rd", f"out={BUILD / 'devices.gds'}"], check=True, env=environment)
    library = gdstk.read_gds(str(BUILD / "devices.gds"))
    cells = {cell.name: cell for cell in library.cells}
    missing = set(specs) - set(cells)
    if missing:
        raise SystemExit(f"KLayout wrote no cell for {sorted(missing)}")
    return cells


def rects(cell, layer):
    found = {tuple(map(tuple, polygon.bounding_box())) for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(((x1, y1, x2, y2) for (x1, y1), (x2, y2) in found), key=lambda rect: (rect[0], rect[1]))


# DEVICE SLOTS
# Every device sits in a slot with its terminals brought out to Metal3 columns on its right. A terminal
# is (pin index, x, y): the router runs a Metal3 column up from (x, y) to the net's track.

@dataclass
class Slot:
    cell: gdstk.Cell
    left: float
    bottom: float
    right: float
    top: float
    terminals: list


def stack_m1_to_m3(cell, x, y):
    square(cell, V1, x, y, CUT)
    square(cell, M2, x, y, 0.40)
    square(cell, V2, x, y, CUT)


def tap(cell, x1, x2, y, well):
    box(cell, ACTIV, x1, y - 0.2, x2, y + 0.2)
    if not well:
        box(cell, PSD, x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    count = max(1, int((x2 - x1 - 0.46) // 0.4) + 1)
    for index in range(count):
        square(cell, CONT, x1 + 0.15 + 0.08 + index * 0.4, y, 0.16)
    return x1 + 0.10, x1 + 0.15 + 0.08 + (count - 1) * 0.4 + 0.13


def mos_slot(name, device_cell, pmos):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device_cell))
    active = max(rects(device_cell, ACTIV), key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    width, height = active[2], active[3]
    strips = [rect for rect in rects(device_cell, M1) if rect[3] - rect[1] > 0.2]
    fingers = rects(device_cell, GATPOLY)
    # Columns from the left: drain, source, bulk, gate. The bulk column keeps the gate's clock away
    # from the drain and source columns beside it.
    columns = [width + 0.6 + index * COLUMN for index in range(4)]
    drain_x, source_x, bulk_x, gate_x = columns

    # gate: contacted poly bar above the fingers
    for x1, _, x2, _ in fingers:
        box(cell, GATPOLY, x1, height, x2, height + 0.66)
    centres = [(x1 + x2) / 2 for x1, _, x2, _ in fingers]
    box(cell, GATPOLY, min(fingers[0][0], centres[0] - 0.15), height + 0.30, max(fingers[-1][2], centres[-1] + 0.15), height + 0.66)
    for centre in centres:
        square(cell, CONT, centre, height + 0.48, 0.16)
    box(cell, M1, centres[0] - 0.13, height + 0.35, gate_x + 0.145, height + 0.61)
    stack_m1_to_m3(cell, gate_x, height + 0.48)

    # drain: odd strips on a Metal2 bar
    middle = height / 2
    drains = [((x1 + x2) / 2) for x1, _, x2, _ in strips[1::2]]
    for centre in drains:
        box(cell, M1, centre - 0.145, middle - 0.175, centre + 0.145, middle + 0.175)
        square(cell, V1, centre, middle, CUT)
    box(cell, M2, drains[0] - 0.145, middle - 0.145, drain_x + 0.145, middle + 0.145)
    square(cell, V2, drain_x, middle, CUT)

    # source: even strips on a Metal1 bar below
    for x1, _, x2, _ in strips[0::2]:
        box(cell, M1, x1, -0.65, x2, 0)
    box(cell, M1, strips[0][0], -0.65, source_x + 0.145, -0.35)
    stack_m1_to_m3(cell, source_x, -0.5)

    # bulk tap
    left, _ = tap(cell, 0, max(width, 0.6), -1.4, pmos)
    box(cell, M1, left, -1.53, bulk_x + 0.145, -1.27)
    stack_m1_to_m3(cell, bulk_x, -1.4)
    if pmos:
        box(cell, NWELL, -0.31, -1.9, max(width, 0.6) + 0.31, height + 0.31)

    # pins d g s b
    terminals = [(0, drain_x, middle), (1, gate_x, height + 0.48), (2, source_x, -0.5), (3, bulk_x, -1.4)]
    return Slot(cell, -0.31, -1.9, columns[3] + 0.3, height + 0.7, terminals)


def rppd_slot(name, device_cell):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device_cell))
    ends = sorted(rects(device_cell, M1), key=lambda rect: rect[1])
    low, high = ends[0], ends[-1]
    columns = [low[2] + 0.7 + index * COLUMN for index in range(3)]
    box(cell, M1, low[0], low[1], columns[0] + 0.145, low[3])
    stack_m1_to_m3(cell, columns[0], (low[1] + low[3]) / 2)
    box(cell, M1, high[0], high[1], columns[1] + 0.145, high[3])
    stack_m1_to_m3(cell, columns[1], (high[1] + high[3]) / 2)
    left, _ = tap(cell, low[0], low[2], -1.6, False)
    box(cell, M1, left, -1.73, columns[2] + 0.145, -1.47)
    stack_m1_to_m3(cell, columns[2], -1.6)
    terminals = [(0, columns[0], (low[1] + low[3]) / 2), (1, columns[1], (high[1] + high[3]) / 2), (2, columns[2], -1.6)]
    return Slot(cell, -0.3, -2.0, columns[2] + 0.3, high[3] + 0.3, terminals)


def cmim_slot(name, device_cell):
    """Top plate (pin 0) through TopVia1 to a Metal5 island, bottom plate (pin 1) through a Metal5 tab."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device_cell))
    _, _, side, _ = rects(device_cell, MIM)[0]
    top_x, bottom_x = side + 2.2, side + 3.7
    box(cell, TM1, -0.04, -0.04, side + 3.0, side + 0.04)
    square(cell, TV1, top_x, 0.82, TOPCUT)
    square(cell, M5, top_x, 0.82, 0.64)
    box(cell, M5, side, 2.4, bottom_x + 0.2, 3.0)
    for x, y in ((top_x, 0.82), (bottom_x, 2.7)):
        square(cell, V4, x, y, CUT)
        square(cell, M4, x, y, 0.40)
        square(cell, V3, x, y, CUT)
    return Slot(cell, -0.6, -0.6, bottom_x + 0.5, side + 0.6, [(0, top_x, 0.82), (1, bottom_x, 2.7)])


def make_slot(device, pcells, slots):
    name = pcell_name(device)
    if name not in slots:
        if device.model == "rppd":
            slots[name] = rppd_slot("slot_" + name, pcells[name])
        elif device.model == "cap_cmim":
            slots[name] = cmim_slot("slot_" + name, pcells[name])
        else:
            slots[name] = mos_slot("slot_" + name, pcells[name], device.model.endswith("pmos"))
    return slots[name]


# FLOORPLAN
# A lower row of devices, a channel of Metal4 tracks (one a net), an upper row turned over, and the
# capacitor array on top. Each sub-block lists its own devices in row order.

def twins(devices):
    """Mirror pairs, both ways: names that differ by one p for an n, with the same drawn device."""
    pairs = {}
    for name in devices:
        for at in (at for at, letter in enumerate(name) if letter == "p" and name not in pairs):
            other = name[:at] + "n" + name[at + 1:]
            if other in devices and other not in pairs and pcell_name(devices[other]) == pcell_name(devices[name]):
                pairs[name], pairs[other] = other, name
    return pairs


def bootstrap_order(devices):
    """Main device and boost loop innermost; devices the list does not know go outermost."""
    known = ["xm17", "xm16", "xm15", "xm14", "xm13", "xm12", "xm11", "xm10",
             "xm5", "xm4", "xm9", "xm8", "xm6", "xc1", "xm3", "xm2", "xm7", "xm1"]
    names = [name for name in devices if name.startswith("xbsp.")]
    return sorted(names, key=lambda name: known.index(name[5:]) if name[5:] in known else -1)


def ota_order(devices, pairs):
    """The amplifier's p half, outer to inner, with the CMFB sense parts innermost so that the sense
    node stays short. The n half mirrors it, so no internal net of one half runs beside its twin. The
    devices on the tail and header and the sense node's hold share the middle; the other shared
    devices (bias, power-down cuts) and the output-side CMFB switches go to the upper row."""
    # The gate column of the outer refresh switch crosses the plate's track. With the reset switch
    # innermost that column is pa rather than ps, which lowers the output common mode by about 2 mV
    # instead of raising it, against a rise of 4 to 5 mV that the extraction shows elsewhere.
    inner = ["xcsp", "xmdp", "xminp", "xssps", "xcrp", "xsaps", "xmfp", "xmstp", "xmsp", "xmcnp",
             "xmcpp", "xmtp", "xmop", "xmlp", "xrzp", "xccp", "xmxpd"]
    names = [name for name in devices if name.startswith("xamp.")]
    left = [name for name in names if name in pairs and names.index(pairs[name]) > names.index(name)]
    switches = [name for name in left if name.startswith("xamp.xs") and name[5:] not in inner]
    rank = lambda name: -inner.index(name[5:]) if name[5:] in inner else -len(inner)
    left = sorted((name for name in left if name not in switches), key=rank)
    shared = [name for name in names if name not in pairs]
    core = [name for name in shared if name in ("xamp.xmtail", "xamp.xmhead", "xamp.xhs")]
    return left, core, switches, [name for name in shared if name not in core]


def sampling_order(devices):
    """Half-plate sampling devices, which share the bootstrapped gate, go beside their booster in the
    lower row; the feedback gate stays in the upper row."""
    half_plates = [f"xms{index}p" for index in range(1, 7)]
    return ([name for name in half_plates if name in devices],
            [name for name in ["xfp.xmn", "xfp.xmp"] if name in devices])


def dac_order(devices):
    """The p-plate devices of every slice; the n-plate devices mirror them."""
    return [name for name in devices if re.fullmatch(r"xd\d\.xmp[a-d]", name)]


def reset_order(devices):
    """Top-plate switch innermost, and the output reset shared in the middle."""
    return ["xmtp"], [name for name in devices if name.startswith("xrst.")]


def floorplan(devices):
    """Left halves and middles of the lower and upper rows, the pairs, and the capacitor array."""
    named = {device.name: device for device in devices}
    pairs = twins(named)
    amplifier, core, switches, bias = ota_order(named, pairs)
    top_plate, reset = reset_order(named)
    half_plates, feedback = sampling_order(named)
    lower = (half_plates + bootstrap_order(named) + amplifier, core)
    upper = (feedback + dac_order(named) + switches + top_plate, bias + reset)
    array = [name for name in named if re.fullmatch(r"xc[f1-6][pn]\.xc", name)]
    halves = lower[0] + upper[0]
    placed = set(halves) | {pairs[name] for name in halves if name in pairs} | set(lower[1] + upper[1] + array)
    if set(named) - placed or any(name not in pairs for name in halves):
        raise SystemExit(f"no place in the floorplan for {sorted(set(named) - placed)}")
    return lower, upper, pairs, array


def place_row(top, row, pairs, named, pcells, slots, base, flipped, keepout=()):
    """Places the middle of a row centred on x = 0, the left half outwards from it and the twins as
    its mirror image, lowest edge at base. A slot moves outwards until none of its columns lies within
    a column pitch of an x in keepout. Returns the terminals and the row's top."""
    left, middle = row
    terminals, height = [], 0.0

    def put(device, slot, dx, mirror):
        dy = snap(base + slot.top if flipped else base - slot.bottom)
        rotation = math.pi if mirror else 0
        top.add(gdstk.Reference(slot.cell, (-dx if mirror else dx, dy), rotation=rotation,
                                x_reflection=flipped != mirror))
        for pin, px, py in slot.terminals:
            x = -(px + dx) if mirror else px + dx
            if any(abs(x - other) < COLUMN for other in keepout):
                raise SystemExit(f"{device.name}: a column meets the array's drops")
            terminals.append((device.nets[pin], snap(x), snap(dy - py if flipped else py + dy)))
        return max(height, slot.top - slot.bottom)

    def clear(slot, dx):
        return all(abs(abs(dx + px) - abs(other)) >= COLUMN or (dx + px) * other < 0
                   for _, px, _ in slot.terminals for other in keepout)

    chosen = [(named[name], make_slot(named[name], pcells, slots)) for name in middle]
    x = start = -(sum(slot.right - slot.left for _, slot in chosen) + SLOT_GAP * (len(chosen) - 1)) / 2
    for device, slot in chosen:
        for _ in range(200):
            if clear(slot, snap(x - slot.left)):
                break
            x += 0.1
        height = put(device, slot, snap(x - slot.left), False)
        x += slot.right - slot.left + SLOT_GAP

    edge = min(start, SLOT_GAP - x) if chosen else SLOT_GAP / 2
    for name in reversed(left):
        slot = make_slot(named[name], pcells, slots)
        edge -= SLOT_GAP
        for _ in range(200):
            if clear(slot, snap(edge - slot.right)):
                break
            edge -= 0.1
        dx = snap(edge - slot.right)
        height = put(named[name], slot, dx, False)
        height = put(named[pairs[name]], make_slot(named[pairs[name]], pcells, slots), dx, True)
        edge = dx + slot.left
    return terminals, base + height


# CAPACITOR ARRAY
# Per side a 3 x 3 block with Cf in the centre and each pair of halves (one DAC slice) on opposite
# sides of it, so every slice shares Cf's centroid. The n block mirrors the p block about the centre
# line, and a ring of dummies tied to vssa surrounds both. The two inner dummies of a block are tied
# to vssa as well, so no plate's drop runs under a plate of the summing node.

BLOCK = {(1, 1): "c", (1, 2): "1", (1, 0): "2", (2, 1): "3", (0, 1): "4", (2, 2): "5", (0, 0): "6"}
INNER_DUMMIES = [(0, 2), (2, 0)]

# A TopMetal1 link adds about 0.23 fF of top-to-bottom-plate fringe where it crosses a plate's edge.
# Cf has four links, so every half gets exactly two and the coupling stays in the ratio of the plates.
LINKS = [((1, 1), (1, 2)), ((1, 1), (1, 0)), ((1, 1), (2, 1)), ((1, 1), (0, 1)),
         ((1, 2), (2, 2)), ((2, 1), (2, 2)), ((1, 0), (0, 0)), ((0, 1), (0, 0))]
SUMMING_DROP = 2.0      # from the centre line; TopMetal1 of the two sides then keeps its spacing
SHIELD_OFFSET = 0.9     # vssa Metal5 outside each summing drop; one more runs on the centre line


def array_cells(mirror):
    """Cells as {(column, row): role} in 8 x 5 array coordinates, for one side."""
    cells = {}
    for (column, row), role in BLOCK.items():
        cells[(column + 1, row + 1)] = role
    for column, row in INNER_DUMMIES:
        cells[(column + 1, row + 1)] = "inner"
    if mirror:
        cells = {(7 - column, row): role for (column, row), role in cells.items()}
    return cells


def free_x(nominal, avoid, low, high):
    """The x nearest nominal within [low, high] that keeps a column's pitch from every x in avoid."""
    for step in range(int((high - low) / GRID) + 1):
        for x in (nominal + step * GRID, nominal - step * GRID):
            if low <= x <= high and all(abs(x - other) >= COLUMN for other in avoid):
                avoid.append(x)
                return snap(x)
    raise SystemExit(f"no free drop near x = {nominal:.2f}")


def tie_dummy(top, centre, other, half_side):
    """Metal5 bar from a dummy to its neighbour, and the dummy's top plate down onto it in the gap."""
    (cx, cy), (nx, ny) = centre, other
    if ny == cy:
        box(top, M5, cx, cy - 1.0, nx, cy + 1.0)
        step = 1 if nx > cx else -1
        via_x = cx + step * (half_side / 2 + 0.6 + 1.4)
        square(top, TV1, via_x, cy, TOPCUT)
        box(top, TM1, cx, cy - 0.82, via_x + step * 0.65, cy + 0.82)
    else:
        box(top, M5, cx - 1.0, cy, cx + 1.0, ny)
        step = 1 if ny > cy else -1
        via_y = cy + step * (half_side / 2 + 0.6 + 1.4)
        square(top, TV1, cx, via_y, TOPCUT)
        box(top, TM1, cx - 0.82, cy, cx + 0.82, via_y + step * 0.65)


def draw_array(top, pcells, named, origin, avoid):
    """Draws the array and returns the drops [(net, x, y)] that the channel connects and the shields
    [(nets, x, top)] that run beside the summing drops down to the tracks of nets. Each drop keeps
    a column's pitch from every x in avoid, to which it adds its own and its shields'."""
    x0, y0 = origin
    centre = lambda column, row: (x0 + (column + 0.5) * CELL, y0 + (row + 0.5) * CELL)
    unit = pcells[pcell_name(named["xcfp.xc"])]
    half = pcells[pcell_name(named["xc1p.xc"])]
    half_side = rects(half, MIM)[0][2]
    drops, shields = [], []
    bottom_of_lines = y0 - 1.0
    top_bar = centre(0, 4)[1]

    for side, mirror, summing in (("p", False, "sump"), ("n", True, "sumn")):
        cells = array_cells(mirror)
        sign = -1 if mirror else 1
        for (column, row), role in cells.items():
            cx, cy = centre(column, row)
            device = unit if role == "c" else half
            size = rects(device, MIM)[0][2]
            top.add(gdstk.Reference(device, (snap(cx - size / 2), snap(cy - size / 2))))
            if role == "inner":
                continue
            net = named[f"xc{'f' if role == 'c' else role}{side}.xc"].nets[1]
            x = free_x(cx + {1: 3.0, 2: 0.0, 3: -3.0}[row] * sign, avoid, cx - size / 2 + 0.3, cx + size / 2 - 0.3)
            via_y = cy - size / 2 - 0.3
            square(top, V4, x, via_y, CUT)
            box(top, M4, x - WIRE / 2, via_y + 0.145, x + WIRE / 2, bottom_of_lines - 0.145)
            drops.append((net, x, bottom_of_lines))

        # top plates
        for first, second in LINKS:
            (ax, ay), (bx, by) = centre(*to_array(first, mirror)), centre(*to_array(second, mirror))
            if ay == by:
                box(top, TM1, ax, ay - 0.82, bx, ay + 0.82)
            else:
                box(top, TM1, ax - 0.82, ay, ax + 0.82, by)

        # inner dummies onto the ring next to them
        for place in INNER_DUMMIES:
            column, row = to_array(place, mirror)
            step = 1 if place[1] == 2 else -1
            tie_dummy(top, centre(column, row), centre(column, row + step), half_side)

        # summing node: off the link between slices 3 and 5 where it crosses the gap between
        # their rows, then down the centre line on Metal5 between vssa shields
        link_x = centre(*to_array((2, 1), mirror))[0]
        gap_y = (centre(*to_array((2, 1), mirror))[1] + centre(*to_array((2, 2), mirror))[1]) / 2
        drop_x = -sign * SUMMING_DROP
        box(top, TM1, link_x, gap_y - 0.82, drop_x + sign * 0.82, gap_y + 0.82)
        square(top, TV1, drop_x, gap_y, TOPCUT)
        square(top, M5, drop_x, gap_y, 0.8)
        box(top, M5, drop_x - 0.18, bottom_of_lines, drop_x + 0.18, gap_y)
        drops.append((summing, drop_x, None))
        avoid.append(drop_x)
        shields.append(([summing], drop_x - sign * SHIELD_OFFSET, top_bar))
        avoid.append(drop_x - sign * SHIELD_OFFSET)
    shields.append((["sump", "sumn"], 0.0, top_bar))
    avoid.append(0.0)

    # dummy ring: plates joined on Metal5 except across the summing drops at the bottom, each top
    # plate tied down on a bar to a neighbour
    ring = ([(column, 0) for column in range(8)] + [(7, row) for row in range(1, 5)]
            + [(column, 4) for column in range(6, -1, -1)] + [(0, row) for row in range(3, 0, -1)])
    for index, (column, row) in enumerate(ring):
        cx, cy = centre(column, row)
        top.add(gdstk.Reference(half, (snap(cx - half_side / 2), snap(cy - half_side / 2))))
        neighbour = ring[(index + 1) % len(ring)]
        if (column, row) == (3, 0):
            neighbour = (2, 0)      # turns back, so no bar crosses the centre line
        tie_dummy(top, (cx, cy), centre(*neighbour), half_side)
    for column in (0, 7):
        cx, cy = centre(column, 0)
        x = free_x(cx, avoid, cx - 3.0, cx + 3.0)
        box(top, M5, x - 0.3, cy, x + 0.3, bottom_of_lines)
        drops.append(("vssa", x, None))
    return drops, shields, bottom_of_lines


def to_array(place, mirror):
    column, row = place[0] + 1, place[1] + 1
    return (7 - column, row) if mirror else (column, row)


# CHANNEL
# Nets of the lower row take the low tracks and nets of the upper row and the array the high ones, so
# columns stay short. The summing nodes, and the CMFB sense node with the refresh plates that switch
# onto it, run between vssa shields: a clock beside them would shift the charge they hold.

GUARDED = [("sump", "sumn"), ("cms", "xamp.ris", "xamp.rin")]


def shields(group):
    return [f"shield_{group[0]}_{index}" for index in range(len(group) + 1)]


def track_order(nets, terminals, drops):
    upper, total = {net: 0 for net in nets}, {net: 0 for net in nets}
    for net, _, _, in_upper in terminals:
        total[net] += 1
        upper[net] += in_upper
    for net, _, _ in drops:
        total[net] += 1
        upper[net] += 1
    affinity = {net: upper[net] / total[net] if total[net] else 0.5 for net in nets}
    partner = {}
    for net in nets:
        for at in (at for at, letter in enumerate(net) if letter == "p" and net not in partner):
            other = net[:at] + "n" + net[at + 1:]
            if other in nets and other not in partner:
                partner[net], partner[other] = other, net

    # twins side by side, each pair at the mean of its affinities, so both see the same neighbours
    def key(net):
        first = min(net, partner.get(net, net))
        return ((affinity[net] + affinity[partner.get(net, net)]) / 2, first, net)
    order = sorted(nets, key=key)
    for group in GUARDED:
        place = order.index(group[0])
        order = [net for net in order if net not in group]
        fenced = [track for pair in zip(shields(group), group) for track in pair] + shields(group)[-1:]
        order = order[:place] + fenced + order[place:]
    return order


# TOP

def build(out_path):
    subckts = read_subckts(NETLIST)
    ports = subckts["mdac1"].ports
    devices = flatten(subckts, "mdac1", ports, {})
    named = {device.name: device for device in devices}
    pcells = make_pcells(devices)
    lower, upper, pairs, array = floorplan(devices)

    library = gdstk.Library("mdac1_lib")
    top = gdstk.Cell("mdac1")
    slots = {}

    # LOWER ROW, CHANNEL, UPPER ROW (turned over, terminals facing the channel)
    terminals, lower_top = place_row(top, lower, pairs, named, pcells, slots, 0.0, False)
    nets = sorted({net for device in devices for net in device.nets} | set(ports))
    channel = lower_top + 1.0
    channel_top = channel + 1.0 + (len(nets) + sum(len(group) + 1 for group in GUARDED)) * COLUMN
    upper_names = upper[0] + [pairs[name] for name in upper[0]] + upper[1]
    upper_height = max(make_slot(named[name], pcells, slots).top - make_slot(named[name], pcells, slots).bottom
                       for name in upper_names)

    # ARRAY
    # Its Metal5 drops pass over the upper row, which therefore holds no capacitor.
    if any(named[name].model == "cap_cmim" for name in upper_names):
        raise SystemExit("the upper row must hold no capacitor")
    origin = (snap(-4 * CELL), snap(channel_top + 1.0 + upper_height + 3.0))
    taken = []
    drops, drop_shields, lines_end = draw_array(top, pcells, named, origin, taken)

    more, upper_top = place_row(top, upper, pairs, named, pcells, slots, channel_top + 1.0, True, taken)
    terminals = [(*terminal, False) for terminal in terminals] + [(*terminal, True) for terminal in more]

    track_y = {net: snap(channel + 0.5 + index * COLUMN)
               for index, net in enumerate(track_order(nets, terminals, drops))}

    # COLUMNS
    # Metal3 up from the lower row. The upper row comes down on Metal3 to the channel's edge and
    # crosses the channel on Metal5, so that the two rows' columns never meet. The array's drops
    # come down on Metal5 too.
    reach = {net: [] for net in nets}
    edge = channel_top + 0.5
    for net, px, py, upper in terminals:
        y = track_y[net]
        if upper:
            box(top, M3, px - WIRE / 2, edge - 0.145, px + WIRE / 2, py + 0.145)
            square(top, V3, px, edge, CUT)
            square(top, M4, px, edge, 0.40)
            square(top, V4, px, edge, CUT)
            box(top, M5, px - 0.18, y - 0.18, px + 0.18, edge + 0.18)
            square(top, V4, px, y, CUT)
        else:
            box(top, M3, px - WIRE / 2, py - 0.145, px + WIRE / 2, y + 0.145)
            square(top, V3, px, y, CUT)
        reach[net].append(px)
    for net, px, py in drops:
        y = track_y[net]
        if py is not None:
            square(top, V4, px, py, CUT)
            box(top, M4, px - WIRE / 2, py - 0.145, px + WIRE / 2, py + 0.145)
        box(top, M5, px - 0.18, y - 0.18, px + 0.18, lines_end if py is None else py + 0.18)
        square(top, V4, px, y, CUT)
        reach[net].append(px)

    # SHIELDS
    # The summing drops' own shields reach down to the summing tracks and up to the dummy ring.
    for shielded, x, top_y in drop_shields:
        box(top, M5, x - 0.18, max(track_y[net] for net in shielded) + 0.5, x + 0.18, top_y)

    # A guarded net that comes down from the upper row gets a vssa line beside its Metal5 drop on each
    # side without a column, down to the group's outer shield. Clock drops 4 um away gave each summing
    # node 0.84 fF to ps and each refresh plate 0.6 to 0.8 fF to pa and psb. On a refresh plate every
    # fF to a clock moves the output common mode by about 30 mV.
    taken_x = ([px for _, px, _, upper in terminals if upper] + [px for _, px, _ in drops]
               + [x for _, x, _ in drop_shields])
    for group in GUARDED:
        outer = max(track_y[shield] for shield in shields(group))
        for net, px, _, upper in terminals:
            if not upper or net not in group:
                continue
            for x in (px - COLUMN, px + COLUMN):
                if all(abs(x - other) >= COLUMN - 0.1 for other in taken_x):
                    box(top, M5, x - 0.18, outer - 0.18, x + 0.18, edge + 0.18)
                    square(top, V4, x, outer, CUT)
                    taken_x.append(x)

    # The channel's are strapped to vssa on Metal5 left of every column.
    strap = min(min(xs) for xs in reach.values() if xs) - 2.0
    ends = [track_y["vssa"]]
    for group in GUARDED:
        span = [x for net in group for x in reach[net]]
        for shield in shields(group):
            y = track_y[shield]
            box(top, M4, strap - 0.3, y - WIRE / 2, max(span) + 1.0, y + WIRE / 2)
            square(top, V4, strap, y, CUT)
            ends.append(y)
    square(top, V4, strap, track_y["vssa"], CUT)
    reach["vssa"].append(strap)
    box(top, M5, strap - 0.18, min(ends) - 0.18, strap + 0.18, max(ends) + 0.18)

    # TRACKS AND PORT LABELS
    for net in nets:
        xs = reach[net] or [0.0]
        y = track_y[net]
        box(top, M4, min(xs) - 0.3, y - WIRE / 2, max(max(xs) + 0.3, min(xs) + 1.0), y + WIRE / 2)
        if net in ports:
            box(top, M4_PIN, min(xs) - 0.3, y - WIRE / 2, min(xs) + 0.7, y + WIRE / 2)
            top.add(gdstk.Label(net, (snap(min(xs) + 0.2), y), layer=M4_TEXT[0], texttype=M4_TEXT[1]))

    library.add(top, *top.dependencies(True))
    library.write_gds(str(out_path))
    return top


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "mdac1.gds"
    cell = build(target)
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"{target}: {x2 - x1:.1f} x {y2 - y1:.1f} um")
