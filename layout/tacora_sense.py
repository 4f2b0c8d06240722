# Draws tacora_sense with the kit's PCells; run: make layout
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402

OUTPUT = globals().get("out", "build/layout/tacora_sense.gds")

# UNIT SIZES AND COUNTS (um), as in the schematic
M1_W, M1_L, M1_COUNT = 2.0, 6.0, 4   # two in series, twice in parallel
M2_W, M2_L, M2_COUNT = 2.0, 6.0, 16
M2C_W, M2C_L = 8.0, 1.0
M4_W, M4_L, M4_COUNT = 0.3, 20.0, 3
M3_W, M3_L, M3_COUNT = 0.3, 20.0, 6
MNB_W, MNB_L = 0.4, 6.0
MCB_W, MCB_L, MCB_COUNT = 0.5, 10.0, 2
M5_W, M5_L, M5_COUNT = 10.0, 3.0, 3
M6_W, M6_L, M6_COUNT = 0.4, 20.0, 11
NTC_W, NTC_L, NTC_COUNT = 0.15, 0.13, 64
MP_W, MP_L = 8.0, 2.0          # mirror unit
MC_W, MC_L = 4.0, 1.0          # cascode unit
MP8_COUNT = 2                  # ramp source, units in series
CORE_LEG_COUNT = 4             # core branches: two in series, twice in parallel
MP10_W, MP10_L = 1.6, 2.0      # I/5 start-up sense
MC10_W, MC10_L = 0.8, 1.0
MSK_W, MSK_L = 0.15, 10.0
MCUT_W, MCUT_L = 0.5, 0.13
MTI_NW, MTI_PW, MTI_L = 0.3, 0.5, 0.13
MEI_L = 2.0                    # ENI pull-up, long against its power-down leakage
SWITCH_W, SWITCH_L = 0.15, 0.13  # start-up switches and gates, SN reset diodes, MSR4, enables and holds
MSR3_L, MSR5_L = 0.5, 5.0
CSN_W, CSN_L = 8.0, 8.0

# mirror legs: unit, cascode, cascode drain
CORE_LEGS = [("MP1", "MC1", "G1"), ("MP2", "MC2", "VPG"), ("MP3", "MC3", "G34")]
OUTPUT_LEGS = [("MP11", "MC11", "c11"), ("MP6_1", "MC6_1", "VNTC"), ("MP5", "MC5", "VGD"),
               ("MP5N", "MC5N", "VPTAT"), ("MP6_2", "MC6_2", "VNTC"), ("MP9", "MC9", "ICMP")]
MIRROR_LEGS = OUTPUT_LEGS[:3] + CORE_LEGS + OUTPUT_LEGS[3:]
PORTS = ["VDDA", "VSS", "EN", "TEN", "VPTAT", "VNTC", "VRAMP", "ICMP", "ITST"]
PROBED = ["VPG", "G1", "G34", "X", "VGD", "VCP", "SN", "ENB", "ENI"]  # inner nets that the benches read

# PITCHES AND CLEARANCES
GRID = 0.005
GAP = 0.5             # between the footprints of neighbouring devices
WIRE = 0.26           # Metal2 drops, Metal3 tracks, Metal4 trunks
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.5
VIA = 0.19
PAD = 0.3             # Metal1 landing under a Via1
GATE_RISE = 0.6       # gate contact centre above the active's top
RING = 1.0            # substrate ring and tie strip width
EDGE = 1.2            # from a row's left end to its first device

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tacora_sense")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25)}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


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
        units[key] = {"cell": cell, "activ": activ, "gate": gate, "left": left, "right": right,
                      "pitch": right.left - left.left}
    return units[key]


# ELEMENTS: one device, or a series stack of equal units sharing their diffusion

def device(name, kind, w, l, left, gate, right):
    return {"name": name, "kind": kind, "w": w, "l": l, "n": 1, "nets": (left, gate, right)}


def stack(name, kind, w, l, n, left, gate, right):
    return {"name": name, "kind": kind, "w": w, "l": l, "n": n, "nets": (left, gate, right)}


def dummy(kind, w, l):
    rail = "VSS" if kind == "nmos" else "VDDA"
    return device("dummy", kind, w, l, rail, rail, rail)


def capacitor(name, top_plate, bottom_plate):
    return {"name": name, "kind": "cmim", "nets": (bottom_plate, top_plate)}


def jogged(element):
    # A short gate sits too close to its source and drain for three drops: its contact is led
    # past the drain on Metal1 and dropped there.
    return element["n"] == 1 and element["l"] < 0.6


def width(element):
    if element["kind"] == "cmim":
        return CSN_W + 6.5
    u = unit(element["kind"], element["w"], element["l"])
    span = u["activ"].width() + (element["n"] - 1) * u["pitch"]
    if jogged(element):
        span += 0.55 + PAD / 2 - 0.15 + WIRE / 2
    return span


def draw_cap(element, x, y):
    bottom, top_plate = element["nets"]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CSN_W:g}u", "l": f"{CSN_L:g}u"})
    x_cap = x + 2.0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x_cap), snap(y + 0.6)))))

    # bottom plate led out on Metal5, top plate on TopMetal1 to its own Metal5 island
    rect("Metal5", x, y + 0.6, x_cap, y + 2.2)
    x_top = x_cap + CSN_W + 2.6
    rect("TopMetal1", x_cap + CSN_W - 2.0, y + 0.6, x_top + 0.82, y + 2.24)
    rect("Metal5", x_top - 0.5, y + 0.6, x_top + 0.5, y + 2.24)
    square("TopVia1", x_top, y + 1.42, 0.42)
    terminals = []
    for xv, net in ((x + 0.6, bottom), (x_top, top_plate)):
        via_stack(xv, y + 1.0, "Metal5", "Metal2")
        terminals.append((xv, y + 1.0, net))
    return terminals, y + 0.6 + CSN_L + 0.6


def draw(element, x, y):
    """Places an element with its active's lower left corner at (x, y); returns its terminals
    (x, y, net) on Metal2 and the top of what it drew."""
    if element["kind"] == "cmim":
        return draw_cap(element, x, y)
    u = unit(element["kind"], element["w"], element["l"])
    n, pitch = element["n"], u["pitch"]
    left_net, gate_net, right_net = element["nets"]
    x0 = x - u["activ"].left
    y0 = y - u["activ"].bottom
    for k in range(n):
        top.insert(pya.DCellInstArray(u["cell"].cell_index(),
                                      pya.DTrans(pya.DVector(snap(x0 + k * pitch), snap(y0)))))
    activ_top = y0 + u["activ"].top
    gate_top = y0 + u["gate"].top
    yc = activ_top + GATE_RISE

    # inner diffusions: Metal1 grown to the kit's least area
    for k in range(1, n):
        column = u["left"].moved(pya.DVector(x0 + k * pitch, y0))
        cx, cy = column.center().x, column.center().y
        half = max(column.height(), 0.36) / 2
        rect("Metal1", cx - 0.13, cy - half, cx + 0.13, cy + half)

    # gates: a neck each, a strap across, one contact
    gates = [u["gate"].moved(pya.DVector(x0 + k * pitch, y0)) for k in range(n)]
    neck = min(u["gate"].width(), 0.32)
    for g in gates:
        gx = g.center().x
        rect("GatPoly", gx - neck / 2, gate_top - 0.01, gx + neck / 2, yc)
    g_left, g_right = gates[0].center().x, gates[-1].center().x
    rect("GatPoly", g_left - 0.16, yc - 0.16, g_right + 0.16, yc + 0.16)
    xg = snap((g_left + g_right) / 2)
    square("Cont", xg, yc, 0.16)
    rect("Metal1", xg - 0.15, yc - 0.17, xg + 0.15, yc + 0.17)

    # source and drain landings
    xl = x0 + u["left"].center().x
    xr = x0 + (n - 1) * pitch + u["right"].center().x
    yv = activ_top - 0.15
    for xs in (xl, xr):
        square("Metal1", xs, yv, PAD)
        square("Via1", xs, yv, VIA)
    terminals = [(xl, yv, left_net), (xr, yv, right_net)]

    if jogged(element):
        xj = xr + 0.55
        rect("Metal1", xg - 0.15, yc - 0.17, xj + PAD / 2, yc + 0.17)
        xg = xj
    square("Via1", xg, yc, VIA)
    terminals.append((xg, yc, gate_net))
    return terminals, yc + 0.17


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


# PLACEMENT PATTERNS

def interleaved(many, few):
    """The few spread evenly among the many."""
    if len(few) > len(many):
        many, few = few, many
    total = len(many) + len(few)
    places = {round((i + 0.5) * total / len(few) - 0.5) for i in range(len(few))}
    result, a, b = [], iter(many), iter(few)
    for position in range(total):
        result.append(next(b) if position in places else next(a))
    return result


def series(name, kind, w, l, count, top_net, gate_net, bottom_net, first=1):
    """Units first..count of a series chain name_k whose inner nodes are x<suffix>_k."""
    nodes = [top_net] + [f"x{name[1:]}_{k}" for k in range(1, count)] + [bottom_net]
    return [device(f"{name}_{k}", kind, w, l, nodes[k], gate_net, nodes[k - 1])
            for k in range(first, count + 1)]


# ROWS, bottom to top

core_units = [device(f"M2_{k}", "nmos", M2_W, M2_L, "X", "G1", "d2") for k in range(1, M2_COUNT + 1)]
pair_units = [stack("M1a", "nmos", M1_W, M1_L, M1_COUNT // 2, "G1", "G1", "VSS"),
              stack("M1b", "nmos", M1_W, M1_L, M1_COUNT // 2, "VSS", "G1", "G1")]
quarter = len(core_units) // 4
core = ([dummy("nmos", M2_W, M2_L)]
        + core_units[:quarter] + pair_units[:1] + core_units[quarter:3 * quarter] + pair_units[1:]
        + core_units[3 * quarter:]
        + [dummy("nmos", M2_W, M2_L)])

m6_nodes = ["VPTAT"] + [f"x6_{k}" for k in range(1, M6_COUNT)] + ["VSS"]
m6_left = M6_COUNT // 2
divider = ([dummy("nmos", M6_W, M6_L),
            stack("M6a", "nmos", M6_W, M6_L, m6_left, m6_nodes[0], "VGD", m6_nodes[m6_left]),
            dummy("nmos", M5_W, M5_L)]
           + [device(f"M5_{k}", "nmos", M5_W, M5_L, "VPTAT", "VGD", "VGD") for k in range(1, M5_COUNT + 1)]
           + [dummy("nmos", M5_W, M5_L),
              stack("M6b", "nmos", M6_W, M6_L, M6_COUNT - m6_left, m6_nodes[m6_left], "VGD", "VSS"),
              dummy("nmos", M6_W, M6_L)])

resistor = ([dummy("nmos", M3_W, M3_L)]
            + interleaved(series("M3", "nmos", M3_W, M3_L, M3_COUNT, "G34", "G34", "VSS"),
                          series("M4", "nmos", M4_W, M4_L, M4_COUNT, "X", "G34", "VSS"))
            + [dummy("nmos", M3_W, M3_L)])

control_n = [stack("NTC", "nmos", NTC_W, NTC_L, NTC_COUNT, "VSS", "VNTC", "VNTC"),
             device("M2C", "nmos", M2C_W, M2C_L, "d2", "VGD", "VPG"),
             device("MNB", "nmos", MNB_W, MNB_L, "nb", "G1", "VCP"),
             device("MNS", "nmos", SWITCH_W, SWITCH_L, "VSS", "ENI", "nb"),
             device("MSK", "nmos", MSK_W, MSK_L, "VSS", "VSS", "SN"),
             device("MTI_N", "nmos", MTI_NW, MTI_L, "VSS", "TEN", "TENB"),
             device("MSI_N", "nmos", SWITCH_W, SWITCH_L, "VSS", "SN", "SUE"),
             device("MSI_E", "nmos", SWITCH_W, SWITCH_L, "VSS", "ENB", "SUE"),
             device("MSB_N", "nmos", SWITCH_W, SWITCH_L, "ENB", "SUE", "SUEB"),
             device("MSU2", "nmos", SWITCH_W, SWITCH_L, "G1", "SUE", "su"),
             device("MSU3", "nmos", SWITCH_W, SWITCH_L, "ENB", "SUE", "VCP"),
             device("MSU5", "nmos", SWITCH_W, SWITCH_L, "VGD", "SUE", "su2"),
             device("MSU7", "nmos", SWITCH_W, SWITCH_L, "ENB", "SUE", "su3"),
             device("MSU6", "nmos", SWITCH_W, SWITCH_L, "su3", "SUE", "VPG"),
             device("MSR1", "nmos", SWITCH_W, SWITCH_L, "sr1", "SN", "SN"),
             device("MSR2", "nmos", SWITCH_W, SWITCH_L, "sr2", "sr1", "sr1"),
             device("MSR4", "nmos", SWITCH_W, SWITCH_L, "VSS", "VGD", "SNR"),
             device("MSR5", "nmos", SWITCH_W, MSR5_L, "VSS", "SNR", "SN"),
             stack("MEB_N", "nmos", SWITCH_W, SWITCH_L, 2, "VSS", "EN", "ENB"),
             device("MEI_N", "nmos", SWITCH_W, SWITCH_L, "VSS", "ENB", "ENI"),
             device("MHG1", "nmos", SWITCH_W, SWITCH_L, "ENI", "ENB", "G1"),
             device("MHG34", "nmos", SWITCH_W, SWITCH_L, "ENI", "ENB", "G34"),
             device("MHGD", "nmos", SWITCH_W, SWITCH_L, "ENI", "ENB", "VGD"),
             device("MHSN", "nmos", SWITCH_W, SWITCH_L, "ENI", "ENB", "SN"),
             capacitor("CSN", "SN", "VSS")]

# The core's stacks are spread through the bank, each branch's pair mirrored about the ramp source
# in the middle.
core_stacks = []
for half, legs in (("a", CORE_LEGS), ("b", CORE_LEGS[::-1])):
    for unit_name, _, _ in legs:
        core_stacks.append(stack(unit_name + half, "pmos", MP_W, MP_L, CORE_LEG_COUNT // 2, "VDDA", "VPG",
                                 "a" + unit_name[2:]))
output_units = [device(unit_name, "pmos", MP_W, MP_L, "VDDA", "VPG", "a" + unit_name[2:].lower())
                for unit_name, _, _ in OUTPUT_LEGS]
output_units.insert(len(output_units) // 2,
                    stack("MP8", "pmos", MP_W, MP_L, MP8_COUNT, "VDDA", "VPG", f"a8_{MP8_COUNT}"))
mirror = [dummy("pmos", MP_W, MP_L)] + interleaved(output_units, core_stacks) + [dummy("pmos", MP_W, MP_L)]

cascodes = [dummy("pmos", MC_W, MC_L)]
for unit_name, cascode_name, output in MIRROR_LEGS:
    cascodes.append(device(cascode_name, "pmos", MC_W, MC_L, "a" + unit_name[2:].lower(), "VCP", output))
cascodes += [device("MC8", "pmos", MC_W, MC_L, f"a8_{MP8_COUNT}", "VCP", "VRAMP"),
             dummy("pmos", MC_W, MC_L)]

control_p = [stack("MCB", "pmos", MCB_W, MCB_L, MCB_COUNT, "VDDA", "VCP", "VCP"),
             device("MP10", "pmos", MP10_W, MP10_L, "VDDA", "VPG", "a10"),
             device("MC10", "pmos", MC10_W, MC10_L, "a10", "VCP", "SN"),
             device("MCUT", "pmos", MCUT_W, MCUT_L, "c11", "TENB", "ITST"),
             device("MTI_P", "pmos", MTI_PW, MTI_L, "VDDA", "TEN", "TENB"),
             device("MSI_P", "pmos", SWITCH_W, SWITCH_L, "ENI", "SN", "SUE"),
             device("MSB_P", "pmos", SWITCH_W, SWITCH_L, "VDDA", "SUE", "SUEB"),
             device("MSU1", "pmos", SWITCH_W, SWITCH_L, "VDDA", "SUEB", "su"),
             device("MSU4", "pmos", SWITCH_W, SWITCH_L, "VDDA", "SUEB", "su2"),
             device("MSU8", "pmos", SWITCH_W, SWITCH_L, "VDDA", "SUE", "su3"),
             device("MSR3", "pmos", SWITCH_W, MSR3_L, "sr2", "VGD", "SNR"),
             device("MEB_P", "pmos", SWITCH_W, SWITCH_L, "VDDA", "EN", "ENB"),
             device("MEI_P", "pmos", SWITCH_W, MEI_L, "VDDA", "ENB", "ENI"),
             device("MHPG", "pmos", SWITCH_W, SWITCH_L, "ENB", "EN", "VPG"),
             device("MHCP", "pmos", SWITCH_W, SWITCH_L, "ENB", "EN", "VCP")]

ROWS = [("nmos", core), ("nmos", divider), ("nmos", resistor), ("nmos", control_n),
        ("pmos", mirror), ("pmos", cascodes), ("pmos", control_p)]

# DRAWING

def tie(x0, y0, x1, y1, p_type, contacts):
    rect("Activ", x0, y0, x1, y1)
    rect("Metal1", x0, y0, x1, y1)
    if p_type:
        rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    # contacts on one 0.5 um grid, so that crossing ties share them
    for i in range(math.ceil((x0 + 0.25) / 0.5), math.floor((x1 - 0.25) / 0.5) + 1):
        for j in range(math.ceil((y0 + 0.25) / 0.5), math.floor((y1 - 0.25) / 0.5) + 1):
            if (x1 - x0 < 1.5 and abs(i * 0.5 - (x0 + x1) / 2) > 0.01) or \
               (y1 - y0 < 1.5 and abs(j * 0.5 - (y0 + y1) / 2) > 0.01):
                continue
            contacts.add((i, j))


# TRUNKS on Metal4 at the left, one for each port and each net that leaves its channel
seen = {}
for kind, elements in ROWS:
    nets = {net for element in elements for net in element["nets"]} | ({"VDDA"} if kind == "pmos" else set())
    for net in nets:
        seen[net] = seen.get(net, 0) + 1
global_nets = PORTS + sorted(net for net, count in seen.items() if count > 1 and net not in PORTS)
X0 = RING + 1.5
trunk_x = {net: snap(X0 + k * TRUNK_PITCH) for k, net in enumerate(global_nets)}
trunk_span = {net: [] for net in global_nets}
XS = max(trunk_x.values()) + 1.5  # where the rows begin

y = RING + 1.5
rows = []
for kind, elements in ROWS:
    strip_y = math.ceil(y / 0.5) * 0.5
    base = strip_y + RING + 1.0
    drops = []
    if kind == "pmos":
        drops.append((XS + 0.5, strip_y + RING / 2, "VDDA"))
    x, row_top = XS + EDGE, base
    for element in elements:
        terminals, element_top = draw(element, x, base)
        drops += terminals
        row_top = max(row_top, element_top)
        x += width(element) + GAP
    if kind == "pmos":
        # one implant over the row: the units' own pSD would stand closer than pSD.b allows
        rect("pSD", XS + EDGE - 0.18, base - 0.3, x - GAP + 0.18, row_top)
    nets = []
    for _, _, net in drops:
        if net not in nets:
            nets.append(net)
    channel = row_top + 0.5
    rows.append({"kind": kind, "strip": strip_y, "right": x, "drops": drops, "channel": channel,
                 "nets": nets, "top": row_top})
    y = channel + 0.3 + len(nets) * TRACK_PITCH + 0.6
right = max(row["right"] for row in rows)

# CHANNELS: drops on Metal2, tracks on Metal3
for row in rows:
    for k, net in enumerate(row["nets"]):
        yt = row["channel"] + 0.3 + k * TRACK_PITCH
        xs = [x for x, _, n in row["drops"] if n == net]
        for x, yv, n in row["drops"]:
            if n != net:
                continue
            rect("Metal2", x - WIRE / 2, yv - 0.15, x + WIRE / 2, yt + 0.15)
            square("Via2", x, yt, VIA)
            if yv < row["strip"] + RING:
                square("Metal1", x, yv, PAD)
                square("Via1", x, yv, VIA)
        if net in trunk_x:
            xs.append(trunk_x[net])
            square("Via3", trunk_x[net], yt, VIA)
            trunk_span[net].append(yt)
        rect("Metal3", min(xs) - 0.15, yt - WIRE / 2, max(xs) + 0.15, yt + WIRE / 2)

# SUBSTRATE RING, TIE STRIPS AND WELL
width_total = math.ceil((right + 1.5 + RING) / 0.5) * 0.5
height_total = math.ceil((y + 1.0 + RING) / 0.5) * 0.5
contacts = set()
tie(0, 0, width_total, RING, True, contacts)
tie(0, height_total - RING, width_total, height_total, True, contacts)
tie(0, RING, RING, height_total - RING, True, contacts)
tie(width_total - RING, RING, width_total, height_total - RING, True, contacts)
pmos_rows = [row for row in rows if row["kind"] == "pmos"]
for row in rows:
    if row["kind"] == "nmos":
        tie(RING, row["strip"], width_total - RING, row["strip"] + RING, True, contacts)
    else:
        tie(XS, row["strip"], right, row["strip"] + RING, False, contacts)
for i, j in contacts:
    square("Cont", i * 0.5, j * 0.5, 0.16)
rect("NWell", XS - 0.6, pmos_rows[0]["strip"] - 0.6, right + 0.6, pmos_rows[-1]["top"] + 0.6)

trunk_span["VSS"].append(RING / 2)
via_stack(trunk_x["VSS"], RING / 2, "Metal1", "Metal4")
for net, span in trunk_span.items():
    if not span:
        raise SystemExit(f"net {net} reaches no channel")
    x = trunk_x[net]
    rect("Metal4", x - WIRE / 2, min(min(span), max(span) - 1.5) - 0.15, x + WIRE / 2, max(span) + 0.15)
    ytop = max(span) + 0.15
    if net in PORTS:
        rect("Metal4.pin", x - WIRE / 2, ytop - 1.0, x + WIRE / 2, ytop)
    if net in PORTS or net in PROBED:
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, ytop - 0.5))))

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
