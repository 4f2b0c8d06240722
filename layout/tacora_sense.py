# Draws tacora_sense with the kit's PCells; run: make layout
import math
import os
import sys
from collections import Counter

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402

OUTPUT = globals().get("out", "build/layout/tacora_sense.gds")
SCHEMATIC = globals().get("schematic", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice",
                                                   "tacora_sense.spice"))

# FLOORPLAN: devices are found by the name of their group in the schematic (XMP1_3 is in MP1)
CORE_BRANCHES = ["MP1", "MP2", "MP3"]
MIRROR_UNIT = "MP2"            # its unit sizes the mirror bank and its dummies
CASCODE_UNIT = "MC2"
CASCODE_ORDER = ["MC5N", "MC5", "MC6", "MC1", "MC2", "MC3", "MC8", "MC9", "MC11"]
PAIR_DIODE, PAIR_MULTIPLE = "M1", "M2"
ARRAY_ROWS = 4                 # common-centroid array of the pair
RESISTOR = ["M3", "M4"]
RESISTOR_ROWS = 6              # serpentine rows of each long-L chain
DIVIDER_TOP, DIVIDER_BOTTOM = "M5", "M6"
NTC = "N7"
NTC_COLUMNS = 16

PORTS = ["VDDA", "VSS", "EN", "TEN", "VPTAT", "VNTC", "VRAMP", "ICMP", "ITST"]
PROBED = ["VPG", "G1", "G34", "X", "VGD", "VCP", "SN", "ENB", "ENI"]  # inner nets that the benches read
SHORT_NETS = ["VPTAT", "VNTC", "VGD", "G1"]  # their trunks are placed first, at their terminals

# PITCHES AND CLEARANCES
GRID = 0.005
GAP = 0.5             # between the footprints of neighbouring devices
WIRE = 0.26           # Metal2 drops, Metal3 tracks, Metal4 trunks
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6     # leaves room beside the via stacks of the rails
VIA = 0.19
PAD = 0.3             # Metal1 landing under a Via1
GATE_RISE = 0.6       # gate contact centre above the active's top
RING = 0.6            # substrate ring and tie strip width
TIE_GAP = 0.5         # from a tie strip to the actives above it
CHANNEL_GAP = 0.45    # from a row's top to its first track's centre
STRIP_GAP = 0.45      # from a channel's last track to the next strip
XS = RING + 0.8       # where the PMOS strips and the NWell begin
X_FIRST = XS + 0.7    # where the rows begin
BLOCK_GAP = 0.3       # between the rows of a serpentine

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tacora_sense")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25)}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
canvas = [top]        # the cell being drawn into


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    canvas[0].shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, x, y):
    canvas[0].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


# SCHEMATIC

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return round(float(text[:-1]) * scale[text[-1]] / 1e-6, 6)
    return round(float(text) / 1e-6, 6)


def read_schematic(path):
    lines = []
    with open(path) as deck:
        for line in deck:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = subcircuits[tokens[1]] = {"ports": tokens[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            current["lines"].append((tokens[0][1:], words[:-1], words[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    devices = []
    for device, nets, model, params in subcircuits[name]["lines"]:
        if mapping is not None:
            nets = [mapping.get(net, f"{prefix}{net}") for net in nets]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, f"{prefix}{device}/", inner)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if set(params) - {"w", "l", "as", "ad", "ps", "pd"}:
                raise SystemExit(f"{device}: only w and l are drawn, not {sorted(params)}")
            devices.append({"name": prefix + device, "kind": model[-4:], "w": value(params["w"]),
                            "l": value(params["l"]), "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]})
        elif model == "cap_cmim":
            devices.append({"name": prefix + device, "kind": "cmim", "w": value(params["w"]),
                            "l": value(params["l"]), "top": nets[0], "bottom": nets[1]})
        else:
            raise SystemExit(f"{device}: no drawing for model {model}")
    return devices


def group(name):
    return name.split("_")[0]


def rail_of(kind):
    return "VSS" if kind == "nmos" else "VDDA"


def series_chains(devices):
    """Devices joined through nodes that only two alike devices share, as (name, nodes, units)."""
    transistors = [d for d in devices if d["kind"] != "cmim"]
    ends = Counter()
    for d in transistors:
        ends[d["d"]] += 1
        ends[d["s"]] += 1
    fixed = set(PORTS) | {d["g"] for d in transistors}
    fixed |= {net for d in devices if d["kind"] == "cmim" for net in (d["top"], d["bottom"])}
    users = {}
    for d in transistors:
        if d["b"] != rail_of(d["kind"]):
            raise SystemExit(f"{d['name']}: bulk {d['b']} is not the well or substrate")
        for net in (d["d"], d["s"]):
            users.setdefault(net, []).append(d)

    def alike(a, b):
        return all(a[key] == b[key] for key in ("kind", "w", "l", "g"))

    def links(net):
        pair = users[net]
        return ends[net] == 2 and net not in fixed and len(pair) == 2 and alike(*pair)

    chains, taken = [], set()
    for d in transistors:
        if d["name"] in taken or (links(d["d"]) and links(d["s"])):
            continue
        start = d["s"] if links(d["d"]) else d["d"]
        nodes, units, current = [start], [], d
        while True:
            units.append(current)
            taken.add(current["name"])
            following = current["s"] if nodes[-1] == current["d"] else current["d"]
            nodes.append(following)
            if not links(following):
                break
            current = next(u for u in users[following] if u is not current)
        if nodes[0] == rail_of(d["kind"]):
            nodes, units = nodes[::-1], units[::-1]
        chains.append({"name": group(units[0]["name"]), "kind": d["kind"], "w": d["w"], "l": d["l"],
                       "gate": d["g"], "nodes": nodes, "units": [u["name"] for u in units]})
    if len(taken) != len(transistors):
        raise SystemExit("a closed ring of series devices cannot be drawn")
    return chains


DEVICES = flatten(read_schematic(SCHEMATIC), "tacora_sense")
CHAINS = series_chains(DEVICES)
CAPACITORS = [d for d in DEVICES if d["kind"] == "cmim"]


def chains_in(name):
    return [c for c in CHAINS if c["name"] == name]


# KIT UNITS

units = {}


def unit(kind, w, l):
    key = (kind, w, l)
    if key not in units:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        activ = pya.DBox()
        for shape in cell.shapes(layer["Activ"]).each():
            activ += shape.dbbox()
        columns = sorted({(s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top)
                          for s in cell.shapes(layer["Metal1"]).each()})
        gate = next(cell.shapes(layer["GatPoly"]).each()).dbbox()
        left, right = pya.DBox(*columns[0]), pya.DBox(*columns[-1])
        rows = max(activ.height() + BLOCK_GAP, max(activ.height(), 0.36) + 0.24)
        units[key] = {"cell": cell, "activ": activ, "gate": gate, "left": left, "right": right,
                      "pitch": right.left - left.left, "row_pitch": snap(rows)}
    return units[key]


# ELEMENTS: a series stack of units sharing their diffusion, a serpentine of such rows, or the MIM

def stack(chain, nodes=None):
    return {"shape": "stack", "name": chain["name"], "kind": chain["kind"], "w": chain["w"],
            "l": chain["l"], "gate": chain["gate"], "nodes": nodes or chain["nodes"]}


def dummy(kind, w, l):
    rail = rail_of(kind)
    return {"shape": "stack", "name": "dummy", "kind": kind, "w": w, "l": l, "gate": rail,
            "nodes": [rail, rail]}


def serpentine(chain, columns):
    element = stack(chain)
    element["shape"] = "serpentine"
    element["columns"] = min(columns, len(chain["nodes"]) - 1)
    return element


def capacitor(device):
    return {"shape": "cmim", "name": device["name"], "kind": "cmim", "w": device["w"], "l": device["l"],
            "nodes": [device["bottom"], device["top"]]}


def jogged(element):
    # A short gate sits too close to its source and drain for three drops: its contact is led
    # past the drain on Metal1 and dropped there.
    return (element["shape"] == "stack" and len(element["nodes"]) == 2 and element["l"] < 0.6
            and element["gate"] not in element["nodes"])


def width(element):
    if element["shape"] == "cmim":
        return element["w"] + 6.5
    u = unit(element["kind"], element["w"], element["l"])
    count = element["columns"] if element["shape"] == "serpentine" else len(element["nodes"]) - 1
    span = u["activ"].width() + (count - 1) * u["pitch"]
    if jogged(element):
        span += 0.55 + PAD / 2 - 0.15 + WIRE / 2
    return span


def via_stack(x, y, lower, upper):
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = sorted((order.index(lower), order.index(upper)))
    for k in range(first, last):
        square(vias[k], x, y, VIA)
    for k in range(first, last + 1):
        if order[k] == "Metal1":
            square("Metal1", x, y, PAD)
        else:
            rect(order[k], x - 0.19, y - 0.25, x + 0.19, y + 0.25)


def strap(x, y, strip_top):
    """Metal1 from a column down into the tie strip below."""
    rect("Metal1", x - 0.13, strip_top - 0.1, x + 0.13, y)


def gate_contact(gates, gate_top, yc):
    """A neck from each gate, a strap across and one contact; returns the contact's x."""
    neck = min(gates[0].width(), 0.32)
    for g in gates:
        gx = g.center().x
        rect("GatPoly", gx - neck / 2, gate_top - 0.01, gx + neck / 2, yc)
    g_left, g_right = gates[0].center().x, gates[-1].center().x
    rect("GatPoly", g_left - 0.16, yc - 0.16, g_right + 0.16, yc + 0.16)
    xg = snap((g_left + g_right) / 2)
    square("Cont", xg, yc, 0.16)
    rect("Metal1", xg - 0.15, yc - 0.17, xg + 0.15, yc + 0.17)
    return xg


def tie_gate(xg, yc, x_column, activ_top):
    """The gate contact led on Metal1 to a column of its own net."""
    rect("Metal1", min(xg, x_column) - 0.15, yc - 0.17, max(xg, x_column) + 0.15, yc + 0.17)
    rect("Metal1", x_column - 0.13, activ_top - 0.1, x_column + 0.13, yc + 0.17)


def grow(x, y):
    """Metal1 of a bare column grown to the kit's least area."""
    rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def land(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, VIA)


def draw_stack(element, x, base, rail, strip_top):
    u = unit(element["kind"], element["w"], element["l"])
    nodes = element["nodes"]
    n, pitch = len(nodes) - 1, u["pitch"]
    x0 = x - u["activ"].left
    y0 = base - u["activ"].bottom
    for k in range(n):
        place(u["cell"], x0 + k * pitch, y0)
    activ_top = y0 + u["activ"].top
    yc = activ_top + GATE_RISE
    column = [x0 + u["left"].center().x + k * pitch for k in range(n + 1)]
    for k in range(1, n):
        grow(column[k], y0 + u["left"].center().y)

    gates = [u["gate"].moved(pya.DVector(x0 + k * pitch, y0)) for k in range(n)]
    xg = gate_contact(gates, y0 + u["gate"].top, yc)

    terminals = []
    yv = activ_top - 0.15
    for k in (0, n):
        if nodes[k] == rail:
            strap(column[k], activ_top, strip_top)
        elif k == 0 or nodes[n] != nodes[0]:
            land(column[k], yv)
            terminals.append((column[k], yv, nodes[k]))
    if element["gate"] in (nodes[0], nodes[n]):
        tie_gate(xg, yc, column[0 if element["gate"] == nodes[0] else n], activ_top)
    else:
        if jogged(element):
            xj = column[n] + 0.55
            rect("Metal1", xg - 0.15, yc - 0.17, xj + PAD / 2, yc + 0.17)
            xg = xj
        square("Via1", xg, yc, VIA)
        terminals.append((xg, yc, element["gate"]))
    return terminals, yc + 0.17, activ_top


def draw_serpentine(element, x, base, rail, strip_top):
    """A series chain folded into rows that run back and forth, top row first; the gates of each
    column are joined in poly, and the chain turns between rows on Metal1 at the row ends."""
    u = unit(element["kind"], element["w"], element["l"])
    nodes = element["nodes"]
    count, columns = len(nodes) - 1, element["columns"]
    rows = math.ceil(count / columns)
    pitch = u["pitch"]
    x0 = x - u["activ"].left

    def row_origin(r):
        return base + (rows - 1 - r) * u["row_pitch"] - u["activ"].bottom

    def column(b):
        return x0 + u["left"].center().x + b * pitch

    spots = {}
    lowest = {}
    for s in range(count):
        r, p = divmod(s, columns)
        c = p if r % 2 == 0 else columns - 1 - p
        place(u["cell"], x0 + c * pitch, row_origin(r))
        lowest[c] = r
        left, right = (s, s + 1) if r % 2 == 0 else (s + 1, s)
        spots.setdefault(left, set()).add((r, c))
        spots.setdefault(right, set()).add((r, c + 1))

    # gate columns joined through the gaps between rows
    for c, r in lowest.items():
        g = u["gate"]
        rect("GatPoly", x0 + c * pitch + g.left, row_origin(r) + g.bottom, x0 + c * pitch + g.right,
             row_origin(0) + g.top)
    activ_top = row_origin(0) + u["activ"].top
    yc = activ_top + GATE_RISE
    gates = [u["gate"].moved(pya.DVector(x0 + c * pitch, row_origin(0))) for c in range(columns)]
    xg = gate_contact(gates, row_origin(0) + u["gate"].top, yc)

    terminals = []
    for k, places in spots.items():
        places = sorted(places)
        ys = [row_origin(r) + u["left"].center().y for r, _ in places]
        xs = column(places[0][1])
        if len(places) == 2:
            rect("Metal1", xs - 0.13, min(ys), xs + 0.13, max(ys))
        elif 0 < k < count:
            grow(xs, ys[0])
        elif k == count and nodes[k] == rail and places[0][0] == rows - 1:
            strap(xs, row_origin(rows - 1) + u["activ"].top, strip_top)
        elif k == 0:
            land(xs, activ_top - 0.15)
            terminals.append((xs, activ_top - 0.15, nodes[0]))
        else:
            raise SystemExit(f"{element['name']}: its end {nodes[k]} cannot leave the serpentine")
    if element["gate"] == nodes[0]:
        tie_gate(xg, yc, column(0), activ_top)
    else:
        square("Via1", xg, yc, VIA)
        terminals.append((xg, yc, element["gate"]))
    return terminals, yc + 0.17, activ_top


def draw_cap(element, x, base, rail, strip_top):
    bottom, top_plate = element["nodes"]
    w, l = element["w"], element["l"]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    x_cap = x + 2.0
    place(cell, x_cap, base + 0.6)

    # bottom plate led out on Metal5, top plate on TopMetal1 to its own Metal5 island
    rect("Metal5", x, base + 0.6, x_cap, base + 2.2)
    x_top = x_cap + w + 2.6
    rect("TopMetal1", x_cap + w - 2.0, base + 0.6, x_top + 0.82, base + 2.24)
    rect("Metal5", x_top - 0.5, base + 0.6, x_top + 0.5, base + 2.24)
    square("TopVia1", x_top, base + 1.42, 0.42)
    terminals = []
    for xv, net in ((x + 0.6, bottom), (x_top, top_plate)):
        if net == rail:
            via_stack(xv, base + 1.0, "Metal5", "Metal1")
            strap(xv, base + 1.0, strip_top)
        else:
            via_stack(xv, base + 1.0, "Metal5", "Metal2")
            terminals.append((xv, base + 1.0, net))
    return terminals, base + 0.6 + l + 0.6, base + 0.6 + l


def draw(element, x, base, rail, strip_top):
    """Places an element with its active's lower left corner at (x, base); returns its terminals
    (x, y, net) on Metal2, the top of what it drew and the top of its actives."""
    painter = {"stack": draw_stack, "serpentine": draw_serpentine, "cmim": draw_cap}[element["shape"]]
    return painter(element, x, base, rail, strip_top)


# PLACEMENT PATTERNS

def interleaved(many, few):
    """The few spread evenly among the many."""
    if len(few) > len(many):
        many, few = few, many
    if not few:
        return list(many)
    total = len(many) + len(few)
    places = {round((i + 0.5) * total / len(few) - 0.5) for i in range(len(few))}
    result, a, b = [], iter(many), iter(few)
    for position in range(total):
        result.append(next(b) if position in places else next(a))
    return result


def new_row(kind):
    return {"kind": kind, "items": [], "end": 0.0}


def add(row, element, at=None):
    at = row["end"] if at is None else at
    row["items"].append((at, element))
    row["end"] = max(row["end"], at + width(element) + GAP)


def spread(groups):
    """Elements of several groups in one sequence, each group spread evenly along it."""
    keyed = [((i + 0.5) / len(g), n, e) for n, g in enumerate(groups) for i, e in enumerate(g)]
    return [e for _, _, e in sorted(keyed, key=lambda item: item[:2])]


# PAIR: M1 stacks placed point-symmetric about the array's centre, M2 units in the other slots

pair_stacks = chains_in(PAIR_DIODE)
pair_units = chains_in(PAIR_MULTIPLE)
pair_size = (pair_units[0]["kind"], pair_units[0]["w"], pair_units[0]["l"])
stack_slots = len(pair_stacks[0]["nodes"]) - 1
array_columns = math.ceil((len(pair_stacks) * stack_slots + len(pair_units)) / ARRAY_ROWS)
grid = [[None] * array_columns for _ in range(ARRAY_ROWS)]
for j, chain in enumerate(pair_stacks):
    r = ARRAY_ROWS // 2 - 1 - j // 2
    c = (array_columns - stack_slots) // 2 - (j // 2)
    element = stack(chain)
    if j % 2:
        r, c = ARRAY_ROWS - 1 - r, array_columns - stack_slots - c
        element = stack(chain, chain["nodes"][::-1])
    if r < 0 or c < 0 or any(grid[r][c + k] for k in range(stack_slots)):
        raise SystemExit(f"{PAIR_DIODE}: {len(pair_stacks)} stacks do not fit the pair's array")
    grid[r][c] = element
    for k in range(1, stack_slots):
        grid[r][c + k] = "taken"
free = iter(pair_units)
for r in range(ARRAY_ROWS):
    for c in range(array_columns):
        if grid[r][c] is None:
            grid[r][c] = next((stack(chain) for chain in free), None)

slot = width(dummy(*pair_size)) + GAP
pair_rows = []
for r in range(ARRAY_ROWS + 2):
    row = new_row("nmos")
    add(row, dummy(*pair_size), 0.0)
    for c in range(array_columns):
        element = dummy(*pair_size) if r in (0, ARRAY_ROWS + 1) else grid[r - 1][c]
        if isinstance(element, dict):
            span = (stack_slots if element["name"] == PAIR_DIODE else 1) * slot - GAP
            add(row, element, (c + 1) * slot + (span - width(element)) / 2)
    add(row, dummy(*pair_size), (array_columns + 1) * slot)
    pair_rows.append(row)

# RESISTOR: M3 and M4 side by side, each folded into serpentine rows
resistor = new_row("nmos")
for name in RESISTOR:
    for chain in chains_in(name):
        add(resistor, serpentine(chain, math.ceil((len(chain["nodes"]) - 1) / RESISTOR_ROWS)))

# DIVIDER: the M5 units between dummies, M6 folded to the height of M5, the NTC stack folded
divider = new_row("nmos")
tops = chains_in(DIVIDER_TOP)
add(divider, dummy(tops[0]["kind"], tops[0]["w"], tops[0]["l"]))
for chain in tops:
    add(divider, stack(chain))
add(divider, dummy(tops[0]["kind"], tops[0]["w"], tops[0]["l"]))
tall = unit(tops[0]["kind"], tops[0]["w"], tops[0]["l"])["activ"].height()
for chain in chains_in(DIVIDER_BOTTOM):
    u = unit(chain["kind"], chain["w"], chain["l"])
    rows_fit = max(1, int((tall - u["activ"].height()) / u["row_pitch"]) + 1)
    add(divider, serpentine(chain, math.ceil((len(chain["nodes"]) - 1) / rows_fit)))
for chain in chains_in(NTC):
    add(divider, serpentine(chain, NTC_COLUMNS))

# MIRROR BANK: each core branch's stacks spread over the rows and along each row, the output
# stacks among them, every other row mirrored so that the branches share one centroid
mirror_size = next((c["kind"], c["w"], c["l"]) for c in CHAINS if c["name"] == MIRROR_UNIT)
cascode_size = next((c["kind"], c["w"], c["l"]) for c in CHAINS if c["name"] == CASCODE_UNIT)
branches = [chains_in(name) for name in CORE_BRANCHES]
outputs = [c for c in CHAINS if c["name"].startswith("MP") and c["name"] not in CORE_BRANCHES
           and (c["kind"], c["w"], c["l"]) == mirror_size]
cascodes = [c for c in CHAINS if c["name"].startswith("MC") and (c["kind"], c["w"], c["l"]) == cascode_size]
cascodes.sort(key=lambda c: (CASCODE_ORDER.index(c["name"]) if c["name"] in CASCODE_ORDER else len(CASCODE_ORDER),
                             c["units"][0]))

cascode_row = new_row("pmos")
add(cascode_row, dummy(*cascode_size))
for chain in cascodes:
    add(cascode_row, stack(chain))
add(cascode_row, dummy(*cascode_size))

taken = {id(c) for b in branches for c in b} | {id(c) for c in outputs} | {id(c) for c in cascodes}
taken |= {id(c) for name in [PAIR_DIODE, PAIR_MULTIPLE, DIVIDER_TOP, DIVIDER_BOTTOM, NTC] + RESISTOR
          for c in chains_in(name)}
control_n = [stack(c) for c in CHAINS if id(c) not in taken and c["kind"] == "nmos"]
control_p = [stack(c) for c in CHAINS if id(c) not in taken and c["kind"] == "pmos"]

# tall devices stand in the divider row, the MIM at its end
for element in [e for e in control_n if e["w"] >= 4]:
    add(divider, element)
    control_n.remove(element)
for device in CAPACITORS:
    add(divider, capacitor(device))



def mirror_bank(count):
    """The bank in count rows: stacks dealt to the rows in turn, outputs to the shortest row."""
    dealt = [[[] for _ in branches] for _ in range(count)]
    turn = 0
    for n, branch in enumerate(branches):
        for chain in branch:
            dealt[turn % count][n].append(stack(chain))
            turn += 1
    lengths = [sum(width(e) + GAP for b in row for e in b) for row in dealt]
    shares = [[] for _ in range(count)]
    for chain in sorted(outputs, key=lambda c: c["units"][0]):
        m = lengths.index(min(lengths))
        shares[m].append(stack(chain))
        lengths[m] += width(shares[m][-1]) + GAP
    rows = []
    for m in range(count):
        sequence = interleaved(spread(dealt[m]), shares[m])
        if m % 2:
            sequence = sequence[::-1]
        row = new_row("pmos")
        add(row, dummy(*mirror_size))
        for element in sequence:
            add(row, element)
        add(row, dummy(*mirror_size))
        rows.append(row)
    return rows


def height(element):
    if element["shape"] == "cmim":
        return element["l"] + 1.2
    u = unit(element["kind"], element["w"], element["l"])
    if element["shape"] == "serpentine":
        return math.ceil((len(element["nodes"]) - 1) / element["columns"]) * u["row_pitch"]
    return u["activ"].height()


# rows cost about 5 um each beside their devices: the count of mirror rows is chosen for the
# least area of the whole
ROW_COST = 5.0
others = pair_rows + [resistor, divider, cascode_row]
row_length = max(row["end"] for row in others)
other_height = sum(max(height(e) for _, e in row["items"]) + ROW_COST for row in others)
mirror_height = unit(*mirror_size)["activ"].height() + ROW_COST


def estimate(rows):
    return max(row_length, max(row["end"] for row in rows)) * (other_height + len(rows) * mirror_height)


mirror_rows = min((mirror_bank(count) for count in range(1, 9)), key=estimate)

# SMALL DEVICES: into the rows nearest the other side first. The rows may grow by WIDEN, which
# costs less than one more row.
WIDEN = 4.0
row_length = max(row_length, max(row["end"] for row in mirror_rows))
nmos_rows = [resistor] + pair_rows + [divider]
pmos_rows = [cascode_row] + mirror_rows


def filling(limit, spare):
    ends = {id(row): row["end"] for row in nmos_rows + pmos_rows}
    plan = []
    for elements, rows_in_order, kind in ((control_n, nmos_rows[::-1], "nmos"), (control_p, pmos_rows, "pmos")):
        for element in elements:
            need = width(element) + GAP
            row = next((r for r in rows_in_order if ends[id(r)] + need <= limit), None)
            if row is None:
                if not spare:
                    return None
                row = new_row(kind)
                rows_in_order = rows_in_order + [row]
                ends[id(row)] = 0.0
                if kind == "nmos":
                    nmos_rows.append(row)
                else:
                    pmos_rows.insert(1, row)
            ends[id(row)] += need
            plan.append((row, element))
    return plan


plan = next((p for p in (filling(row_length + k * 0.5, False) for k in range(int(WIDEN / 0.5) + 1)) if p),
            None) or filling(row_length, True)
for row, element in plan:
    add(row, element)
ROWS = nmos_rows + pmos_rows

# DRAWING: each row into a cell of its own with its strip at y = 0, moved into place later

for index, row in enumerate(ROWS):
    cell = layout.create_cell(f"tacora_sense_row{index}")
    canvas[0] = cell
    strip_top = RING
    base = strip_top + TIE_GAP
    rail = rail_of(row["kind"])
    terminals, row_top, activ_top = [], base, base
    left, right = None, None
    for at, element in row["items"]:
        x = X_FIRST + at
        found, element_top, element_activ = draw(element, x, base, rail, strip_top)
        terminals += found
        row_top = max(row_top, element_top)
        activ_top = max(activ_top, element_activ)
        left = x if left is None else min(left, x)
        right = x + width(element) if right is None else max(right, x + width(element))
    if row["kind"] == "pmos":
        # one implant over the row: the units' own pSD would stand closer than pSD.b allows
        rect("pSD", left - 0.18, base - 0.3, right + 0.18, row_top)
    row.update(cell=cell, terminals=terminals, top=row_top, activ_top=activ_top, left=left, right=right)
canvas[0] = top
cell_right = max(row["right"] for row in ROWS) + 1.4 + RING
pmos_right = max(row["right"] for row in ROWS if row["kind"] == "pmos") + 0.5

# TRUNKS on Metal4, one for each port, each probed net and each net that leaves its row, placed
# near the net's terminals where no other trunk runs beside it
reach = {}
for r, row in enumerate(ROWS):
    for x, _, net in row["terminals"]:
        reach.setdefault(net, []).append((r, x))
first_pmos = next(r for r, row in enumerate(ROWS) if row["kind"] == "pmos")
for r in range(first_pmos, len(ROWS)):
    reach.setdefault("VDDA", []).append((r, None))
reach.setdefault("VSS", []).append((0, None))
trunk_nets = [net for net, places in reach.items()
              if len({r for r, _ in places}) > 1 or net in PORTS or net in PROBED]
obstacles = []  # (row, x) of Metal4 drawn inside the rows
for r, row in enumerate(ROWS):
    for at, element in row["items"]:
        if element["shape"] == "cmim":
            obstacles += [(r, X_FIRST + at + 0.6), (r, X_FIRST + at + element["w"] + 4.6)]


def wanted(net):
    xs = sorted(x for _, x in reach[net] if x is not None)
    if not xs:
        return XS + 0.5 if net == "VDDA" else RING + 1.0
    return xs[len(xs) // 2]


order = [n for n in SHORT_NETS if n in trunk_nets]
order += sorted((n for n in trunk_nets if n not in order),
                key=lambda n: -(max(r for r, _ in reach[n]) - min(r for r, _ in reach[n])))
trunk_x, trunk_rows = {}, {}
for net in order:
    rows_used = {r for r, _ in reach[net]}
    low, high = min(rows_used), max(rows_used)
    start = wanted(net)
    for step in range(4000):
        x = snap(start + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1))
        if not RING + 0.5 <= x <= cell_right - RING - 0.5:
            continue
        clash = any(abs(x - trunk_x[other]) < TRUNK_PITCH - 1e-6 and not (trunk_rows[other][1] < low or
                    trunk_rows[other][0] > high) for other in trunk_x)
        clash |= any(low <= r <= high and abs(x - xo) < TRUNK_PITCH + 0.2 for r, xo in obstacles)
        if not clash:
            break
    else:
        raise SystemExit(f"no room for the trunk of {net}")
    trunk_x[net], trunk_rows[net] = x, (low, high)

# CHANNELS: left-edge packing of each row's nets onto Metal3 tracks
for r, row in enumerate(ROWS):
    spans = {}
    for x, _, net in row["terminals"]:
        spans.setdefault(net, []).append(x)
    for net in list(spans):
        if net in trunk_x:
            spans[net].append(trunk_x[net])
        elif len(spans[net]) < 2:
            del spans[net]
    tracks, assigned = [], {}
    for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
        lo, hi = min(xs) - 0.15, max(xs) + 0.15
        if hi - lo < 0.6:
            lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
        k = next((k for k, end in enumerate(tracks) if end + 0.3 <= lo), len(tracks))
        if k == len(tracks):
            tracks.append(hi)
        tracks[k] = hi
        assigned[net] = (k, lo, hi)
    row["tracks"], row["track_count"] = assigned, len(tracks)

y = 0.0
for r, row in enumerate(ROWS):
    row["y"] = y
    if row["track_count"]:
        last = row["top"] + CHANNEL_GAP + (row["track_count"] - 1) * TRACK_PITCH
        y = math.ceil((y + last + WIRE / 2 + STRIP_GAP) / 0.05) * 0.05
    else:
        y = math.ceil((y + row["top"] + 0.4) / 0.05) * 0.05
    top.insert(pya.DCellInstArray(row["cell"].cell_index(), pya.DTrans(pya.DVector(0, snap(row["y"])))))
cell_top = y + RING

trunk_span = {net: [] for net in trunk_x}
for row in ROWS:
    track_y = {net: row["y"] + row["top"] + CHANNEL_GAP + k * TRACK_PITCH
               for net, (k, _, _) in row["tracks"].items()}
    for x, yv, net in row["terminals"]:
        end = track_y[net] + 0.15 if net in track_y else row["y"] + yv + 0.45
        rect("Metal2", x - WIRE / 2, row["y"] + yv - 0.15, x + WIRE / 2, end)
        if net not in track_y:
            continue
        square("Via2", x, track_y[net], VIA)
    for net, (k, lo, hi) in row["tracks"].items():
        rect("Metal3", lo, track_y[net] - WIRE / 2, hi, track_y[net] + WIRE / 2)
        if net in trunk_x:
            square("Via3", trunk_x[net], track_y[net], VIA)
            trunk_span[net].append(track_y[net])

# SUBSTRATE RING, TIE STRIPS AND WELL


def tie(x0, y0, x1, y1, p_type):
    rect("Activ", x0, y0, x1, y1)
    rect("Metal1", x0, y0, x1, y1)
    if p_type:
        rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    along_x = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    count = int((stop - start - 0.8) / 0.5) + 1
    offset = start + (stop - start - (count - 1) * 0.5) / 2
    for k in range(count):
        if along_x:
            square("Cont", offset + k * 0.5, (y0 + y1) / 2, 0.16)
        else:
            square("Cont", (x0 + x1) / 2, offset + k * 0.5, 0.16)


tie(0, 0, cell_right, RING, True)
tie(0, cell_top - RING, cell_right, cell_top, True)
tie(0, RING, RING, cell_top - RING, True)
tie(cell_right - RING, RING, cell_right, cell_top - RING, True)
pmos_y = []
for r, row in enumerate(ROWS):
    if r == 0:
        continue
    if row["kind"] == "nmos":
        tie(RING, row["y"], cell_right - RING, row["y"] + RING, True)
    else:
        tie(XS, row["y"], pmos_right, row["y"] + RING, False)
        pmos_y.append(row["y"] + RING / 2)
        pmos_top = row["y"] + row["activ_top"]
rect("NWell", XS - 0.3, pmos_y[0] - RING / 2 - 0.3, pmos_right + 0.3, pmos_top + 0.31)

via_stack(trunk_x["VSS"], RING / 2, "Metal1", "Metal4")
trunk_span["VSS"].append(RING / 2)
for yv in pmos_y:
    via_stack(trunk_x["VDDA"], yv, "Metal1", "Metal4")
    trunk_span["VDDA"].append(yv)
for net, span in trunk_span.items():
    if not span:
        raise SystemExit(f"net {net} reaches no channel")
    x = trunk_x[net]
    low, high = min(span), max(span)
    if high - low < 1.5:
        low, high = (high - 1.5, high) if high - 1.5 > RING else (low, low + 1.5)
    rect("Metal4", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    ytop = high + 0.15
    if net in PORTS:
        rect("Metal4.pin", x - WIRE / 2, ytop - 1.0, x + WIRE / 2, ytop)
    if net in PORTS or net in PROBED:
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ytop - 0.5))))
top.flatten(1, True)

# RULE MEASUREMENTS on the drawn shapes
def region(name):
    return pya.Region(top.begin_shapes_rec(layer[name]))


dbu = layout.dbu
activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
n_plus = (activ - psd) - nwell
p_ties = (activ & psd) - nwell
print(f"LU.b: farthest N+ area outside an NWell from a substrate tie: "
      f"{rules.farthest_from_ties(n_plus, p_ties, dbu):.2f} um (at most 20 um)")

WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for k in range(2, 6):
    WIDE_RULES += [(f"M{k}.e", f"Metal{k}", 0.39, 1.0, 0.24), (f"M{k}.f", f"Metal{k}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
for rule, name, wide, run, least in WIDE_RULES:
    metal = region(name)
    text = f"{rule}: {name} beside lines wider than {wide:g} um over a run above {run:g} um: "
    if metal.is_empty():
        print(text + f"no {name} drawn, so no such line drawn")
        continue
    space = rules.wide_line_space(metal, wide, run, dbu)
    lines = rules.count_wide(metal, wide, dbu)
    if space is None:
        print(text + "no such line drawn")
    elif space == math.inf:
        print(text + f"{lines} lines, none with a neighbour over such a run within 3 um")
    else:
        verdict = "met" if space >= least - 1e-9 else "NOT MET"
        print(text + f"{lines} lines, least space {space:.3f} um (at least {least:g} um, {verdict})")

box = top.dbbox()
print(f"tacora_sense: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
