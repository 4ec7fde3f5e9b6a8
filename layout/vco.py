# VCO core layout on sky130A: $PYTHON_EXE layout/vco.py vco [--png FILE] writes build/layout/vco.gds
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "vco.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
METAL_NUMBER = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# every length below is in nm
GRID = 5
SD = 340
ENDCAP = 130
# Magic wants a poly contact 0.235 um from p+ diffusion, so gate pads sit this far above the row
PAD_GAP = 160
PAD_H = 330
CUT = 170
TAP_W = 340
TAP_GAP = 400
RAIL = 340
RAIL_PITCH = 540
# DAC drain rails
DRAIN_RAIL = 200
DRAIN_PITCH = 900
STRIPE = 260
STRAP = 400
STRAP_PITCH = 800
# tail cascodes, fingers as tall as the room under the tail rails allows
CASCODE_FINGERS = 8
# unit rows, one wide device a row on each side of the array
ARRAY_ROWS = 6
GAP = 600
DOMAIN_GAP = 2000
# other met3 keeps 1.2 um from a capacitor's bottom plate
CAP_CLEAR = 1200

# res_high_po as the kit's PCell draws it: the 66/13 marker is the body and sets the extracted l
RES_HEAD = 2080
RES_PITCH = 830
# precision resistors keep 0.525 um from n+ diffusion and 0.48 um from other poly
RES_CLEAR = 700
# room between the two banks of straps for the summing-node resistor
RES_GAP = 3000

VIAS = {
    1: ("via1", 150, "met1", 320, "met2", 320),
    2: ("via2", 200, "met2", 370, "met3", 370),
    3: ("via3", 200, "met3", 380, "met4", 380),
}


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)


# schematic sizes

def read_schematic(path=SCHEMATIC):
    """Devices of every subcircuit: name -> (nets, model, parameters in um)."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = circuits.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[words[0]] = (positional[:-1], positional[-1],
                                 {key: float(value) for key, value in parameters.items()})
    return circuits


class Sizes:
    """w, l and nf of one subcircuit's devices, in nm."""

    def __init__(self, circuit):
        self.circuit = circuit

    def __call__(self, name):
        _, _, parameters = self.circuit[name]
        return nm(parameters["w"]), nm(parameters["l"]), int(parameters.get("nf", 1))

    def model(self, name):
        return self.circuit[name][1]


# drawing primitives

class Canvas:
    """A cell and a transformation, so a row can be drawn upside down with the same code."""

    def __init__(self, cell, trans=None, runs=None):
        self.cell = cell
        self.layout = cell.layout()
        self.trans = trans or db.Trans()
        self.runs = runs

    def flipped(self, axis):
        return Canvas(self.cell, db.Trans(db.Trans.M0, 0, 2 * axis), self.runs)

    def record(self, net, x, y1, y2, rail_y=None):
        """Notes a vertical met1 run of net, and the rail it lands on, in the cell's frame."""
        if self.runs is None:
            return
        low = (self.trans * db.Point(x, y1)).y
        high = (self.trans * db.Point(x, y2)).y
        landing = None if rail_y is None else (self.trans * db.Point(x, rail_y)).y
        column = (self.trans * db.Point(x, 0)).x
        self.runs.append((net, column, min(low, high), max(low, high), landing))


def note(canvas, *run):
    if isinstance(canvas, Canvas):
        canvas.record(*run)


def rect(canvas, layer, x1, y1, x2, y2):
    if isinstance(canvas, db.Cell):
        canvas = Canvas(canvas)
    index = canvas.layout.layer(*LAYERS[layer])
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    canvas.cell.shapes(index).insert(box.transformed(canvas.trans))


def spread(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {high - low} nm")
    start = low + snap((high - low - count * size - (count - 1) * space) // 2)
    return [start + k * (size + space) for k in range(count)]


def cuts(canvas, layer, x1, y1, x2, y2, size=CUT, space=CUT):
    for x in spread(x1, x2, size, space):
        for y in spread(y1, y2, size, space):
            rect(canvas, layer, x, y, x + size, y + size)


PLACED_CUTS = {}


def via(canvas, level, x, y):
    cut, size, lower, lower_pad, upper, upper_pad = VIAS[level]
    half = size // 2
    # Two vias of one net that land within a cut's pitch would merge into one
    # over-long cut (via.1a_b); their pads overlap, so the second cut is left out.
    frame = canvas if not isinstance(canvas, db.Cell) else Canvas(canvas)
    centre = frame.trans * db.Point(x, y)
    placed = PLACED_CUTS.setdefault((frame.cell.cell_index(), level), [])
    if not any(abs(centre.x - p.x) < 2 * size + 20 and abs(centre.y - p.y) < 2 * size + 20 for p in placed):
        rect(canvas, cut, x - half, y - half, x + half, y + half)
        placed.append(centre)
    for layer, pad in ((lower, lower_pad), (upper, upper_pad)):
        rect(canvas, layer, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)


def pin(cell, layer, x1, y1, x2, y2, name):
    rect(cell, layer, x1, y1, x2, y2)
    number = METAL_NUMBER[layer]
    cell.shapes(cell.layout().layer(number, 16)).insert(db.Box(x1, y1, x2, y2))
    text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    cell.shapes(cell.layout().layer(number, 5)).insert(text)


def hrail(canvas, y, x1, x2, layer="met2", width=RAIL):
    rect(canvas, layer, x1, y - width // 2, x2, y + width // 2)


def contact_stripe(canvas, x, y1, y2, rail_y=None, reach=None, net=None):
    """li, mcon and met1 down a diffusion or tap column centred on x.

    met1 goes down to a rail with a via at rail_y, or without one to reach.
    """
    licons = spread(y1, y2, CUT, CUT)
    for y in licons:
        rect(canvas, "licon", x - CUT // 2, y, x + CUT // 2, y + CUT)
    li_bottom, li_top = licons[0] - 80, licons[-1] + CUT + 80
    rect(canvas, "li", x - CUT // 2, li_bottom, x + CUT // 2, li_top)
    mcons = spread(li_bottom, min(li_top, y2 + 40), CUT, 190)
    for y in mcons:
        rect(canvas, "mcon", x - CUT // 2, y, x + CUT // 2, y + CUT)
    top = mcons[-1] + CUT + 60
    bottom = mcons[0] - 60
    if rail_y is not None:
        bottom = min(bottom, rail_y - RAIL // 2)
        via(canvas, 1, x, rail_y)
    if reach is not None:
        bottom = min(bottom, reach)
    rect(canvas, "met1", x - STRIPE // 2, bottom, x + STRIPE // 2, top)
    note(canvas, net, x, bottom, top, rail_y)


IMPLANTS = {"nfet": ("nsdm", "psdm"), "nfet_lvt": ("nsdm", "psdm"),
            "pfet": ("psdm", "nsdm"), "pfet_lvt": ("psdm", "nsdm")}


def mos(canvas, x0, y0, w, l, gates, regions, kind="nfet", body=None, rails=None,
        gate_rails=None, reach=None):
    """One row of fingers, gate k between regions k and k + 1, body tap on the left.

    rails and gate_rails give the met2 rail centre of a net: diffusion and tap stripes
    go down to rails below the row, gate risers up to rails above it. reach takes a
    stripe's met1 down to a level with no via, where a resistor head meets it.
    """
    assert len(regions) == len(gates) + 1
    rails = rails or {}
    gate_rails = gate_rails or {}
    reach = reach or {}
    count = len(gates)
    pitch = SD + l
    x1 = x0 + (count + 1) * SD + count * l
    rect(canvas, "diff", x0, y0, x1, y0 + w)

    # gates and their contacts
    # Where a device has two gate nets, each run of one net rises only from its gates farthest
    # from the other net, and the run's pads are joined in met1, so the two nets' risers do
    # not run side by side.
    runs = [[0]]
    for k in range(1, count):
        if gates[k] == gates[k - 1]:
            runs[-1].append(k)
        else:
            runs.append([k])

    def distance(k):
        return min((abs(j - k) for j, net in enumerate(gates) if net != gates[k]), default=0)

    risers = {k for run in runs for k in run
              if distance(k) == max(distance(j) for j in run)}
    pad_bottom, pad_top = y0 + w + PAD_GAP, y0 + w + PAD_GAP + PAD_H
    pad_lefts, pad_spans = [], []
    for k, net in enumerate(gates):
        gx = x0 + SD + k * pitch
        centre = gx + l // 2
        rect(canvas, "poly", gx, y0 - ENDCAP, gx + l, pad_bottom)
        if l >= 270:
            left, right = gx, gx + l
        else:
            left, right = centre - 135, centre + 135
        pad_lefts.append(left)
        rect(canvas, "poly", left, pad_bottom, right, pad_top)
        licons = spread(left + 50, right - 50, CUT, CUT)
        for x in licons:
            rect(canvas, "licon", x, pad_bottom + 80, x + CUT, pad_bottom + 80 + CUT)
        li_left, li_right = licons[0], licons[-1] + CUT
        rect(canvas, "li", li_left, pad_bottom, li_right, pad_top)
        mcons = spread(li_left, li_right, CUT, 190)
        for x in mcons:
            rect(canvas, "mcon", x, pad_bottom + 80, x + CUT, pad_bottom + 80 + CUT)
        rect(canvas, "met1", mcons[0] - 60, pad_bottom + 20, mcons[-1] + CUT + 60, pad_top - 20)
        pad_spans.append((mcons[0] - 60, mcons[-1] + CUT + 60))
        if net in gate_rails and k in risers:
            rail_y = gate_rails[net]
            rect(canvas, "met1", centre - STRIPE // 2, pad_bottom + 20,
                 centre + STRIPE // 2, rail_y + RAIL // 2)
            via(canvas, 1, centre, rail_y)
            note(canvas, net, centre, pad_bottom + 20, rail_y + RAIL // 2, rail_y)
    for run in runs:
        if len(run) > 1 and not set(run) <= risers:
            rect(canvas, "met1", pad_spans[run[0]][0], pad_bottom + 20, pad_spans[run[-1]][1],
                 pad_top - 20)
    npc_right = max(pad_lefts) + max(l, 270) + 50
    rect(canvas, "npc", pad_lefts[0] - 50, pad_bottom - 20, npc_right, pad_top + 20)

    # sources and drains
    for k, net in enumerate(regions):
        centre = x0 + k * pitch + SD // 2
        contact_stripe(canvas, centre, y0 + 90, y0 + w - 140, rails.get(net), reach.get(net), net)

    # body tap on the left
    implant, tap_implant = IMPLANTS[kind]
    left = x0 - 125
    if body is not None:
        tap_x = x0 - TAP_GAP - TAP_W
        rect(canvas, "tap", tap_x, y0, tap_x + TAP_W, y0 + w)
        contact_stripe(canvas, tap_x + TAP_W // 2, y0 + 120, y0 + w - 120, rails.get(body),
                       net=body)
        rect(canvas, tap_implant, tap_x - 125, y0 - 125, x0 - TAP_GAP // 2, y0 + w + 125)
        left = x0 - TAP_GAP // 2
    rect(canvas, implant, left, y0 - 125, x1 + 125, y0 + w + 125)

    if kind.endswith("_lvt"):
        first = x0 + SD
        last = x0 + SD + (count - 1) * pitch + l
        rect(canvas, "lvtn", first - 180, y0 - 180, last + 180, y0 + w + 180)
    return x1


def mos_width(l, fingers):
    """Extent of mos() from its tap's left edge to the right end of its diffusion."""
    return TAP_W + TAP_GAP + (fingers + 1) * SD + fingers * l


def res_head_cuts(left, width):
    """licon slots across a head: one on a 0.35 um body, two on a 1.41 um one."""
    if width < 1000:
        return [(left + 80, left + 270)]
    return [(x, x + 190) for x in spread(left + 255, left + width - 255, 190, 330)]


def poly_resistor(canvas, x0, bottom, width, lengths, ends, pitch=None):
    """res_high_po as straight vertical segments in series, joined at alternate ends.

    The chain starts at the top of the first segment. ends gives for the two ends of the
    chain a met2 rail centre (rail, y) or a level that met1 runs to with no via (reach, y),
    and may name the net. Returns the x centres of the segments.
    """
    pitch = pitch or RES_PITCH
    count = len(lengths)
    lefts = [x0 + k * pitch for k in range(count)]
    right = lefts[-1] + width
    heads = []
    for left, length in zip(lefts, lengths):
        top = bottom + length
        rect(canvas, "poly", left, bottom - RES_HEAD, left + width, top + RES_HEAD)
        rect(canvas, "polyres", left, bottom, left + width, top)
        rect(canvas, "npc", left - 95, bottom - RES_HEAD - 95, left + width + 95,
             top + RES_HEAD + 95)
        for edge, sign in ((top, 1), (bottom, -1)):
            y1, y2 = sorted((edge, edge + sign * 2000))
            for x1, x2 in res_head_cuts(left, width):
                rect(canvas, "licon", x1, y1, x2, y2)
        heads.append({True: (top - 80, top + RES_HEAD), False: (bottom - RES_HEAD, bottom + 80)})
    tallest = bottom + max(lengths)
    rect(canvas, "psdm", x0 - 110, bottom - RES_HEAD - 110, right + 110, tallest + RES_HEAD + 110)
    side = max(200, snap((1270 - (right - x0)) / 2 + 3))
    rect(canvas, "rpm", x0 - side, bottom - RES_HEAD - 200, right + side, tallest + RES_HEAD + 200)

    def contacts(left, y1, y2):
        """li, mcon and a met1 pad over one head; returns the pad."""
        rect(canvas, "li", left, y1, left + width, y2)
        centre = left + width // 2
        span = min(width, 700)
        mcon_xs = spread(centre - span // 2 + 40, centre + span // 2 - 40, CUT, 190)
        mcons = spread(y1 + 80, y2 - 80, CUT, 190)
        for x in mcon_xs:
            for y in mcons:
                rect(canvas, "mcon", x, y, x + CUT, y + CUT)
        pad_left, pad_right = mcon_xs[0] - 60, mcon_xs[-1] + CUT + 60
        if pad_right - pad_left < STRIPE:
            pad_left, pad_right = centre - STRIPE // 2, centre + STRIPE // 2
        pad = (pad_left, mcons[0] - 60, pad_right, mcons[-1] + CUT + 60)
        rect(canvas, "met1", *pad)
        return pad

    # segments joined in met1 at alternate ends
    for k in range(count - 1):
        at_top = k % 2 == 1
        first = contacts(lefts[k], *heads[k][at_top])
        second = contacts(lefts[k + 1], *heads[k + 1][at_top])
        rect(canvas, "met1", first[0], max(first[1], second[1]),
             second[2], min(first[3], second[3]))

    # contacts at both ends of the chain
    chain_ends = [(lefts[0], heads[0][True], True),
                  (lefts[-1], heads[-1][count % 2 == 0], count % 2 == 0)]
    for (left, (y1, y2), at_top), end in zip(chain_ends, ends):
        how, target = end[:2]
        net = end[2] if len(end) > 2 else None
        _, pad_bottom, _, pad_top = contacts(left, y1, y2)
        if how is None:
            continue
        centre = left + width // 2
        margin = RAIL // 2 if how == "rail" else 0
        low, high = min(pad_bottom, target - margin), max(pad_top, target + margin)
        rect(canvas, "met1", centre - STRIPE // 2, low, centre + STRIPE // 2, high)
        if how == "rail":
            via(canvas, 1, centre, target)
        note(canvas, net, centre, low, high, target if how == "rail" else None)
    return [left + width // 2 for left in lefts]


def mim_cap(canvas, x0, y0, width, length):
    """cap_mim_m3_1; met3 is the bottom plate and met4, over the capm, the top plate."""
    x1, y1 = x0 + width, y0 + length
    rect(canvas, "capm", x0, y0, x1, y1)
    rect(canvas, "met3", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    rect(canvas, "met4", x0 + 195, y0 + 195, x1 - 195, y1 - 195)
    cuts(canvas, "via3", x0 + 400, y0 + 400, x1 - 400, y1 - 400, 200, 200)
    return x1, y1


# DAC unit array

class UnitGeometry:
    """Frame of one DAC unit, resistor at the bottom, device above, gate rail on the top edge."""

    def __init__(self, unit, slots):
        self.w, self.l, _ = unit("XM")
        self.res_w, first, _ = unit("XR1")
        _, second, _ = unit("XR2")
        self.res_lengths = [first, second]
        self.tap_x = 190
        self.x0 = self.tap_x + TAP_W + TAP_GAP
        self.x1 = self.x0 + 2 * SD + self.l
        self.width = snap(self.x1 + 90)
        self.source_x = self.x0 + SD // 2
        self.drain_x = self.x1 - SD // 2
        self.res_x = [self.source_x, self.source_x + self.width // 2]
        self.res_bottom = 200 + RES_HEAD
        self.res_tops = [self.res_bottom + length for length in self.res_lengths]
        self.y0 = max(self.res_tops) + RES_HEAD + RES_CLEAR
        self.height = self.y0 + self.w + PAD_GAP + PAD_H + 400 + RAIL // 2
        top = min(self.res_tops) - 700
        # the rails close up over a short resistor, as they must stay clear of its lower heads
        pitch = min(DRAIN_PITCH, (top - self.res_bottom - 400) // len(slots) // 10 * 10)
        assert pitch >= DRAIN_RAIL + 400, "too many drain rails for the unit resistor"
        self.slots = {net: top - k * pitch for k, net in enumerate(slots)}
        second_right = self.res_x[1] + STRIPE // 2 + 140
        assert second_right < self.drain_x - STRIPE // 2, "unit resistor runs into the drain stripe"


def dac_unit(layout, geometry, drain=None):
    """One unit with its drain on the rail of net drain, or with drain None a dummy on VSS."""
    g = geometry
    cell = layout.create_cell("vco_unit_dummy" if drain is None else f"vco_unit_{drain}")
    vss = g.slots["VSS"]
    if drain is None:
        mos(cell, g.x0, g.y0, g.w, g.l, ["VSS"], ["VSS", "VSS"], kind="nfet_lvt", body="VSS",
            rails={"VSS": vss})
        # gate strapped to the source stripe, so the dummy is shorted and drops out of LVS
        pad_top = g.y0 + g.w + PAD_GAP + PAD_H
        rect(cell, "met1", g.source_x - STRIPE // 2, g.y0 + g.w // 2, g.x0 + SD + 400, pad_top - 20)
    else:
        mos(cell, g.x0, g.y0, g.w, g.l, ["gate"], ["source", drain], kind="nfet_lvt", body="VSS",
            rails={"VSS": vss, drain: g.slots[drain]}, gate_rails={"gate": g.height},
            reach={"source": max(g.res_tops) + 1000})
    left = g.res_x[0] - g.res_w // 2
    poly_resistor(cell, left, g.res_bottom, g.res_w, g.res_lengths,
                  [(None, None), ("rail", vss)], pitch=g.width // 2)

    # implants run to the edge, where the next row's resistor heads meet them
    rect(cell, "psdm", left - 110, 0, left + g.width // 2 + g.res_w + 110, g.res_bottom)
    for x in g.res_x:
        rect(cell, "npc", x - g.res_w // 2 - 95, 0, x + g.res_w // 2 + 95, g.res_bottom)
    return cell


def wide_cell(layout, geometry, sizes, drain):
    """A fixed part or a master part: one tall device with its resistor beside it.

    It stands in a unit row, on the same drain rails and gate rail as the units.
    """
    g = geometry
    w, l, _ = sizes("XM")
    res_w, res_l, _ = sizes("XR1")
    cell = layout.create_cell(f"vco_wide_{w}_{drain}")
    y0 = g.height - RAIL // 2 - 400 - PAD_H - PAD_GAP - w
    right = mos(cell, g.x0, y0, w, l, ["gate"], [drain, "source"], kind="nfet_lvt", body="VSS",
                rails={"VSS": g.slots["VSS"], drain: g.slots[drain]},
                gate_rails={"gate": g.height})
    left = right + RES_CLEAR
    poly_resistor(cell, left, g.res_bottom, res_w, [res_l], [(None, None), ("rail", g.slots["VSS"])])

    # source across to the resistor's upper head
    top = g.res_bottom + res_l
    assert y0 + 90 < top + 300 and top + RES_HEAD - 300 < y0 + w - 140, "resistor head misses the source"
    rect(cell, "met1", right - SD // 2 - STRIPE // 2, top + 300, left + res_w // 2, top + RES_HEAD - 300)

    # implants run to the edge, as in a unit
    rect(cell, "psdm", left - 110, 0, left + res_w + 110, g.res_bottom)
    rect(cell, "npc", left - 95, 0, left + res_w + 95, g.res_bottom)
    return cell


def dac_counts(circuits):
    """Switched units of each DAC bit, and the DACs by their tail nets, from the schematic."""
    counts = {}
    for nets, model, _ in circuits["vco_dac"].values():
        if model == "vco_unit":
            counts[nets[0]] = counts.get(nets[0], 0) + 1
    dacs = [(name, nets[0]) for name, (nets, model, _) in circuits["vco"].items()
            if model == "vco_dac"]
    return counts, sorted(dacs, key=lambda item: item[1])


def instances(circuit, model):
    return sorted(name for name, (_, kind, _) in circuit.items() if kind == model)


def unit_gate(circuits):
    """The net on every DAC gate, which is also the summing master's drain."""
    nets = {nets[1] for nets, model, _ in circuits["vco"].values() if model == "vco_master"}
    nets |= {nets[-2] for nets, model, _ in circuits["vco"].values() if model == "vco_dac"}
    (gate,) = nets
    return gate


class ArrayPlan:
    """Common-centroid map of the switched units: (row, column) -> drain net, or None for a dummy.

    Rows and columns count from the dummy ring, which is row 0 and column 0 and their
    opposite ends. Every bit is a set of pairs that are point symmetric about the
    array's centre, and the four DACs take turns within each bit. Places are handed
    out inner rows first and from the middle column outwards: the lone units of bit 0,
    two DACs to a pair, then the bits from the heaviest down. The wide devices stand
    outside the ring, one a row, each pair of halves point symmetric about the centre.
    """

    def __init__(self, circuits, geometry, rows=ARRAY_ROWS):
        dac, dacs = dac_counts(circuits)
        self.dacs = dacs
        self.gate = unit_gate(circuits)
        bits = sorted(dac)
        total = len(dacs) * sum(dac.values())
        self.rows, self.columns = rows, -(-total // rows)
        if (self.rows * self.columns - total) % 2:
            self.columns += 1

        half = [(r, c) for r in range(1, rows // 2 + 1) for c in range(1, self.columns + 1)]
        centre_r, centre_c = (rows + 1) / 2, (self.columns + 1) / 2
        half.sort(key=lambda rc: (abs(rc[0] - centre_r), abs(rc[1] - centre_c), rc[1]))
        self.map = {}

        def free():
            return [rc for rc in half if rc not in self.map]

        def place(first, second, position=None):
            r, c = position or free()[0]
            self.map[(r, c)] = first
            self.map[self.mirror(r, c)] = second

        def deal(bit, count):
            """count pairs of bit for each DAC, each DAC's pairs split between the two sides."""
            sides = {name: [0, 0] for name, _ in dacs}
            left = {name: count for name, _ in dacs}
            for _ in range(count * len(dacs)):
                side = int(free()[0][1] > centre_c)
                name = min((name for name in left if left[name]),
                           key=lambda name: (sides[name][side], -left[name]))
                sides[name][side] += 1
                left[name] -= 1
                place(f"{name}.{bit}", f"{name}.{bit}")

        def distance(rc):
            return (((rc[0] - centre_r) * geometry.height) ** 2
                    + ((rc[1] - centre_c) * geometry.width) ** 2)

        # odd groups: the lone units of the smallest bit pair up across the DACs,
        # in the free places nearest the centre
        lone = [f"{name}.{bits[0]}" for name, _ in dacs if dac[bits[0]] % 2]
        assert len(lone) % 2 == 0
        for first, second in zip(lone[::2], lone[1::2]):
            place(first, second, position=min(free(), key=distance))
        for bit in bits[::-1]:
            deal(bit, dac[bit] // 2)
        assert all(dac[bit] == 1 or dac[bit] % 2 == 0 for bit in bits)
        for r in range(rows + 2):
            for c in range(self.columns + 2):
                self.map.setdefault((r, c), None)

        # wide devices: the first two DACs' fixed parts, the master, then the other DACs'
        fixed = instances(circuits["vco_dac"], "vco_fixed")
        master = instances(circuits["vco"], "vco_master")
        pairs = [("vco_fixed", f"{name}.T") for name, _ in dacs for _ in fixed[::2]]
        middle = [("vco_master", self.gate) for _ in master[::2]]
        pairs = pairs[:2] + middle + pairs[2:]
        assert len(fixed) % 2 == 0 and len(master) % 2 == 0 and len(pairs) == rows
        self.wide = {}
        for r, device in enumerate(pairs, start=1):
            self.wide[(r, "left")] = device
            self.wide[(rows + 1 - r, "right")] = device

    def mirror(self, r, c):
        return self.rows + 1 - r, self.columns + 1 - c

    def report(self):
        lines = []
        for r in range(self.rows + 1, -1, -1):
            lines.append("".join(self.symbol(self.map[(r, c)]) for c in range(self.columns + 2)))
        return "\n".join(lines)

    def symbol(self, net):
        if net is None:
            return "."
        name, bit = net.split(".")
        index = [dac for dac, _ in self.dacs].index(name)
        return "ABCD"[index] if bit == "T" else bit[1:]


def drain_slots(dacs, bits, gate):
    """Rails under the units, from the top: tails and the heavier bits nearest the devices."""
    return ([f"{name}.T" for name, _ in dacs]
            + [f"{name}.{bit}" for bit in bits[::-1] for name, _ in dacs] + [gate, "VSS"])


def draw_array(layout, top, circuits):
    """The unit array between its wide devices; returns the rails as
    (net, y, leftmost landing, width), the right edge, the plan and the unit's frame."""
    unit = Sizes(circuits["vco_unit"])
    dac, dacs = dac_counts(circuits)
    bits = sorted(dac)
    gate = unit_gate(circuits)
    geometry = UnitGeometry(unit, drain_slots(dacs, bits, gate))
    plan = ArrayPlan(circuits, geometry)
    cells = {}
    wides = {}

    def cell_for(net):
        if net not in cells:
            cells[net] = dac_unit(layout, geometry, net)
        return cells[net]

    def wide_for(model, net):
        if (model, net) not in wides:
            wides[(model, net)] = wide_cell(layout, geometry, Sizes(circuits[model]), net)
        return wides[(model, net)]

    # the wide column's width: a wide device, its resistor and the implants' room
    wide_w = max(snap(geometry.x0 + 2 * SD + Sizes(circuits[model])("XM")[1] + RES_CLEAR
                      + Sizes(circuits[model])("XR1")[0] + 700)
                 for model in ("vco_fixed", "vco_master"))
    ring_x = wide_w
    right_x = ring_x + (plan.columns + 2) * geometry.width
    rails = []
    for r in range(plan.rows + 2):
        flipped = r % 2 == 1
        base = (r - r % 2) * geometry.height
        placed = [(ring_x + c * geometry.width, cell_for(plan.map[(r, c)]), plan.map[(r, c)],
                   geometry.drain_x) for c in range(plan.columns + 2)]
        for side, x in (("left", 0), ("right", right_x)):
            if (r, side) in plan.wide:
                model, net = plan.wide[(r, side)]
                placed.append((x, wide_for(model, net), net, geometry.x0 + SD // 2))
        first = {"VSS": 0}
        for x, cell, net, drain_x in sorted(placed, key=lambda item: item[0]):
            if flipped:
                trans = db.Trans(db.Trans.M0, x, base + 2 * geometry.height)
            else:
                trans = db.Trans(x, base)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            if net is not None:
                first.setdefault(net, x + drain_x)
        for net, x in first.items():
            slot = geometry.slots[net]
            y = base + 2 * geometry.height - slot if flipped else base + slot
            rails.append((net, y, x, DRAIN_RAIL))
        if flipped and any(plan.map[(r - 1, c)] or plan.map[(r, c)]
                           for c in range(plan.columns + 2)):
            rails.append((gate, base + geometry.height, 0, RAIL))
    return rails, right_x + wide_w, plan, geometry


class Bank:
    """Vertical met3 straps, one a net, that the met2 rails of every row run to."""

    def __init__(self, x0, nets):
        self.x = {}
        x = x0
        for net in nets:
            self.x[net] = x + STRAP_PITCH // 2
            x += STRAP_PITCH
        self.right = x
        self.ys = {net: [] for net in nets}

    def rail(self, cell, net, y, x_from, width=RAIL):
        x = self.x[net]
        hrail(cell, y, min(x_from, x - 200), max(x_from, x + 200), width=width)
        via(cell, 2, x, y)
        self.ys[net].append(y)

    def mark(self, net, y):
        self.ys[net].append(y)

    def draw(self, cell):
        for net, x in self.x.items():
            if len(self.ys[net]) > 1:
                low, high = min(self.ys[net]), max(self.ys[net])
                rect(cell, "met3", x - STRAP // 2, low - 300, x + STRAP // 2, high + 300)


def draw_switches(layout, top, circuits, y_top, x_right):
    """The DAC bit switches in one row under the array, ending at x_right.

    Returns their rails as (net, y, leftmost landing, width) and the row's bottom.
    """
    dac = Sizes(circuits["vco_dac"])
    _, dacs = dac_counts(circuits)
    switches = sorted(name for name in dac.circuit if dac.model(name).endswith("nfet_01v8"))
    gate_nets = [dac.circuit[name][0][1] for name in switches]
    gate_ys = {net: y_top - 400 - RAIL // 2 - k * RAIL_PITCH
               for k, net in enumerate(gate_nets[::-1])}
    tallest = max(dac(name)[0] for name in switches)
    y0 = min(gate_ys.values()) - RAIL // 2 - 400 - PAD_H - PAD_GAP - tallest
    bits = [dac.circuit[name][0][2] for name in switches]
    slots = drain_slots(dacs, bits, None)[:-2]
    ys = {net: y0 - 600 - k * DRAIN_PITCH for k, net in enumerate(slots)}
    ys["VSS"] = min(ys.values()) - DRAIN_PITCH
    width = sum(mos_width(dac(name)[1], 1) + GAP for name in switches) * len(dacs)
    x = x_right - width
    first = {}
    for name, _ in dacs:
        for switch in switches:
            w, l, _ = dac(switch)
            drain, gate, source, _ = dac.circuit[switch][0]
            regions = [f"{name}.{drain}", f"{name}.{source}"]
            local = {net: ys[net] for net in regions + ["VSS"]}
            for net in list(local) + [gate]:
                first.setdefault(net, x)
            x = mos(top, x + TAP_W + TAP_GAP, y0, w, l, [gate], regions, body="VSS", rails=local,
                    gate_rails=gate_ys) + GAP
    landings = [(net, ys[net], x, DRAIN_RAIL if net != "VSS" else RAIL)
                for net, x in first.items() if net in ys]
    landings += [(net, gate_ys[net], x, RAIL) for net, x in first.items() if net in gate_ys]
    return landings, min(ys.values()) - RAIL


# rows of devices beside the array

KINDS = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfet_lvt", "pfet_01v8": "pfet",
         "pfet_01v8_lvt": "pfet_lvt"}


class Channel:
    """met2 rails between rows: slots from the bottom, each one net or nets that never overlap."""

    def __init__(self, slots, y_bottom=None, y_top=None):
        self.y = {}
        for k, slot in enumerate(slots):
            for net in [slot] if isinstance(slot, str) else slot or []:
                if y_top is None:
                    self.y[net] = y_bottom + RAIL // 2 + k * RAIL_PITCH
                else:
                    self.y[net] = y_top - RAIL // 2 - k * RAIL_PITCH
        self.bottom = min(self.y.values()) - RAIL // 2
        self.top = max(self.y.values()) + RAIL // 2

    def __getitem__(self, net):
        return self.y[net]


class Group:
    """Devices in one diffusion: a device alone, a common-centroid pair (ABBA), or twins (AB)."""

    def __init__(self, stack, names, style="single", fingers=None, reverse=False):
        self.names = names
        sizes = [stack.sizes(name) for name in names]
        nets = [stack.nets(name) for name in names]
        w, self.l, nf = sizes[0]
        if style != "single":
            assert all(size[:2] == sizes[0][:2] for size in sizes), f"{names} differ in size"
            assert nets[0][2] == nets[1][2] and nets[0][3] == nets[1][3], f"{names} share no source"
        (drain, gate, source, body), other = nets[0], nets[-1]
        self.kind = KINDS[stack.sizes.model(names[0]).split("__")[1]]
        self.body = body
        if style == "single":
            count = fingers or nf
            self.gates = [gate] * count
            self.regions = [source if k % 2 == 0 else drain for k in range(count + 1)]
        elif style == "twin":
            count = 1
            self.gates = [gate, other[1]]
            self.regions = [drain, source, other[0]]
        elif fingers == 2:
            count = 2
            self.gates = [gate, other[1], other[1], gate]
            self.regions = [drain, source, other[0], source, drain]
        else:
            count = 4
            self.gates = [gate] * 2 + [other[1]] * 4 + [gate] * 2
            self.regions = [source, drain, source, other[0], source, other[0], source, drain,
                            source]
        if reverse:
            self.gates, self.regions = self.gates[::-1], self.regions[::-1]
        self.w = snap(w / count)
        self.width = mos_width(self.l, len(self.gates))

def positions(groups, start):
    """Left edges of groups placed one after another, and where the next would go."""
    xs, x = [], start
    for g in groups:
        xs.append(x)
        x += g.width + GAP
    return xs, x


class Stack:
    """Rows of devices with channels of met2 rails between them, right of the straps."""

    def __init__(self, cell, circuits, bank):
        self.cell, self.bank = cell, bank
        self.sizes = Sizes(circuits["vco"])
        self.runs = []
        self.canvas = Canvas(cell, runs=self.runs)
        self.straps = {}
        self.spans = {}
        self.met3 = []
        self.plates = []

    def nets(self, name):
        return self.sizes.circuit[name][0]

    def place(self, group, x, y0, sd, gates, flipped=False, reach=None):
        """Draws a group, its tap's left edge at x and y0 the diffusion edge nearest its gates."""
        canvas, sign = (self.canvas.flipped(0), -1) if flipped else (self.canvas, 1)
        rails = {net: sign * y for net, y in sd.y.items()}
        gate_rails = {net: sign * y for net, y in gates.y.items()}
        reach = {net: sign * y for net, y in (reach or {}).items()}
        for net in set(group.regions) | {group.body}:
            assert net in rails or net in reach, f"{group.names}: {net} has no rail"
        for net in group.gates:
            assert net in gate_rails, f"{group.names}: gate {net} has no rail"
        local_y0 = -(y0 + group.w) if flipped else y0
        return mos(canvas, x + TAP_W + TAP_GAP, local_y0, group.w, group.l, group.gates,
                   group.regions, kind=group.kind, body=group.body, rails=rails,
                   gate_rails=gate_rails, reach=reach)

    def resistor(self, name, centre, top, ends):
        """A res_high_po of the schematic as one straight segment, its body ending at top."""
        w, l, _ = self.sizes(name)
        return poly_resistor(self.canvas, centre - w // 2, top - l, w, [l], ends)

    def extend(self, net, y, *xs):
        self.spans.setdefault((net, y), []).extend(xs)

    def rails(self):
        """met2 rails over every landing of a net in a channel, out to its strap."""
        for net, x, _, _, landing in self.runs:
            if landing is not None and net is not None:
                self.extend(net, landing, x)
        drawn = []
        for (net, y), xs in sorted(self.spans.items(), key=lambda item: item[0][1]):
            low, high = min(xs), max(xs)
            if net in self.straps:
                x = self.straps[net]
                low, high = min(low, x), max(high, x)
                via(self.cell, 2, x, y)
            elif net in self.bank.x:
                x = self.bank.x[net]
                low, high = min(low, x), max(high, x)
                via(self.cell, 2, x, y)
                self.bank.mark(net, y)
            hrail(self.cell, y, low - 200, high + 200)
            drawn.append((net, y, low - 200, high + 200))
        return drawn

    def local_straps(self, extra=None):
        extra = extra or {}
        for net, x in self.straps.items():
            ys = [y for (name, y) in self.spans if name == net] + extra.get(net, [])
            low, high = min(ys), max(ys)
            rect(self.cell, "met3", x - STRAP // 2, low - 200, x + STRAP // 2, high + 200)
            self.met3.append((net, x - STRAP // 2, low - 200, x + STRAP // 2, high + 200))


def check_overlaps(shapes, space, layer):
    """Raises on two shapes of different nets closer than space: (net, x1, y1, x2, y2) each."""
    ordered = sorted(shapes, key=lambda shape: shape[1])
    for k, (net, x1, y1, x2, y2) in enumerate(ordered):
        for other, u1, v1, u2, v2 in ordered[k + 1:]:
            if u1 >= x2 + space:
                break
            if other != net and v1 < y2 + space and y1 < v2 + space:
                where = f"({x1 / 1000}, {y1 / 1000})"
                raise AssertionError(f"{layer}: {net} and {other} meet near {where}")


# NB's strap sits between the quiet supplies: beside EN's it took 25 fF, and the enable
# edge kicked NB by 28 mV, which then took microseconds to leave through IREF's master
STACK_NETS = ["VDDD", "EN", "enb", "VSS", "NB", "VDDA", "IV", "ivg", "bd", "vl", "swg", "swd", "pl", "xs",
              "am", "vbp",
              "vrep", "t1", "t2", "t3", "trep", "CKV"]


def draw_stack(layout, top, circuits, x0, y_base, bank, row_b_left):
    """Ring stages, replica, amplifier, references, mirror and buffer, right of the straps.

    Row B starts at row_b_left, under the bank, to leave the room under the stages to the
    tails' cascodes.
    """
    stack = Stack(top, circuits, bank)
    sizes = stack.sizes

    def group(*names, style="single", fingers=None, reverse=False):
        return Group(stack, list(names), style, fingers, reverse)

    stages = []
    for k in (1, 2, 3):
        out_n, out_p = stack.nets(f"XA{k}")[0], stack.nets(f"XB{k}")[0]
        stages.append({
            "n": out_n, "p": out_p, "cap": f"XC{k}",
            "cascode": group(f"XK{k}", fingers=CASCODE_FINGERS),
            "C": [group(f"XED{k}", f"XE{k}", style="twin"),
                  group(f"XA{k}", f"XB{k}", style="pair", fingers=4)],
            # each output's two drain stripes have the same neighbours
            "D": [group(f"XL{k}pD"), group(f"XL{k}pB", f"XL{k}nB", style="twin"),
                  group(f"XL{k}nD", reverse=True)]})
    outs = [net for stage in stages for net in (stage["n"], stage["p"])]

    # start kick between its stage's pair and output straps, where that output's rail runs anyway
    kicked = stack.nets("XMK")[0]
    next(stage for stage in stages if kicked in (stage["n"], stage["p"]))["C"].append(group("XMK"))
    columns = [
        {"name": "amplifier", "caps": ["XCW", "XCP"],
         "C": [group("XMAD", "XMAO", style="pair", fingers=2)],
         "D": [group("XMPL"), group("XMWP"), group("XMAT", fingers=2),
               group("XMAP", "XMAN", style="pair", fingers=2)]},
        {"name": "replica", "cascode": group("XRK", fingers=CASCODE_FINGERS),
         "C": [group("XRE"), group("XRA", fingers=4)],
         "D": [group("XRLD"), group("XRLB", fingers=2)]},
    ] + [dict(stage, name=f"stage{k + 1}") for k, stage in enumerate(stages)] + [
        # The first inverter goes last, next to the strap of its input xin, which is high
        # impedance, so xin stays clear of the CKV inverter and of the ring.
        {"name": "buffer", "straps": ["xin", "xi", "xa", "xb", "xm", "xo"],
         "coupling": ("XCC", "XRF"),
         "C": [group("XMXA", "XMXB", style="twin"),
               group("XMXNM", "XMXNO", style="twin"),
               group("XMENN"), group("XMI2N"), group("XMI1N")],
         "D": [group("XMXPA", "XMXPM", style="twin"), group("XMXPB", "XMXPO", style="twin")],
         "VDDD": [group("XMENP"), group("XMI2P"), group("XMI1P")]},
    ]
    row_b = [group("XMWB"), group("XMWA"), group("XMWN"), group("XMPN"), group("XMXT"), group("XMBN")]
    strips = [group(name) for name in ("XMBO1", "XMBD", "XMBO2", "XMBO3")]
    # each source sits on its degeneration resistor, and XRW hangs from XMWN's drain
    degeneration = {}
    for name, (nets, model, _) in sizes.circuit.items():
        if "res_high_po" in model:
            degeneration[name] = nets[:2]
    resistor_of = {}
    for name, (a, b) in degeneration.items():
        for device in row_b + strips:
            source = stack.nets(device.names[0])[2]
            drain = stack.nets(device.names[0])[0]
            if source in (a, b):
                resistor_of.setdefault(device.names[0], {})["source"] = name
            elif drain in (a, b) and "VDDA" in (a, b):
                resistor_of.setdefault(device.names[0], {})["drain"] = name

    # vertical plan
    def resistors_below(groups, bottom):
        """Top of the resistor bodies under groups, their lowest head clear of bottom."""
        longest = max(sizes(resistor)[1] for g in groups
                      for resistor in resistor_of.get(g.names[0], {}).values())
        return bottom + 600 + RES_HEAD + longest

    k0 = Channel(["VSS", "VDDA"], y_bottom=y_base)
    res_top = resistors_below(row_b, k0.top)
    k1 = Channel(["VSS", "bd", "vl", "swg", "swd", "pl", "xs"], y_top=res_top - 700)
    assert k1.bottom > k0.top + 400
    y_b = res_top + RES_HEAD + RES_CLEAR
    cascaded = [column for column in columns if "cascode" in column]
    cascodes = [column["cascode"] for column in cascaded]
    sources = [stack.nets(g.names[0])[2] for g in cascodes]
    ring_drains = [stack.nets(column["cascode"].names[0])[0] for column in cascaded
                   if "n" in column]
    drains = [ring_drains] + [stack.nets(g.names[0])[0] for g in cascodes
                              if stack.nets(g.names[0])[0] not in ring_drains]
    commons = [stack.nets(column["C"][0].names[-1])[0] for column in cascaded]
    # a free slot above each tail, as the tails' met4 links to the array sit on these rails
    tails = [slot for net in sources for slot in (net, None)]
    k2 = Channel(["NB", "ivg", "swg", "swd"] + drains + tails + ["xs", "CKV", "xi", "xo", "xm", "xb", "xa",
                                                          "vbp", "am",
                                            "vrep", "enb", "VDDA", "VSS", commons,
                                            [s["n"] for s in stages], [s["p"] for s in stages]],
                 y_bottom=y_b + max(g.w for g in row_b) + PAD_GAP + PAD_H + 400)
    # the cascodes hang upside down under the channel, so their drains are one slot away
    y_k = k2.bottom - 400 - max(g.w for g in cascodes)
    k8 = Channel([stack.nets(cascodes[0].names[0])[1]], y_top=y_k - PAD_GAP - PAD_H - 400)
    assert k8.bottom > y_b + 400, "no room for the cascodes over row B"
    y_c = k2.top + 400
    row_c = [g for column in columns for g in column["C"]]
    # a free slot either side of every ring output, and a stage's two outputs three rails
    # apart, as they swing in opposite ways
    ordered = [stage["n"] for stage in stages] + [stage["p"] for stage in stages]
    spaced = [slot for net in ordered for slot in (None, net)] + [None]
    k3 = Channel(["VDDA", "enb", "am", "xm", "EN"] + spaced
                 + ["xo", "xi", "vbp", "pl", "vrep", "vl", "xa", "xb", "xin"],
                 y_bottom=y_c + max(g.w for g in row_c) + PAD_GAP + PAD_H + 400)
    y_d = k3.top + 400 + PAD_H + PAD_GAP
    row_d = [g for column in columns for g in column["D"] + column.get("VDDD", [])]
    d_top = y_d + max(g.w for g in row_d)
    k4 = Channel(["VDDA", "VDDD", [s["n"] for s in stages], [s["p"] for s in stages], "vrep", "at", "swg",
                  "am", "vbp", "pl", "xa", "xb", "xm", "xo", "xi", "CKV", "enb", "vl", "xin"],
                 y_bottom=d_top + 180 + 600)
    y_e = k4.top + CAP_CLEAR + 600
    caps_top = y_e + max(sizes(name)[1] for name in sizes.circuit if "cap_mim" in sizes.model(name))
    k6 = Channel(["VDDA"], y_bottom=caps_top + 1200)
    strip_res_top = resistors_below(strips, k6.top)
    k7 = Channel(["VDDA", "bd", "IV"], y_top=strip_res_top - 700)
    y_s = strip_res_top + RES_HEAD + RES_CLEAR
    strip_w = max(g.w for g in strips)
    k5 = Channel(["bd"], y_bottom=y_s + strip_w + PAD_GAP + PAD_H + 400)

    # columns of rows C (n-channel), D (p-channel, flipped) and E (capacitors)
    x = x0
    wells = {"VDDA": [], "VDDD": []}
    caps = []
    extra_strap_ys = {}
    feedbacks = []
    row_e_right = x0 - CAP_CLEAR

    def pair_centre(column, c_x):
        pair = column["C"][1]
        return c_x[1] + TAP_W + TAP_GAP + (pair.width - TAP_W - TAP_GAP) // 2

    def arrange(column, start):
        """Left edges of the column's groups in rows C and D, and of its p-channel inverters."""
        c_x, c_end = positions(column["C"], start)
        d_x, d_end = positions(column["D"], start)
        if "n" in column:
            # loads centred on the pair, so their diode gates clear the pair's input risers
            shift = pair_centre(column, c_x) - (start + d_end - GAP) // 2
            if shift >= 0:
                d_x, d_end = [x + shift for x in d_x], d_end + shift
            else:
                c_x, c_end = [x - shift for x in c_x], c_end - shift
        v_x = []
        if "VDDD" in column:
            # each p-channel device of an inverter right over its n-channel one
            partners = len(column["VDDD"])
            lag = d_end + DOMAIN_GAP - c_x[-partners]
            if lag > 0:
                c_x = c_x[:-partners] + [x + lag for x in c_x[-partners:]]
                c_end += lag
            v_x = c_x[-partners:]
        return c_x, c_end, d_x, max(d_end, c_end if v_x else d_end), v_x

    # every stage as wide as the widest, so the three are drawn alike
    stage_width = 0
    for column in columns:
        if "n" in column:
            _, c_end, _, d_end, _ = arrange(column, 0)
            stage_width = max(stage_width, c_end, d_end)

    # a stage's output straps run over its pair, and its capacitor's bottom plate sits on the
    # first, so the stage is moved right until that plate clears the met3 on its left
    strap_gap = CAP_CLEAR + 900
    feeds = {}
    for column in columns:
        start = x
        if "n" in column:
            cap_w = sizes(column["cap"])[0]
            strap_n = pair_centre(column, arrange(column, start)[0]) - strap_gap // 2
            plate_left = strap_n + 300 - cap_w
            start += max(0, row_e_right + CAP_CLEAR - plate_left)
        c_x, c_end, d_x, d_end, v_x = arrange(column, start)
        for g, gx in zip(column["C"], c_x):
            stack.place(g, gx, y_c, k2, k3)
        for g, gx in zip(column["D"], d_x):
            wells["VDDA"].append((gx, stack.place(g, gx, y_d, k4, k3, flipped=True)))
        for g, gx in zip(column.get("VDDD", []), v_x):
            wells["VDDD"].append((gx, stack.place(g, gx, y_d, k4, k3, flipped=True)))
        if "cascode" in column:
            first = column["C"][0]
            drain = stack.nets(column["cascode"].names[0])[0]
            feeds[column["name"]] = (c_x[0] + TAP_W + TAP_GAP + SD // 2
                                     + first.regions.index(drain) * (SD + first.l))
        end = max(c_end, d_end) + 200
        if "n" in column:
            cap_w, cap_l, _ = sizes(column["cap"])
            strap_n = pair_centre(column, c_x) - strap_gap // 2
            strap_p = strap_n + strap_gap
            stack.straps[column["n"]] = strap_n
            stack.straps[column["p"]] = strap_p
            caps.append((column["cap"], strap_n + 500 - cap_w, cap_w, cap_l, strap_n, strap_p))
            row_e_right = strap_p + STRAP // 2
            end = max(start + stage_width, strap_p + STRAP_PITCH) + 200
        # the coupling capacitor's plate sits on the first strap and its feedback resistor
        # runs up beside it, so the next strap keeps the plate's clearance
        strap_x = end + STRAP_PITCH // 2
        for k, net in enumerate(column.get("straps", [])):
            stack.straps[net] = strap_x
            strap_x += 3 * STRAP_PITCH if "coupling" in column and k == 0 else STRAP_PITCH
        end = strap_x - STRAP_PITCH // 2
        if "coupling" in column:
            cap, feedback = column["coupling"]
            plate_bottom, plate_top = stack.nets(cap)[1], stack.nets(cap)[0]
            cap_w, cap_l, _ = sizes(cap)
            strap_bottom = stack.straps[plate_bottom]
            caps.append((cap, strap_bottom + 500 - cap_w, cap_w, cap_l, strap_bottom,
                         stack.straps[plate_top]))
            feedbacks.append((feedback, strap_bottom + 3 * STRAP_PITCH // 2))
        cx = max(start, row_e_right + CAP_CLEAR) + 200
        for name in column.get("caps", []):
            cap_w, cap_l, _ = sizes(name)
            caps.append((name, cx, cap_w, cap_l, None, None))
            row_e_right = cx + cap_w + CAP_CLEAR + 600
            cx = row_e_right + CAP_CLEAR + 200
        x = end + GAP

    # cascodes under their stages, each with its tap just clear of the switches' shared source
    # stripe, which its drains meet in the channel; the replica's goes after the last stage's,
    # as row B takes the room under the replica
    cascode_spans = []
    for column in sorted(cascaded, key=lambda column: "n" not in column):
        g = column["cascode"]
        gx = feeds[column["name"]] + VIAS[1][3] + 140 - TAP_W // 2
        if cascode_spans:
            gx = max(gx, cascode_spans[-1][1] + GAP)
        cascode_spans.append((gx, stack.place(g, gx, y_k, k2, k8, flipped=True)))

    # the ring's cross-coupling rails all span every gate and strap on them, so each stage
    # sees the same wire
    ends = [x for net, x, _, _, y in stack.runs if net in outs and y == k3[net]]
    ends += [stack.straps[net] for net in outs]
    for net in outs:
        stack.extend(net, k3[net], min(ends), max(ends))

    # n-wells, one a supply
    for net, spans in wells.items():
        if spans:
            rect(top, "nwell", spans[0][0] - 180, y_d - 180, spans[-1][1] + 180, d_top + 180)

    # current sources on their resistors: row B, and the mirror's wide devices above the rest
    for groups, y0, res_top_y, ends, sd, gates in ((row_b, y_b, res_top, k0, k1, k2),
                                                   (strips, y_s, strip_res_top, k6, k7, k5)):
        x = x0 if groups is strips else row_b_left
        for g in groups:
            name = g.names[0]
            source_x = x + TAP_W + TAP_GAP + SD // 2
            drain_x = source_x + SD + g.l
            reach = {}
            for role, stripe_x in (("source", source_x), ("drain", drain_x)):
                resistor = resistor_of.get(name, {}).get(role)
                if resistor:
                    top_net, bottom_net = degeneration[resistor]
                    if top_net in ("VDDA", "VSS"):
                        top_net, bottom_net = bottom_net, top_net
                    stack.resistor(resistor, stripe_x, res_top_y,
                                   [(None, None, top_net), ("rail", ends[bottom_net], bottom_net)])
                    reach[top_net] = res_top_y + 1000
            right = stack.place(g, x, y0, sd, gates, reach=reach)
            if groups is row_b:
                assert all(x > span[1] + GAP or right + GAP < span[0] for span in cascode_spans), \
                    f"{name} runs into a cascode"
            x = right + GAP + 1500
    rect(top, "nwell", x0 - 180, y_s - 180, right + 180, y_s + strip_w + 180)

    # capacitors: the ring's on their output straps, the others tabbed down to rails
    for name, cx, cap_w, cap_l, strap_n, strap_p in caps:
        plate_top, plate_bottom = stack.nets(name)
        x1, y1 = mim_cap(top, cx, y_e, cap_w, cap_l)
        stack.plates.append((plate_bottom, cx - 200, y_e - 200, x1 + 200, y1 + 200))
        tab_y = y_e + cap_l // 2
        if strap_n is not None:
            extra_strap_ys[plate_bottom] = [y_e + 400]
            extra_strap_ys[plate_top] = [tab_y]
            rect(top, "met4", x1 - 600, tab_y - 400, strap_p + 300, tab_y + 400)
            via(top, 3, strap_p, tab_y)
        else:
            # bottom plate down to its rail on the left, top plate out to the right
            tab_x = cx + 400
            rect(top, "met3", tab_x - STRAP // 2, k4[plate_bottom], tab_x + STRAP // 2, y_e)
            via(top, 2, tab_x, k4[plate_bottom])
            stack.extend(plate_bottom, k4[plate_bottom], tab_x)
            stack.met3.append((plate_bottom, tab_x - STRAP // 2, k4[plate_bottom] - 200,
                               tab_x + STRAP // 2, y_e))
            out_x = x1 + CAP_CLEAR + 400
            rect(top, "met4", x1 - 600, tab_y - 400, out_x + 300, tab_y + 400)
            via(top, 3, out_x, tab_y)
            rect(top, "met3", out_x - STRAP // 2, k4[plate_top], out_x + STRAP // 2, tab_y + 200)
            via(top, 2, out_x, k4[plate_top])
            stack.extend(plate_top, k4[plate_top], out_x)
            stack.met3.append((plate_top, out_x - STRAP // 2, k4[plate_top] - 200,
                               out_x + STRAP // 2, tab_y + 200))

    # feedback resistor from the gate rail up past the capacitor, its far end on the output strap
    for name, centre in feedbacks:
        far, near = stack.nets(name)[:2]
        _, length, _ = sizes(name)
        top_y = k4.top + 300 + RES_HEAD + length
        stack.resistor(name, centre, top_y, [("rail", top_y + RES_HEAD // 2, far),
                                             ("rail", k4[near], near)])

    drawn = stack.rails()
    stack.local_straps(extra_strap_ys)
    check_overlaps([(net, x1, y - RAIL // 2, x2, y + RAIL // 2) for net, y, x1, x2 in drawn],
                   140, "met2")
    check_overlaps([(net, x - STRIPE // 2, y1, x + STRIPE // 2, y2)
                    for net, x, y1, y2, _ in stack.runs], 140, "met1")
    check_overlaps(stack.met3 + stack.plates, 300, "met3")
    for net, x1, y1, x2, y2 in stack.plates:
        near = [shape for shape in stack.met3 if shape[0] != net]
        check_overlaps([("plate", x1, y1, x2, y2)] + [("other",) + shape[1:] for shape in near],
                       CAP_CLEAR, "met3 near a capacitor")
    return stack, k5.top


PORTS = ["IV", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "EN", "CKV", "NB", "VDDA", "VDDD",
         "VSS"]


def core(layout):
    """The whole VCO: unit array, bit switches under it, two banks of straps with the
    summing-node resistor between them, then the rows."""
    circuits = read_schematic()
    top = layout.create_cell("vco")
    rails, array_right, plan, geometry = draw_array(layout, top, circuits)
    switch_rails, bottom = draw_switches(layout, top, circuits, 0, array_right)
    dac, dacs = dac_counts(circuits)
    bits = sorted(dac)
    tail = {f"{name}.T": net for name, net in dacs}
    shared = ["VSS"] + [net for _, net in dacs]
    gate = unit_gate(circuits)
    left_nets = shared + [gate] + [f"TRIM{k}" for k in range(len(bits))]
    left_nets += [f"{name}.{bit}" for name, _ in dacs for bit in bits]
    left = Bank(array_right + 1000, left_nets)
    for net, y, x, width in rails + switch_rails:
        left.rail(top, tail.get(net, net), y, x, width)
    right = Bank(left.right + RES_GAP, STACK_NETS)
    _, stack_top = draw_stack(layout, top, circuits, right.right + 1500, bottom, right,
                              left.right + 600)

    # met4 links between the banks, each at its net's lowest rail in the rows, so the
    # tails need no strap of their own on the right; the buffer's tail takes its gate
    # from the master
    links = shared + [gate]
    for net in links:
        y = min(right.ys[net])
        rect(top, "met4", left.x[net] - 200, y - 200, right.x[net] + 200, y + 200)
        for bank in (left, right):
            via(top, 3, bank.x[net], y)
            bank.mark(net, y)

    # summing-node resistor between the banks, level with the array's middle
    resistor = next(name for name, (nets, model, _) in circuits["vco"].items()
                    if "res_high_po" in model and gate in nets)
    outer, inner = circuits["vco"][resistor][0][:2]
    if outer == gate:
        outer, inner = inner, outer
    w, l, _ = Sizes(circuits["vco"])(resistor)
    middle = (plan.rows + 2) * geometry.height // 2
    ends = {inner: middle + l // 2 + RES_HEAD // 2, outer: middle - l // 2 - RES_HEAD // 2}
    centre = left.right + RES_GAP // 2
    poly_resistor(top, centre - w // 2, middle - l // 2, w, [l],
                  [("rail", ends[inner]), ("rail", ends[outer])])
    for net, bank in ((inner, left), (outer, right)):
        y = ends[net]
        assert all(abs(y - min(right.ys[other])) > 1000 for other in links), "met4 links meet"
        via(top, 2, centre, y)
        rect(top, "met3", centre - 250, y - 250, centre + 250, y + 250)
        via(top, 3, centre, y)
        rect(top, "met4", min(centre, bank.x[net]) - 200, y - 200,
             max(centre, bank.x[net]) + 200, y + 200)
        via(top, 3, bank.x[net], y)
        bank.mark(net, y)

    pin_y = max(stack_top, (plan.rows + 2) * geometry.height) + 1500
    for net in PORTS:
        bank = left if net.startswith("TRIM") else right
        bank.mark(net, pin_y + 400)
        x = bank.x[net]
        pin(top, "met3", x - STRAP // 2, pin_y, x + STRAP // 2, pin_y + 700, net)
    left.draw(top)
    right.draw(top)
    return top


CELLS = {"vco": core}

PICTURE_LAYERS = [("nwell", 0xdddddd), ("diff", 0x2e8b57), ("poly", 0xcc3333), ("met1", 0x3355ee),
                  ("met2", 0xcc44cc), ("met3", 0x22aaaa), ("capm", 0xeebb00)]


def picture(gds, png, width=600):
    """A flat picture of the layout in plain colours, for the documents."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, colour in PICTURE_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "{}/{}@1".format(*LAYERS[name])
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main(argv):
    args = argv[1:]
    png = None
    if "--png" in args:
        index = args.index("--png")
        png = Path(args[index + 1])
        del args[index:index + 2]
    name = args[0] if args else "vco"
    if name not in CELLS:
        raise SystemExit(f"unknown cell {name}, expected one of {', '.join(CELLS)}")
    out = Path(args[1]) if len(args) > 1 else Path("build/layout") / f"{name}.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    CELLS[name](layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out}")
    if png:
        png.parent.mkdir(parents=True, exist_ok=True)
        picture(out, png)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
