import math
import os
import shutil
import sys
import tempfile

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"), os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

# The kit's cell library writes each module that it preprocesses under one fixed name in the
# temporary folder and removes it after loading, so drawings that run at once (signoff's fault
# copies) take each other's file. Its import gets a temporary folder of its own.
_PYCELL_TMP = tempfile.mkdtemp(prefix="integ1-pycells-")
tempfile.tempdir = _PYCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PYCELL_TMP, ignore_errors=True)

C1_UNITS = 16
C1_UNIT_SIDE = 30.22  # um, square cap_cmim unit
CF_UNITS = 2  # input filter, C1 units from a node of Rin to vss
RFB_POSITIONS = (1, 5, 8, 9, 12, 16)  # in the row of Rin and Rfb segments, from the left

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

TRACK = 0.9  # band track pitch, Metal2 tracks 0.4 wide
TRUNK = 1.2  # channel trunk pitch, Metal3 trunks 0.5 wide
DEVICE_GAP = 1.0  # Activ to Activ between transistors of a row
RING_MARGIN = 0.8  # guard ring to the nearest band track or device


def snap(value):
    return round(value / 0.005) * 0.005


def size_um(word):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) * 1e6


def read_netlist(path):
    """Instances of every subcircuit: {subckt: {instance: (nodes, model, params)}}."""
    with open(path) as file:
        text = file.read().replace("\n+", " ")
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[words[0].upper()] = (plain[:-1], plain[-1], params)
    return found


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("integ1")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.trunk_points = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square("Via1", x, y, 0.19)
        self.square("Metal1", x, y, 0.31)
        self.square("Metal2", x, y, 0.31)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal2", x, y, 0.31)
        self.square("Metal3", x, y, 0.31)

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"SG13_dev has no PCell {pcell}")
        trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def boxes(self, cell, trans, layer):
        """The bounding boxes of a placed cell's shapes on one layer, in the top cell's um."""
        number = LAYERS[layer]
        found = set()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) != number:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                if not shapes.shape().is_text():
                    box = shapes.shape().polygon.transformed(shapes.trans()).to_dtype(self.layout.dbu).bbox().transformed(trans)
                    found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
                shapes.next()
        return sorted(found)

    def stack(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y)

    def to_trunk(self, net, y):
        self.trunk_points.setdefault(net, []).append(y)


# TRANSISTOR ROWS

def mos(drawing, kind, width, length, fingers, x, y):
    """One kit transistor with its Activ from (x, y). Returns its strips, fingers and Activ box."""
    cell, trans = drawing.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    activ = drawing.boxes(cell, trans, "Activ")
    activ = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ), max(b[3] for b in activ))
    strips = sorted({(b[0], b[2]) for b in drawing.boxes(cell, trans, "Metal1") if b[3] - b[1] > 0.3})
    poly = sorted({(b[0], b[2]) for b in drawing.boxes(cell, trans, "GatPoly")})
    if len(strips) != fingers + 1 or len(poly) != fingers:
        raise SystemExit(f"{kind} w={width} l={length} ng={fingers}: {len(strips)} strips and {len(poly)} fingers")
    return strips, poly, activ


def mos_row(drawing, items, x, y):
    """Transistors side by side on one baseline, gates joined by a poly bar above each device.
    items: (kind, width, length, fingers, strip nets, gate net). Returns the bottom and top terminals."""
    bottom, top = [], []
    for kind, width, length, fingers, nets, gate in items:
        strips, poly, activ = mos(drawing, kind, width, length, fingers, x, y)
        if len(nets) != len(strips):
            raise SystemExit(f"{kind} at x={x:.2f}: {len(strips)} strips for {len(nets)} nets")
        for (left, right), net in zip(strips, nets):
            bottom.append(((left + right) / 2, activ[1] + 0.1, net))
        left, right = poly[0][0], poly[-1][1]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        high = activ[3]
        drawing.box("GatPoly", left, high + 0.1, right, high + 0.58)
        for finger_left, finger_right in poly:
            drawing.square("Cont", (finger_left + finger_right) / 2, high + 0.38, 0.16)
        drawing.box("Metal1", left, high + 0.25, right, high + 0.51)
        top.append(((left + right) / 2, high + 0.4, gate))
        x = activ[2] + DEVICE_GAP
    return bottom, top, x - DEVICE_GAP


def band(drawing, terminals, y, step, trunks, local=()):
    """Metal2 tracks, one a net, from y in steps; Metal1 stubs from the terminals; each track runs to its
    net's trunk unless the net is local to the band. Returns the last track's y."""
    nets = list(dict.fromkeys(net for _, _, net in terminals))
    for index, net in enumerate(nets):
        track = y + index * step
        xs = [x for x, _, name in terminals if name == net]
        end = max(xs) if net in local else trunks[net]
        drawing.box("Metal2", min(xs) - 0.2, track - 0.2, end + 0.2, track + 0.2)
        for x, level, name in terminals:
            if name == net:
                drawing.box("Metal1", x - 0.08, level, x + 0.08, track)
                drawing.via1(x, track)
        if net not in local:
            drawing.via2(end, track)
            drawing.to_trunk(net, track)
    return y + (len(nets) - 1) * step


def band_depth(terminals):
    return len(set(net for _, _, net in terminals)) * TRACK


def ring(drawing, kind, left, bottom, right, top, tie_ys):
    """A tap ring inside (left, bottom, right, top), tied to its net's tracks on the right side."""
    width = 0.78 if kind == "ptap1" else 1.0
    along = {"w": f"{width:g}u"}
    drawing.place(kind, along | {"l": f"{snap(top - bottom - 2 * width):g}u"}, left, bottom + width)
    drawing.place(kind, along | {"l": f"{snap(top - bottom - 2 * width):g}u"}, right - width, bottom + width)
    drawing.place(kind, along | {"l": f"{snap(right - left):g}u"}, right, bottom, 90)
    drawing.place(kind, along | {"l": f"{snap(right - left):g}u"}, right, top - width, 90)
    # One Metal1 frame over the strips, because their own Metal1 stops short of the corners
    inset = 0.14 if kind == "ptap1" else 0.08
    drawing.box("Metal1", left + inset, bottom + inset, left + width - inset, top - inset)
    drawing.box("Metal1", right - width + inset, bottom + inset, right - inset, top - inset)
    drawing.box("Metal1", left + inset, bottom + inset, right - inset, bottom + width - inset)
    drawing.box("Metal1", left + inset, top - width + inset, right - inset, top - inset)
    for y in tie_ys:
        drawing.via1(right - width / 2, y)


def transistor_block(drawing, rows, left, bottom, trunks, kind, tie_net):
    """Rows of transistors stacked upwards, each with its source/drain band below and gate band above,
    inside one tap ring. Returns the block's top and right edges."""
    width = 0.78 if kind == "ptap1" else 1.0
    probe = Drawing()
    y = bottom + width + RING_MARGIN
    ties, right_edge = [], 0
    plans = []
    for items in rows:
        # Dry run for the band depths and row width
        low, high, end = mos_row(probe, items, 0, 0)
        plans.append((items, band_depth(low), band_depth(high), end))
        right_edge = max(right_edge, end)
    x0 = left + width + RING_MARGIN + 0.5
    for items, low_depth, high_depth, _ in plans:
        base = y + low_depth + 0.6
        low, high, _ = mos_row(drawing, items, x0, base)
        band(drawing, low, base - 0.8, -TRACK, trunks)
        tallest = max(level for _, level, _ in high) + 0.6
        last = band(drawing, high, tallest + 0.9, TRACK, trunks)
        ties += [base - 0.8 - i * TRACK for i, net in enumerate(dict.fromkeys(n for _, _, n in low)) if net == tie_net]
        ties += [tallest + 0.9 + i * TRACK for i, net in enumerate(dict.fromkeys(n for _, _, n in high)) if net == tie_net]
        y = last + 0.2
    top = y + RING_MARGIN + width
    right = x0 + right_edge + 0.5 + RING_MARGIN + width
    ring(drawing, kind, left, bottom, right, top, ties)
    return top, right


# RESISTOR ROW

def resistor_row(drawing, segments, width, length, x, y, trunks, pitch=3.0):
    """rppd segments side by side, each (bottom net, top net). Nets that occur once at a side and are
    not in trunks are errors; shared nets on one side are joined by local tracks."""
    ends = {"bottom": [], "top": []}
    for index, (low, high) in enumerate(segments):
        cell, trans = drawing.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x + index * pitch, y)
        pads = sorted(drawing.boxes(cell, trans, "Metal1"), key=lambda b: b[1])
        middle = (pads[0][0] + pads[0][2]) / 2
        ends["bottom"].append((middle, pads[0][3] - 0.05, low))
        ends["top"].append((middle, pads[-1][1] + 0.05, high))
    placed = {}
    for side, step in (("bottom", -TRACK), ("top", TRACK)):
        edge = min(level for _, level, _ in ends[side]) - 1.0 if side == "bottom" else max(level for _, level, _ in ends[side]) + 1.0
        spans = {}
        for position, level, net in ends[side]:
            spans.setdefault(net, []).append(position)
        # Interval colouring: a local net spans its terminals, a trunk net runs to its trunk
        tracks, assigned = [], {}
        for net in sorted(spans, key=lambda name: min(spans[name])):
            start, stop = min(spans[net]), (trunks[net] if net in trunks else max(spans[net]))
            if net not in trunks and len(spans[net]) < 2:
                raise SystemExit(f"resistor net {net} ends at one terminal")
            slot = next((i for i, last in enumerate(tracks) if last + 1.0 < start), len(tracks))
            if slot == len(tracks):
                tracks.append(stop)
            tracks[slot] = stop
            assigned[net] = slot
        for net, slot in assigned.items():
            track = edge + slot * step
            terminals = [(p, level, n) for p, level, n in ends[side] if n == net]
            band(drawing, [(p, level, net) for p, level, _ in terminals], track, step, trunks,
                 local=() if net in trunks else (net,))
        placed[side] = edge + (len(tracks) - 1) * step
    return placed["bottom"], placed["top"], x + (len(segments) - 1) * pitch + 1.2


def chain(name, count, start, stop):
    """Serpentine nets of a series string: the (first, second) net of each segment in order."""
    nodes = [start] + [f"{name}{i}" for i in range(1, count)] + [stop]
    return [(nodes[i], nodes[i + 1]) for i in range(count)]


# CAPACITOR ARRAY

def cap_array(drawing, count, side, x, y, trunks):
    """C1 units common-centroid in a rectangle with a ring of dummy units. The top plates (TopMetal1) form
    sum, the bottom plates (Metal5) out, and both plates of every dummy are vss. sum and out leave on the
    left through a wider middle gap."""
    columns = next(c for c in range(math.isqrt(count), count + 1) if count % c == 0)
    rows = count // columns
    columns, rows = max(columns, rows), min(columns, rows)
    all_columns, all_rows = columns + 2, rows + 2
    gap, exit_gap = 2.4, 6.0
    split = all_rows // 2

    def corner(column, row):
        return x + column * (side + gap), y + row * (side + gap) + (exit_gap - gap if row >= split else 0)

    dummies = set()
    for column in range(all_columns):
        for row in range(all_rows):
            unit_x, unit_y = corner(column, row)
            drawing.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, unit_x, unit_y)
            if column in (0, all_columns - 1) or row in (0, all_rows - 1):
                dummies.add((column, row))

    # Active block: one plate of each kind over the units and their gaps
    low_x, low_y = corner(1, 1)
    high_x, high_y = corner(columns, rows)
    high_x, high_y = high_x + side, high_y + side
    drawing.box("Metal5", low_x - 0.6, low_y - 0.6, high_x + 0.6, high_y + 0.6)
    drawing.box("TopMetal1", low_x - 0.01, low_y - 0.01, high_x + 0.01, high_y + 0.01)

    # Dummy ring: neighbouring dummies joined on both plate layers, and the plates tied by TopVia1
    for column, row in dummies:
        for next_column, next_row in ((column + 1, row), (column, row + 1)):
            if (next_column, next_row) not in dummies:
                continue
            if column == 0 and next_column == 0 and row == split - 1:
                continue  # the exit gap
            ax, ay = corner(column, row)
            bx, by = corner(next_column, next_row)
            if next_column != column:
                drawing.box("Metal5", ax + side, ay - 0.6, bx, ay + side + 0.6)
                drawing.box("TopMetal1", ax + side, ay - 0.01, bx, ay + side + 0.01)
                middle = (ax + side + bx) / 2
                for offset in (-side / 4, side / 4):
                    drawing.square("TopVia1", middle, ay + side / 2 + offset, 0.42)
            else:
                drawing.box("Metal5", ax - 0.6, ay + side, ax + side + 0.6, by)
                drawing.box("TopMetal1", ax - 0.01, ay + side, ax + side + 0.01, by)

    # Exits through the middle gap of the left dummy column
    _, below = corner(0, split - 1)
    _, above = corner(0, split)
    exit_y = (below + side + above) / 2
    drawing.box("TopMetal1", trunks["sum"] - 1.0, exit_y - 1.0, low_x, exit_y + 1.0)
    drawing.stack("Metal3", "TopMetal1", trunks["sum"], exit_y)
    drawing.to_trunk("sum", exit_y)
    drawing.box("Metal5", trunks["out"] - 0.5, exit_y - 1.0, low_x, exit_y + 1.0)
    drawing.stack("Metal3", "Metal5", trunks["out"], exit_y)
    drawing.to_trunk("out", exit_y)

    # Dummy ring to vss at the top left unit
    ring_x, ring_y = corner(0, all_rows - 1)
    tab_y = ring_y + side / 2
    drawing.box("Metal5", trunks["vss"] - 0.5, tab_y - 1.0, ring_x, tab_y + 1.0)
    drawing.stack("Metal3", "Metal5", trunks["vss"], tab_y)
    drawing.to_trunk("vss", tab_y)
    far_x, far_y = corner(all_columns - 1, all_rows - 1)
    return far_x + side + 0.6, far_y + side + 0.6


def miller_cap(drawing, side, x, y, trunks):
    """Cc with its top plate to zero and its bottom plate to out, tabs to the right."""
    cell, trans = drawing.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plate = drawing.boxes(cell, trans, "TopMetal1")[0]
    drawing.box("TopMetal1", plate[2] - 1.0, y + side * 0.75 - 1.0, trunks["zero"] + 1.0, y + side * 0.75 + 1.0)
    drawing.stack("Metal3", "TopMetal1", trunks["zero"], y + side * 0.75)
    drawing.to_trunk("zero", y + side * 0.75)
    drawing.box("Metal5", x + side, y + side * 0.25 - 0.5, trunks["out"] + 0.5, y + side * 0.25 + 0.5)
    drawing.stack("Metal3", "Metal5", trunks["out"], y + side * 0.25)
    drawing.to_trunk("out", y + side * 0.25)
    return x + side + 0.6, y + side + 0.6


def filter_cap(drawing, units, side, x, y, net, trunks):
    """CF units in a row from (x, y), plates joined across the gaps, top plates to net and bottom
    plates to vss by tabs to the right."""
    gap = 2.4
    for index in range(units):
        drawing.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x + index * (side + gap), y)
        if index:
            left = x + index * (side + gap) - gap
            drawing.box("Metal5", left, y - 0.6, left + gap, y + side + 0.6)
            drawing.box("TopMetal1", left, y - 0.01, left + gap, y + side + 0.01)
    right = x + units * (side + gap) - gap
    drawing.box("TopMetal1", right - 1.0, y + side * 0.75 - 1.0, trunks[net] + 1.0, y + side * 0.75 + 1.0)
    drawing.stack("Metal3", "TopMetal1", trunks[net], y + side * 0.75)
    drawing.to_trunk(net, y + side * 0.75)
    drawing.box("Metal5", right, y + side * 0.25 - 0.5, trunks["vss"] + 0.5, y + side * 0.25 + 0.5)
    drawing.stack("Metal3", "Metal5", trunks["vss"], y + side * 0.25)
    drawing.to_trunk("vss", y + side * 0.25)
    return right + 0.6, y + side + 0.6


# INTEG1

def main(netlist_path, gds_path):
    netlist = read_netlist(netlist_path)
    top = netlist["integ1"]
    ota = netlist[top["X1"][1]]

    units = [params for name, (_, model, params) in top.items() if name.startswith("XC1_")]
    if len(units) != C1_UNITS or any(abs(size_um(p["w"]) - C1_UNIT_SIDE) > 1e-6 or abs(size_um(p["l"]) - C1_UNIT_SIDE) > 1e-6 for p in units):
        raise SystemExit(f"{netlist_path} has {len(units)} C1 units, not {C1_UNITS} of {C1_UNIT_SIDE} um")
    rin = sorted(name for name in top if name.startswith("XRIN"))
    rfb = sorted(name for name in top if name.startswith("XRFB"))
    if len(rin) + len(rfb) != 16 or len(rfb) != len(RFB_POSITIONS):
        raise SystemExit(f"{netlist_path}: {len(rin)} Rin and {len(rfb)} Rfb segments against the row's 16 with Rfb at {RFB_POSITIONS}")
    rin_nodes = [f"rin{i}" for i in range(1, len(rin))]
    filter_units = [(nodes, params) for name, (nodes, model, params) in top.items() if name.startswith("XCF")]
    if (len(filter_units) != 1 or int(filter_units[0][1].get("m", "1")) != CF_UNITS
            or any(abs(size_um(filter_units[0][1][key]) - C1_UNIT_SIDE) > 1e-6 for key in ("w", "l"))):
        raise SystemExit(f"{netlist_path}: CF must be one cap_cmim of {CF_UNITS} units of {C1_UNIT_SIDE} um")
    filter_node, filter_bottom = filter_units[0][0]
    if filter_node not in rin_nodes or filter_bottom != "vss":
        raise SystemExit(f"{netlist_path}: CF runs from {filter_node} to {filter_bottom}, not from a node of Rin to vss")

    def size(cell, name, key):
        return size_um(cell[name][2][key])

    def count(cell, name, key):
        return int(cell[name][2].get(key, "1"))

    drawing = Drawing()

    # CHANNEL
    # Vertical Metal3 trunks between the transistors and C1. sum, out and zero keep 2.4 um apart, so the
    # Metal5 tabs of C1 and Cc that end on out clear the stacks of the others. The filter node sits
    # beside in, away from sum, and the power-down's weak node pd between quiet nets, away from fb.
    order = ["vbat", "ib", "pd", "pdb", "vcm", "rst_n", "rst", "in", filter_node, "fb", "mir", "first", "tail", "sum", "",
             "out", "", "zero", "vss"]
    column_right = 118.0
    trunks = {net: column_right + 2.0 + i * TRUNK for i, net in enumerate(order) if net}

    # RESISTOR ROW
    # Positions 1 to 16 hold Rin and Rfb; a dummy at each end, and RZ beyond the right dummy
    rin_nets = iter(chain("rin", len(rin), "in", "sum"))
    rfb_nets = iter(chain("rfb", len(rfb), "fb", "sum"))
    string = [next(rfb_nets) if position in RFB_POSITIONS else next(rin_nets) for position in range(1, 17)]
    segments = [("vss", "vss")] + serpentine(string) + [("vss", "vss"), ("first", "zero")]
    seg_width, seg_length = size(top, rin[0], "w"), size(top, rin[0], "l")
    rz_width, rz_length = size(ota, "XRZ", "w"), size(ota, "XRZ", "l")
    if (rz_width, rz_length) != (seg_width, seg_length):
        raise SystemExit("RZ is drawn in the resistor row, so it must have the segments' size")
    res_bottom_track, res_top_track, res_right = resistor_row(drawing, segments, seg_width, seg_length, 2.0, 12.0, trunks)

    # MILLER CAPACITOR
    cc_side = size(ota, "XCC", "w")
    cc_right, _ = miller_cap(drawing, cc_side, res_right + 4.0, 8.0, trunks)

    # NMOS: BIAS MIRROR, TAIL, SECOND-STAGE SINK, RESET SWITCH AND INVERTER, POWER-DOWN
    def nmos_like(cell, name, drains, gate, sources="vss", kind="nmos"):
        width, length = size(cell, name, "w"), size(cell, name, "l")
        fingers = count(cell, name, "ng") * count(cell, name, "m")
        nets = [sources if i % 2 == 0 else drains for i in range(fingers + 1)]
        return (kind, width * count(cell, name, "m"), length, fingers, nets, gate)

    bias_row = [
        nmos_like(ota, "XMB", "ib", "ib"),
        nmos_like(ota, "XMT", "tail", "ib"),
        nmos_like(ota, "XM6", "out", "ib"),
        nmos_like(top, "XMSN", "sum", "rst", sources="out"),
        nmos_like(top, "XMIN", "rst", "rst_n"),
        nmos_like(ota, "XMDN", "pd", "ib"),
        nmos_like(ota, "XMQN", "pdb", "pd"),
    ]
    bias_bottom = max(res_top_track, 12.0 + seg_length) + 3.0
    bias_top, bias_right = transistor_block(drawing, [bias_row], 0.0, bias_bottom, trunks, "ptap1", "vss")

    # NMOS: INPUT PAIR
    # Two-finger devices in two rows, M1 (A) and M2 (B) crossed between the rows, a dummy at each end
    pair_fingers = count(ota, "XM1", "ng")
    if pair_fingers % 4 or count(ota, "XM2", "ng") != pair_fingers:
        raise SystemExit("the input pair is drawn as two-finger devices in two rows, so ng must be a multiple of 4")
    pair_width = size(ota, "XM1", "w") / pair_fingers * 2
    pair_length = size(ota, "XM1", "l")
    device_a = ("nmos", pair_width, pair_length, 2, ["tail", "mir", "tail"], "sum")
    device_b = ("nmos", pair_width, pair_length, 2, ["tail", "first", "tail"], "vcm")
    dummy = ("nmos", pair_width, pair_length, 2, ["vss"] * 3, "vss")
    per_row = pair_fingers // 4
    upper = [dummy] + [device_a, device_b] * per_row + [dummy]
    lower = [dummy] + [device_b, device_a] * per_row + [dummy]
    pair_top, pair_right = transistor_block(drawing, [lower, upper], 0.0, bias_top + 2.0, trunks, "ptap1", "vss")

    # PMOS: MIRROR, SECOND STAGE, RESET SWITCH AND INVERTER, POWER-DOWN
    mirror_fingers = count(ota, "XM3", "ng")
    mirror_width = size(ota, "XM3", "w") / mirror_fingers
    mirror_length = size(ota, "XM3", "l")
    device_3 = ("pmos", mirror_width, mirror_length, 1, ["vbat", "mir"], "mir")
    device_4 = ("pmos", mirror_width, mirror_length, 1, ["vbat", "first"], "mir")
    pdummy = ("pmos", mirror_width, mirror_length, 1, ["vbat", "vbat"], "vbat")
    mirror = [pdummy]
    for i in range(mirror_fingers):
        mirror += [device_3, device_4] if i % 2 == 0 else [device_4, device_3]
    mirror.append(pdummy)
    pmos_row = mirror + [
        nmos_like(ota, "XM5", "out", "first", sources="vbat", kind="pmos"),
        nmos_like(top, "XMSP", "out", "rst_n", sources="sum", kind="pmos"),
        nmos_like(top, "XMIP", "rst", "rst_n", sources="vbat", kind="pmos"),
    ]
    # The power-down's long sense device does not fit beside the mirror, so it gets a row of its own
    # in the same ring, below CF
    power_down_row = [
        nmos_like(ota, "XMDP", "pd", "ib", sources="vbat", kind="pmos"),
        nmos_like(ota, "XMQP", "pdb", "pd", sources="vbat", kind="pmos"),
        nmos_like(ota, "XMPD", "first", "pdb", sources="vbat", kind="pmos"),
    ]
    pmos_bottom = pair_top + 3.0
    pmos_top, pmos_right = transistor_block(drawing, [pmos_row, power_down_row], 0.0, pmos_bottom, trunks, "ntap1", "vbat")
    drawing.box("NWell", -0.3, pmos_bottom - 0.3, pmos_right + 0.3, pmos_top + 0.3)

    # CF
    # Above the PMOS row, in the corner that C1's height leaves free, so the block does not grow
    filter_width = CF_UNITS * (C1_UNIT_SIDE + 2.4) - 2.4
    filter_right, filter_top = filter_cap(drawing, CF_UNITS, C1_UNIT_SIDE, min(trunks.values()) - 4.0 - filter_width,
                                          pmos_top + 3.0, filter_node, trunks)
    widest = max(cc_right, bias_right, pair_right, pmos_right + 0.3, filter_right)
    if widest > min(trunks.values()) - 1.5:
        raise SystemExit(f"the devices reach x = {widest:.2f} um, into the channel; move column_right")

    # C1
    array_x = trunks["vss"] + 4.0
    cap_array(drawing, C1_UNITS, C1_UNIT_SIDE, array_x, 8.0, trunks)

    # TRUNKS AND PORTS
    high = max(y for points in drawing.trunk_points.values() for y in points)
    for net, points in drawing.trunk_points.items():
        x = trunks[net]
        low, top_y = min(points), max(points)
        if net in ("in", "fb", "vcm", "rst_n", "out", "ib", "vbat", "vss"):
            top_y = high + 3.0
            drawing.box("Metal3.pin", x - 0.25, top_y - 1.0, x + 0.25, top_y)
            drawing.top.shapes(drawing.layers["Metal3.text"]).insert(pya.DText(net, x, top_y - 0.5))
            drawing.top.shapes(drawing.layers["Metal3.pin"]).insert(pya.DText(net, x, top_y - 0.5))
        drawing.box("Metal3", x - 0.25, low - 0.3, x + 0.25, top_y)
    if set(trunks) - set(drawing.trunk_points):
        raise SystemExit(f"trunks with no connection: {sorted(set(trunks) - set(drawing.trunk_points))}")

    drawing.top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(gds_path, options)
    box = drawing.top.dbbox()
    print(f"integ1: {box.width():.2f} x {box.height():.2f} um")


def serpentine(segments):
    """Orders each segment's two nets so that consecutive members of a string meet at alternate ends."""
    first_seen = {}
    placed = []
    for low, high in segments:
        # A string's k-th member (from 0) starts at the bottom when k is even
        string = low.rstrip("0123456789") if low not in ("in", "fb") else {"in": "rin", "fb": "rfb"}[low]
        member = first_seen.get(string, 0)
        first_seen[string] = member + 1
        placed.append((low, high) if member % 2 == 0 else (high, low))
    return placed


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: integ1.py NETLIST GDS")
    main(*sys.argv[1:])
