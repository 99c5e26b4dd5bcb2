# Core layout
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met1_label": (68, 5), "met2_label": (69, 5),
}

# Dimensions in nm
CONTACT = 170
CONTACT_PITCH = 340
DIFF_ENCLOSURE = 60
STUB = 260
TRACK = 260
TRACK_PITCH = 420
SPINE_PITCH = 420
VIA_REACH = 160
TAP_HEIGHT = 410
TAP_OFFSET = 800
# Gates reach 0.25 um past their diffusion at both ends, so each gate's poly licon keeps the
# 0.235 um from p-diffusion that Magic asks (licon.9 with psdm.5a).
RULES = {
    False: {"inner": 330, "end": 310, "extension": 250, "gap": 500, "well": 300},
    True: {"inner": 470, "end": 380, "extension": 250, "gap": 800, "well": 500},
}
SEGMENT_GAP = {"n": 1500, "p": 4500}
PAD = 330


def snap(value):
    return int(round(value / 5.0)) * 5


class Group:
    """Boxes and stub terminals, placed by a later translation."""

    def __init__(self):
        self.boxes = []
        self.terminals = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def terminal(self, net, x, y, side):
        self.terminals.append((net, x, y, side))

    def extent(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[1] for b in chosen), min(b[2] for b in chosen),
                max(b[3] for b in chosen), max(b[4] for b in chosen))

    def add(self, other, dx=0, dy=0):
        self.boxes += [(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in other.boxes]
        self.terminals += [(net, x + dx, y + dy, side) for net, x, y, side in other.terminals]
        self.labels += [(layer, text, x + dx, y + dy) for layer, text, x, y in other.labels]


# Contacts and vias

def licon_column(group, x, bottom, top):
    """Licons in a column of diffusion or tap, with li over them; returns the top licon's centre."""
    count = max(1, (top - bottom - 2 * DIFF_ENCLOSURE - CONTACT) // CONTACT_PITCH + 1)
    first = snap((bottom + top - (count - 1) * CONTACT_PITCH) / 2)
    for index in range(count):
        group.square("licon", x, first + index * CONTACT_PITCH, CONTACT // 2)
    last = first + (count - 1) * CONTACT_PITCH
    group.box("li", x - 85, first - 165, x + 85, last + 165)
    return last


def mcon(group, x, y):
    group.square("mcon", x, y, CONTACT // 2)


def via(group, x, y):
    group.square("via", x, y, 75)


def poly_contact(group, x, y):
    group.square("licon", x, y, 85)
    group.square("poly", x, y, PAD // 2)
    group.square("npc", x, y, 185)
    group.box("li", x - 85, y - 165, x + 85, y + 165)
    mcon(group, x, y)


# Devices

def mosfet(group, kind, x, top, w, l, drain, gate, source, fingers=1):
    """One MOSFET, gates vertical, diffusion hanging from top; returns its right edge."""
    rules = RULES["g5v0" in kind]
    widths = [rules["end"]] + [rules["inner"]] * (fingers - 1) + [rules["end"]]
    right = x + sum(widths) + fingers * l
    bottom = top - w
    group.box("diff", x, bottom, right, top)
    left_edge = x
    gates = []
    for index, width in enumerate(widths):
        if index == 0:
            centre = left_edge + DIFF_ENCLOSURE + CONTACT // 2
        elif index == len(widths) - 1:
            centre = left_edge + width - DIFF_ENCLOSURE - CONTACT // 2
        else:
            centre = left_edge + width // 2
        upper = licon_column(group, centre, bottom, top)
        mcon(group, centre, upper)
        group.terminal(source if index % 2 == 0 else drain, centre, upper, 1)
        left_edge += width
        if index < fingers:
            gates.append(left_edge)
            left_edge += l

    # Draw the gate fingers and their bar
    extension = rules["extension"]
    for gate_x in gates:
        group.box("poly", gate_x, bottom - extension, gate_x + l, top + extension)
    bar_centre = bottom - extension - PAD // 2
    middle = snap((gates[0] + gates[-1] + l) / 2)
    group.box("poly", min(gates[0], middle - PAD // 2), bar_centre - PAD // 2,
              max(gates[-1] + l, middle + PAD // 2), bar_centre + PAD // 2)
    poly_contact(group, middle, bar_centre)
    group.terminal(gate, middle, bar_centre, -1)
    return right


def tap_strip(group, x1, x2, y, net, well):
    """A tap row along x1..x2 at y (its bottom), with its stub at the right end."""
    group.box("tap", x1, y, x2, y + TAP_HEIGHT)
    centre = y + TAP_HEIGHT // 2
    count = (x2 - x1 - 240 - CONTACT) // CONTACT_PITCH + 1
    for index in range(count):
        group.square("licon", x1 + 205 + index * CONTACT_PITCH, centre, 85)
    last = x1 + 205 + (count - 1) * CONTACT_PITCH
    group.box("li", x1 + 40, centre - 85, last + 165, centre + 85)
    mcon(group, last, centre)
    group.terminal(net, last, centre, 1)
    group.box("nsdm" if well else "psdm", x1 - 125, y - 125, x2 + 125, y + TAP_HEIGHT + 125)


def mim(group, x, y, size, top_net, bottom_net):
    """A cap_mim_m3_1 of size x size with its plates brought to met1 pads below it."""
    group.box("capm", x, y, x + size, y + size)
    group.box("met3", x - 200, y - 200, x + size + 200, y + size + 200)
    group.box("met4", x + 100, y + 100, x + size - 100, y + size - 100)
    step = 2000 if size > 5000 else 1000
    count = max(1, (size - 800) // step + 1)
    start = snap(x + (size - (count - 1) * step) / 2)
    for column in range(count):
        for row in range(count):
            group.square("via3", start + column * step, snap(y + (size - (count - 1) * step) / 2) + row * step, 100)

    # Bring the bottom plate down to met1
    bottom_x = x + 400
    group.box("met3", bottom_x - 300, y - 1400, bottom_x + 300, y - 200)
    stack_down(group, bottom_x, y - 1100, bottom_net)

    # Lead the top plate out over a met3 island
    top_x = x + size - 400
    group.box("met4", top_x - 300, y - 2600, top_x + 300, y + 1000)
    group.box("met3", top_x - 300, y - 2600, top_x + 300, y - 2000)
    group.square("via3", top_x, y - 2300, 100)
    stack_down(group, top_x, y - 2300, top_net)


def stack_down(group, x, y, net):
    group.square("via2", x, y, 100)
    group.box("met2", x - 185, y - 185, x + 185, y + 185)
    via(group, x, y)
    group.terminal(net, x, y, -1)


def poly_resistor(group, x, y, length, first, second):
    """A res_high_po of width 0.35 um along x, its heads brought to met1."""
    head = 2160
    half = 175
    group.box("poly", x, y - half, x + 2 * head + length, y + half)
    # Keep the resistor marker to the body alone: Magic measures l over the marker, and one that
    # reaches into the heads reads 0.16 um too long.
    group.box("polyres", x + head, y - half, x + head + length, y + half)
    for start, net in ((x, first), (x + head + length, second)):
        group.box("licon", start + 80, y - 95, start + head - 80, y + 95)
        group.box("li", start, y - 95, start + head, y + 95)
        outer = start + 300 if start == x else start + head - 300
        mcon(group, outer, y)
        group.terminal(net, outer, y, -1)
    implant = (x - 500, y - 700, x + 2 * head + length + 500, y + 700)
    group.box("rpm", *implant)
    group.box("psdm", *implant)
    group.box("npc", x - 100, y - half - 100, x + 2 * head + length + 100, y + half + 100)


# Rows

def device_row(items, polarity, tap_net):
    """Devices side by side with their tops at y = 0, split into thin- and thick-oxide segments.

    Each item is (kind, w, l, drain, gate, source) or with fingers as a seventh entry; w and l in nm.
    """
    group = Group()
    segments, x, previous = [], 0, None
    for item in items:
        kind, w, l, drain, gate, source, *rest = item
        hv = "g5v0" in kind
        if previous is not None and hv != previous:
            x += SEGMENT_GAP[polarity]
        elif previous is not None:
            x += RULES[hv]["gap"]
        if previous is None or hv != previous:
            segments.append([hv, x, x, 0])
        right = mosfet(group, kind, x, 0, w, l, drain, gate, source, *rest)
        segments[-1][2] = right
        segments[-1][3] = min(segments[-1][3], -w)
        x, previous = right, hv

    for hv, x1, x2, lowest in segments:
        implant = "nsdm" if polarity == "n" else "psdm"
        group.box(implant, x1 - 125, lowest - 125, x2 + 125, 125)
        tap_right = x2 + 1000
        if polarity == "p":
            tap_strip(group, x1, tap_right, TAP_OFFSET, tap_net, True)
            margin = RULES[hv]["well"]
            well = (x1 - margin, lowest - margin, tap_right + margin, TAP_OFFSET + TAP_HEIGHT + margin)
            group.box("nwell", *well)
            if hv:
                group.box("hvi", *well)
        else:
            if not hv:
                tap_strip(group, x1, tap_right, TAP_OFFSET, tap_net, False)
            else:
                group.box("hvi", x1 - 500, lowest - 700, x2 + 500, 500)
    return group


# Blocks

class Block:
    """Rows stacked with a channel of met2 tracks under each, joined by met1 spines on the left."""

    def __init__(self, name, rows, ports, port_side):
        self.name = name
        self.group = Group()
        self.tracks = {}
        cursor = 0
        below = []
        for row in rows + [None]:
            up = [t for t in below if t[3] > 0]
            down = [t for t in row.terminals if t[3] < 0] if row else []
            cursor += 400
            for half in (up, down):
                for net in sorted({t[0] for t in half}, key=lambda n: min(t[1] for t in half if t[0] == n)):
                    y = cursor + TRACK // 2
                    xs = [t[1] for t in half if t[0] == net]
                    self.tracks.setdefault(net, []).append([y, min(xs), max(xs)])
                    cursor += TRACK_PITCH
                cursor += 200
            if row is None:
                self.stub_all(up)
                break
            lowest = min(b[2] for b in row.boxes if b[0] in ("poly", "li", "met3", "met4", "met2", "capm", "rpm"))
            dy = cursor + 300 - lowest
            placed = Group()
            placed.add(row, 0, dy)
            self.group.add(placed)
            self.stub_all(up)
            self.stub_all([t for t in placed.terminals if t[3] < 0])
            below = [t for t in placed.terminals if t[3] > 0]
            cursor = placed.extent()[3]

        # Run a met1 spine on the left for each net with several tracks or a port
        extent = self.group.extent()
        self.spines = {}
        spine_nets = sorted(net for net in self.tracks if len(self.tracks[net]) > 1 or net in ports)
        spine_nets.sort(key=lambda net: (net not in ports, net))
        ring_inner = (extent[0] - 1000 - len(spine_nets) * SPINE_PITCH - 600, extent[1] - 1000,
                      extent[2] + 1000, extent[3] + 1000)
        self.ring = (ring_inner[0] - TAP_HEIGHT, ring_inner[1] - TAP_HEIGHT, ring_inner[2] + TAP_HEIGHT, ring_inner[3] + TAP_HEIGHT)
        for index, net in enumerate(spine_nets):
            x = extent[0] - 1000 - index * SPINE_PITCH - STUB // 2
            self.spines[net] = x
            ys = [track[0] for track in self.tracks[net]]
            low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
            if net in ports:
                if port_side < 0:
                    low = self.ring[1] - 200
                else:
                    high = self.ring[3] + 200
            self.group.box("met1", x - STUB // 2, low, x + STUB // 2, high)
            for track in self.tracks[net]:
                via(self.group, x, track[0])
                track[1] = min(track[1], x)
        for net, tracks in self.tracks.items():
            for y, x1, x2 in tracks:
                self.group.box("met2", x1 - VIA_REACH, y - TRACK // 2, x2 + VIA_REACH, y + TRACK // 2)

        # Ring the block with substrate taps
        self.guard_ring(ring_inner, "vss", port_side)

    def stub_all(self, terminals):
        for net, x, y, side in terminals:
            track = min(self.tracks[net], key=lambda t: abs(t[0] - y) if (t[0] - y) * side > 0 else 10 ** 9)
            ty = track[0]
            self.group.box("met1", x - STUB // 2, min(y, ty) - VIA_REACH, x + STUB // 2, max(y, ty) + VIA_REACH)
            via(self.group, x, ty)

    def guard_ring(self, inner, net, port_side):
        x1, y1, x2, y2 = inner
        t = TAP_HEIGHT
        sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
                 (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)]
        for box in sides:
            self.group.box("tap", *box)
            self.group.box("psdm", box[0] - 125, box[1] - 125, box[2] + 125, box[3] + 125)
        # Put licons along each side, li over them
        for bx1, by1, bx2, by2 in sides[:2]:
            centre = (by1 + by2) // 2
            count = (bx2 - bx1 - 400) // 1000 + 1
            for index in range(count):
                self.group.square("licon", bx1 + 285 + index * 1000, centre, 85)
            self.group.box("li", bx1 + 120, centre - 85, bx2 - 120, centre + 85)
        for bx1, by1, bx2, by2 in sides[2:]:
            centre = (bx1 + bx2) // 2
            count = (by2 - by1 - 800) // 1000 + 1
            for index in range(count):
                self.group.square("licon", centre, by1 + 485 + index * 1000, 85)
            self.group.box("li", centre - 85, by1 - 200, centre + 85, by2 + 200)
        # Tie the ring to its spine where the spine crosses it
        x = self.spines[net]
        y = (y1 - t // 2) if port_side < 0 else (y2 + t // 2)
        mcon(self.group, x, y)


def top_row(parts):
    group = Group()
    for draw in parts:
        draw(group)
    return group


# Synchronizer

def sync_block():
    # Interleave M1 (A) and M2 (B) in common centroid between dummies
    array = []
    for letter in "DABBAABBAD":
        array.append({"D": ("nfet_01v8", 4000, 1000, "vss", "vss", "vss"),
                      "A": ("nfet_01v8", 4000, 1000, "vd1", "vd1", "vin"),
                      "B": ("nfet_01v8", 4000, 1000, "vx", "vc", "vss")}[letter])
    nmos = device_row([
        ("nfet_g5v0d10v5", 2000, 500, "in", "vdd", "vin"),
        ("nfet_g5v0d10v5", 1500, 500, "vsw", "vdd", "vx"),
        ("nfet_01v8", 420, 2000, "pref", "vbn", "vss"),
        ("nfet_01v8", 1000, 150, "vc", "oc", "vd1"),
        ("nfet_01v8", 420, 500, "ob", "vsw", "vss"),
        ("nfet_01v8", 500, 150, "oc", "ob", "vss"),
        ("nfet_01v8", 1000, 150, "ps", "oc", "vss"),
        *array], "n", "vss")
    pmos = device_row([
        ("pfet_g5v0d10v5", 2000, 2000, "pref", "pref", "vdd"),
        ("pfet_g5v0d10v5", 2000, 2000, "vd1", "pref", "vdd"),
        ("pfet_g5v0d10v5", 5000, 2000, "vsw", "pref", "vdd"),
        ("pfet_g5v0d10v5", 1000, 2000, "vh", "pref", "vdd"),
        ("pfet_01v8", 420, 150, "vsw", "ps", "vh"),
        ("pfet_01v8", 420, 500, "ob", "vsw", "vdd"),
        ("pfet_01v8", 1000, 150, "oc", "ob", "vdd"),
        ("pfet_01v8", 2000, 150, "ps", "oc", "vdd")], "p", "vdd")
    cap = top_row([lambda group: mim(group, 4000, 3000, 14000, "vc", "vin")])
    return Block("sync", [nmos, pmos, cap], ["in", "vdd", "vbn", "ps", "vss"], -1)


# Comparator

def comparator_block():
    nmos = device_row([
        ("nfet_01v8", 500, 2000, "pref", "vbn", "vss"),
        ("nfet_01v8", 2000, 1000, "d2", "d2", "vss"),
        ("nfet_01v8", 2000, 1000, "d1", "d2", "vss"),
        ("nfet_01v8", 2000, 1000, "o2", "d1", "vss"),
        ("nfet_01v8", 500, 150, "out", "o2", "vss")], "n", "vss")
    pmos = device_row([
        ("pfet_01v8", 1500, 2000, "pref", "pref", "vdd"),
        ("pfet_01v8", 1500, 2000, "tail", "pref", "vdd", 8),
        ("pfet_01v8", 1500, 2000, "o2", "pref", "vdd", 4),
        ("pfet_01v8", 1000, 150, "out", "o2", "vdd")], "p", "vdd")
    # Cross the input pair's fingers over two rows
    one = ("pfet_01v8", 5000, 150, "d1", "inm", "tail", 2)
    two = ("pfet_01v8", 5000, 150, "d2", "inp", "tail", 2)
    quad_low = device_row([one, two], "p", "vdd")
    quad_high = device_row([two, one], "p", "vdd")

    # Put Rz and Cc beside the upper half of the quad
    right = quad_high.extent(["nwell"])[2]
    poly_resistor(quad_high, right + 2000, -1500, 3000, "d1", "cz")
    mim(quad_high, right + 12000, -3500, 3000, "cz", "o2")
    return Block("pwm_comparator", [nmos, pmos, quad_low, quad_high],
                 ["inp", "inm", "vdd", "vbn", "out", "vss"], 1)


# Top cell

def draw_block(layout, block):
    cell = layout.create_cell(block.name)
    for layer, x1, y1, x2, y2 in block.group.boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
    box = cell.dbbox()
    print(f"core: {block.name} drawn, {box.width():.2f} x {box.height():.2f} um, {len(block.tracks)} nets on tracks")
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    sync = sync_block()
    comparator = comparator_block()
    sync_cell = draw_block(layout, sync)
    comparator_cell = draw_block(layout, comparator)

    # Mirror the synchronizers about x = 0 and put the comparator under them
    sync_right = sync.ring[2]
    sync_bottom = sync.ring[1] - 200
    comparator_centre = (comparator.ring[0] + comparator.ring[2]) // 2
    comparator_top = comparator.ring[3] + 200
    tracks = {"vdd": 0, "vss": 1, "vbn": 2}
    channel = 600 + len(tracks) * TRACK_PITCH + 600
    sync_y = comparator_top + channel - sync_bottom
    placements = {
        "p": db.Trans(db.Trans.R0, -sync_right, sync_y),
        "n": db.Trans(db.Trans.M90, sync_right, sync_y),
    }
    for trans in placements.values():
        top.insert(db.CellInstArray(sync_cell.cell_index(), trans))
    comparator_trans = db.Trans(db.Trans.R0, -comparator_centre, 0)
    top.insert(db.CellInstArray(comparator_cell.cell_index(), comparator_trans))

    met1 = layout.layer(*LAYERS["met1"])
    met2 = layout.layer(*LAYERS["met2"])
    track_y = {net: comparator_top + 600 + TRACK // 2 + index * TRACK_PITCH for net, index in tracks.items()}
    spans = {net: [] for net in tracks}

    def port(x, end, net, label, toward):
        """Carry a block's spine to its track or label it at its end."""
        if net in tracks:
            y = track_y[net]
            top.shapes(met1).insert(db.Box(x - STUB // 2, min(end, y) - VIA_REACH, x + STUB // 2, max(end, y) + VIA_REACH))
            top.shapes(layout.layer(*LAYERS["via"])).insert(db.Box(x - 75, y - 75, x + 75, y + 75))
            spans[net].append(x)
        else:
            top.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.Text(label, db.Trans(x, end - toward * 100)))

    for side, trans in placements.items():
        for net, x in sync.spines.items():
            if net in ("in", "vdd", "vbn", "ps", "vss"):
                point = trans * db.Point(x, sync_bottom)
                name = {"in": f"ac_{side}", "ps": f"ps_{side}"}.get(net, net)
                port(point.x, point.y, net, name, -1)
    for net, x in comparator.spines.items():
        if net in ("inp", "inm", "vdd", "vbn", "out", "vss"):
            point = comparator_trans * db.Point(x, comparator_top)
            port(point.x, point.y, net, {"inp": "ramp", "inm": "vd", "out": "vcomp"}.get(net, net), 1)

    for net, xs in spans.items():
        y = track_y[net]
        top.shapes(met2).insert(db.Box(min(xs) - VIA_REACH, y - TRACK // 2, max(xs) + VIA_REACH, y + TRACK // 2))
        top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text(net, db.Trans(min(xs), y)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"core: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
