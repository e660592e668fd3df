#!/usr/bin/env python3
# lna_core layout
import math
import os
import sys

import klayout.db as db

# device table
# name, model, W (um), L (um), fingers
DEVICES = [
    ("M1P", "nfet_01v8", 60, 0.15, 12),
    ("M1N", "nfet_01v8", 60, 0.15, 12),
    ("M3P", "nfet_01v8_lvt", 280, 0.15, 56),
    ("M3N", "nfet_01v8_lvt", 280, 0.15, 56),
    ("M2P", "nfet_01v8_lvt", 30, 0.15, 6),
    ("M2N", "nfet_01v8_lvt", 30, 0.15, 6),
    ("MMR", "nfet_01v8", 8, 0.5, 2),
    ("MMT", "nfet_01v8", 352, 0.5, 88),
    ("MAR", "nfet_01v8", 192, 2, 24),
    ("MAT", "nfet_01v8", 768, 2, 96),
]

CELL = "lna_core"

# Gate resistance. Each finger is contacted at both ends, so a 5 um finger of
# L = 0.15 um has about 48 ohm/sq * 5 / 0.15 / 12 = 130 ohm, and M1's twelve
# fingers give about 11 ohm a side. The bars carry two poly contacts a unit at
# each end, which adds about 150 / 24 = 6 ohm. Extraction is C only and leaves
# both out.

# layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# rules and pitches (um)
GRID = 0.005
STRIP = 0.28          # source/drain strip between gates
CONTACT = 0.17        # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_SIZE = 0.15
VIA2_SIZE = 0.20
STRAP = 0.26          # met1 over a strip
GAP = 0.27            # diffusion break between islands
BAR_GAP = 0.25        # diffusion edge to gate bar
BAR = 0.62            # gate bar height, two rows of poly contacts
PAD = 0.295           # half height of the li1 and met1 gate pads
TRACK = 0.42          # met2 gate track
TRACK_PITCH = 0.72
TRUNK = 0.50          # met3 trunk
RAIL = 0.60           # tap rail height
ROW_WIDTH_TARGET = 75.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    return int(round(snap(value) * 1000))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes(layer).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def square(self, layer, x, y, size):
        # Snap the corner, not the centre, so the cut keeps its exact size.
        x0 = snap(x - size / 2)
        y0 = snap(y - size / 2)
        self.box(layer, x0, y0, x0 + size, y0 + size)

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def contact_row(span, pitch, size, margin):
    # centres of as many cuts as fit in a span, centred in it
    count = max(1, int(math.floor((span - 2 * margin - size) / pitch + 1e-9)) + 1)
    first = snap((span - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


# finger rows

class Row:
    pass


def row_width(units, length):
    return draw_row(None, units, 0.0, 0.0, 1.0, length, False)


def draw_row(canvas, units, x_left, y0, finger, length, lvt):
    """Draw units of two fingers (source, gate, drain, gate, source) in a row.

    A unit is (gate, drain, source, dummy). Neighbours that share a source net
    share the strip; otherwise the diffusion is broken.
    """
    x_left = snap(x_left)
    y1 = snap(y0 + finger)
    strips = []
    pads = []
    islands = []
    x = x_left
    previous = None
    for gate, drain, source, dummy in units:
        if previous is None or previous[2] != source:
            if previous is not None:
                islands.append((island_start, x))
                x = snap(x + GAP)
            island_start = x
            strips.append([x + STRIP / 2, source, dummy])
            x = snap(x + STRIP)
        elif dummy:
            strips[-1][2] = True
        first_gate = x
        x = snap(x + length)
        strips.append([x + STRIP / 2, drain, dummy])
        x = snap(x + STRIP)
        second_gate = x
        x = snap(x + length)
        strips.append([x + STRIP / 2, source, dummy])
        x = snap(x + STRIP)
        pads.append((first_gate, second_gate + length, gate, dummy))
        previous = (gate, drain, source)
    islands.append((island_start, x))
    if canvas is None:
        return x - x_left

    row = Row()
    row.x0, row.x1, row.y0, row.y1 = x_left, x, y0, y1
    row.strips = [(snap(s[0]), s[1], s[2]) for s in strips]
    row.pads = pads
    row.length = length
    bar_low = (snap(y0 - BAR_GAP - BAR), snap(y0 - BAR_GAP))
    bar_high = (snap(y1 + BAR_GAP), snap(y1 + BAR_GAP + BAR))
    row.pad_y = {"bottom": snap(sum(bar_low) / 2), "top": snap(sum(bar_high) / 2)}

    # diffusion and implants
    for start, end in islands:
        canvas.box(DIFF, start, y0, end, y1)
    canvas.box(NSDM, x_left - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
    if lvt:
        canvas.box(LVTN, x_left - 0.18, y0 - BAR_GAP, x + 0.18, y1 + BAR_GAP)

    # source and drain strips
    licon_y = [y0 + c for c in contact_row(finger, LICON_PITCH, CONTACT, 0.06)]
    mcon_y = [y0 + c for c in contact_row(finger, MCON_PITCH, CONTACT, 0.15)]
    for xc, net, dummy in row.strips:
        for yc in licon_y:
            canvas.square(LICON, xc, yc, CONTACT)
        canvas.box(LI1, xc - 0.085, licon_y[0] - 0.165, xc + 0.085, licon_y[-1] + 0.165)
        for yc in mcon_y:
            canvas.square(MCON, xc, yc, CONTACT)
        canvas.box(MET1, xc - STRAP / 2, y0, xc + STRAP / 2, y1)

    # gate fingers, bars and pads at both ends
    for left, right, gate, dummy in pads:
        canvas.box(POLY, left, bar_low[0], left + length, bar_high[1])
        canvas.box(POLY, right - length, bar_low[0], right, bar_high[1])
        width = right - left
        for low, high in (bar_low, bar_high):
            yc = snap((low + high) / 2)
            canvas.box(POLY, left, low, right, high)
            licon_x = [left + c for c in contact_row(width, LICON_PITCH, CONTACT, 0.08)]
            for xc in licon_x:
                for dy in (-LICON_PITCH / 2, LICON_PITCH / 2):
                    canvas.square(LICON, xc, yc + dy, CONTACT)
            canvas.box(LI1, licon_x[0] - 0.165, yc - PAD, licon_x[-1] + 0.165, yc + PAD)
            mcon_x = [left + c for c in contact_row(width, MCON_PITCH, CONTACT, 0.21)]
            for xc in mcon_x:
                for dy in (-MCON_PITCH / 2, MCON_PITCH / 2):
                    canvas.square(MCON, xc, yc + dy, CONTACT)
            canvas.box(MET1, mcon_x[0] - 0.145, yc - PAD, mcon_x[-1] + 0.145, yc + PAD)

    # poly contact implant
    for yc in row.pad_y.values():
        canvas.box(NPC, x_left, yc - LICON_PITCH / 2 - 0.185, x, yc + LICON_PITCH / 2 + 0.185)
    return row


# unit orders

def interleave(count):
    """Left-to-right order of 2*count units of P and N, mirror-swapped about the centre."""
    best = None
    for pattern in ("PNNP", "PN"):
        outward = [pattern[i % len(pattern)] for i in range(count)]
        offset = abs(sum(i for i, side in enumerate(outward) if side == "P")
                     - sum(i for i, side in enumerate(outward) if side == "N"))
        if best is None or offset < best[0]:
            best = (offset, outward)
    outward = best[1]
    swap = {"P": "N", "N": "P"}
    return outward[::-1] + [swap[side] for side in outward]


def spread(count, total):
    """Positions of count reference units spread evenly and symmetrically among total."""
    return {int(math.floor((k + 0.5) * total / count)) for k in range(count)} if count else set()


def device(name):
    for row in DEVICES:
        if row[0] == name:
            _, model, width, length, fingers = row
            assert fingers % 2 == 0, f"{name}: the rows draw fingers in pairs, so fingers must be even"
            return {"lvt": model.endswith("_lvt"), "finger": snap(width / fingers),
                    "length": length, "units": fingers // 2}
    raise KeyError(name)


DUMMY = ("vss", "vss", "vss", True)


def pair_units(left, right, gates, drains, sources):
    order = interleave(device(left)["units"])
    nets = {"P": (gates[0], drains[0], sources[0], False), "N": (gates[1], drains[1], sources[1], False)}
    return [DUMMY] + [nets[side] for side in order] + [DUMMY]


def mirror_rows(reference, output, gate, reference_drain, output_drain):
    ref = device(reference)
    out = device(output)
    assert ref["finger"] == out["finger"] and ref["length"] == out["length"], \
        f"{reference} and {output} must have the same finger width and length to interleave"
    common = math.gcd(ref["units"], out["units"])
    unit_width = 2 * (ref["length"] + STRIP)
    choices = [n for n in range(1, common + 1) if common % n == 0]
    rows = min(choices, key=lambda n: abs((ref["units"] + out["units"]) / n * unit_width - ROW_WIDTH_TARGET))
    per_row = (ref["units"] + out["units"]) // rows
    positions = spread(ref["units"] // rows, per_row)
    units = [DUMMY]
    for i in range(per_row):
        drain = reference_drain if i in positions else output_drain
        units.append((gate, drain, "vss", False))
    units.append(DUMMY)
    return rows, units, ref


# build

def build(path):
    canvas = Canvas(CELL)

    m1 = device("M1P")
    m2 = device("M2P")
    m3 = device("M3P")
    aux_rows, aux_units, aux = mirror_rows("MAR", "MAT", "iaux", "iaux", "auxs")
    main_rows, main_units, main = mirror_rows("MMR", "MMT", "imain", "imain", "tail")

    m1_units = pair_units("M1P", "M1N", ("gp", "gn"), ("cp", "cn"), ("srcp", "srcn"))
    m2_units = pair_units("M2P", "M2N", ("cp", "cn"), ("dp", "dn"), ("auxs", "auxs"))
    m3_side = [("vcas", "dp", "cp", False)] * m3["units"]
    m3_units = [DUMMY] + m3_side + [(g, "dn", "cn", d) for g, _, _, d in m3_side] + [DUMMY]

    # rows, bottom to top
    # (units, device, S/D bus slots, bottom gate tracks, top gate tracks, source strips to the rails)
    plan = []
    for _ in range(aux_rows):
        plan.append((aux_units, aux, ["iaux", "auxs"], [], ["iaux"], True))
    plan.append((m2_units, m2, ["dp", "auxs", "dn"], ["cp", "cn"], ["cp", "cn"], False))
    plan.append((m3_units, m3, ["cp/cn", "dp/dn"], ["vcas"], ["vcas"], False))
    plan.append((m1_units, m1, ["srcp", "cp", "cn", "srcn"], ["gp", "gn"], ["gp", "gn"], False))
    for _ in range(main_rows):
        plan.append((main_units, main, ["imain", "tail"], [], ["imain"], True))

    half = max(row_width(p[0], p[1]["length"]) for p in plan) / 2
    ring_x = snap(half + 1.5)

    # stack the rows between tap rails
    rails = []
    met2 = {}
    via1 = []
    rows = []
    rail_top = 0.0
    rails.append(rail_top - RAIL / 2)
    for units, dev, slots, low_tracks, high_tracks, to_rails in plan:
        rail_below = rail_top
        y = rail_top + 0.45
        track_y = {}
        for net in low_tracks:
            track_y.setdefault(("bottom", net), snap(y))
            y += TRACK_PITCH
        if low_tracks:
            y0 = snap(y - TRACK_PITCH + 0.21 + 0.3 + BAR_GAP + BAR / 2 + PAD)
        else:
            y0 = snap(rail_top + 1.2)
        width = row_width(units, dev["length"])
        row = draw_row(canvas, units, -width / 2, y0, dev["finger"], dev["length"], dev["lvt"])
        y = row.pad_y["top"] + PAD + 0.3 + 0.21
        for net in high_tracks:
            track_y[("top", net)] = snap(y)
            y += TRACK_PITCH
        if high_tracks:
            rail_next = snap(y - TRACK_PITCH + 0.45 + RAIL / 2)
        else:
            rail_next = snap(row.pad_y["top"] + PAD + 0.6 + RAIL / 2)
        rails.append(rail_next)
        rail_top = snap(rail_next + RAIL / 2)

        # buses over the diffusion
        bus_y = {}
        span = row.y1 - row.y0
        bus_width = min(1.0, (span - 0.3 * (len(slots) + 1)) / len(slots))
        bus_width = max(math.floor(bus_width * 100) / 100, TRACK)
        pitch = (span - len(slots) * bus_width) / (len(slots) + 1)
        for i, slot in enumerate(slots):
            yc = snap(row.y0 + pitch * (i + 1) + bus_width * (i + 0.5))
            for net in slot.split("/"):
                bus_y[net] = yc
        for xc, net, dummy in row.strips:
            if net in bus_y and not dummy:
                key = (net, bus_y[net])
                met2.setdefault(key, {"x": [], "w": bus_width})["x"].append(xc)
                via1.append((xc, bus_y[net]))

        # gate stubs to the tracks
        for left, right, gate, dummy in row.pads:
            if dummy:
                continue
            xc = snap((left + right) / 2)
            for side, sign in (("bottom", -1), ("top", 1)):
                if (side, gate) not in track_y:
                    continue
                yt = track_y[(side, gate)]
                yp = row.pad_y[side]
                canvas.box(MET1, xc - STRAP / 2, yp, xc + STRAP / 2, yt + sign * 0.16)
                via1.append((xc, yt))
                met2.setdefault((gate, yt), {"x": [], "w": TRACK})["x"].append(xc)

        # dummies and grounded sources down to the rails
        for xc, net, dummy in row.strips:
            if dummy or (to_rails and net == "vss"):
                low = rail_below - 0.1
                high = rail_next - RAIL / 2 + 0.1 if to_rails else row.pad_y["top"] + PAD
                canvas.box(MET1, xc - STRAP / 2, low, xc + STRAP / 2, high)
        for left, right, gate, dummy in row.pads:
            if dummy:
                for yc in row.pad_y.values():
                    canvas.box(MET1, left - 0.13, yc - PAD, right + 0.13, yc + PAD)

        row.bus_y = bus_y
        row.track_y = track_y
        rows.append(row)

    # substrate ring and rails
    bottom = rails[0] - RAIL / 2
    top = rails[-1] + RAIL / 2
    for yc in rails:
        tap_strip(canvas, -ring_x - RAIL / 2, yc - RAIL / 2, ring_x + RAIL / 2, yc + RAIL / 2)
    for low, high in zip(rails, rails[1:]):
        for xc in (-ring_x, ring_x):
            tap_strip(canvas, xc - RAIL / 2, low + RAIL / 2, xc + RAIL / 2, high - RAIL / 2)

    # trunks in met3
    aux_list = rows[:aux_rows]
    m2_row, m3_row, m1_row = rows[aux_rows:aux_rows + 3]
    main_list = rows[aux_rows + 3:]
    trunks = []
    trunks.append(("auxs", 0.0, [(r, "bus", "auxs") for r in aux_list] + [(m2_row, "bus", "auxs")]))
    trunks.append(("iaux", 1.5, [(r, "bus", "iaux") for r in aux_list]
                   + [(r, "top", "iaux") for r in aux_list]))
    trunks.append(("vcas", 0.0, [(m3_row, "bottom", "vcas"), (m3_row, "top", "vcas")]))
    trunks.append(("imain", 0.0, [(r, "bus", "imain") for r in main_list]
                   + [(r, "top", "imain") for r in main_list]))
    if len(main_list) > 1:
        trunks.append(("tail", 1.5, [(r, "bus", "tail") for r in main_list]))
    for sign, side in ((-1, "p"), (1, "n")):
        trunks.append(("d" + side, sign * 2.5, [(m2_row, "bus", "d" + side), (m3_row, "bus", "d" + side)]))
        trunks.append(("c" + side, sign * 4.0, [(m2_row, "bottom", "c" + side), (m2_row, "top", "c" + side),
                                                (m3_row, "bus", "c" + side), (m1_row, "bus", "c" + side)]))
        trunks.append(("g" + side, sign * 6.0, [(m1_row, "bottom", "g" + side), (m1_row, "top", "g" + side)]))
    for net, xc, points in trunks:
        xc = snap(xc)
        ys = []
        for row, where, name in points:
            yc = row.bus_y[name] if where == "bus" else row.track_y[(where, name)]
            segment = met2[(net, yc)]
            segment["x"].append(xc)
            canvas.square(VIA2, xc, yc, VIA2_SIZE)
            ys.append(yc)
        canvas.box(MET3, xc - TRUNK / 2, min(ys) - 0.3, xc + TRUNK / 2, max(ys) + 0.3)

    # met2 buses and tracks
    for (net, yc), segment in met2.items():
        x0 = min(segment["x"]) - 0.16
        x1 = max(segment["x"]) + 0.16
        canvas.box(MET2, x0, yc - segment["w"] / 2, x1, yc + segment["w"] / 2)
    for xc, yc in via1:
        canvas.square(VIA1, xc, yc, VIA1_SIZE)

    # port labels
    def label(net, row, where, side=0):
        yc = row.bus_y[net] if where == "bus" else row.track_y[(where, net)]
        xs = met2[(net, yc)]["x"]
        xc = min(xs) if side < 0 else max(xs) if side > 0 else sorted(xs)[len(xs) // 2]
        canvas.label(MET2_LABEL, net, xc, yc)

    label("gp", m1_row, "top", -1)
    label("gn", m1_row, "top", 1)
    label("srcp", m1_row, "bus", -1)
    label("srcn", m1_row, "bus", 1)
    label("cp", m1_row, "bus", -1)
    label("cn", m1_row, "bus", 1)
    label("dp", m3_row, "bus", -1)
    label("dn", m3_row, "bus", 1)
    label("vcas", m3_row, "top")
    label("auxs", m2_row, "bus")
    label("tail", main_list[-1], "bus")
    label("imain", main_list[0], "bus")
    label("iaux", aux_list[-1], "bus")
    canvas.label(MET1_LABEL, "vss", -ring_x, snap((bottom + top) / 2))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    canvas.layout.write(path)
    box = canvas.cell.bbox()
    print(f"layout: {path} {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


def tap_strip(canvas, x0, y0, x1, y1):
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    canvas.box(LI1, x0, y0, x1, y1)
    canvas.box(MET1, x0, y0, x1, y1)
    horizontal = (x1 - x0) > (y1 - y0)
    span = (x1 - x0) if horizontal else (y1 - y0)
    centre = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    start = x0 if horizontal else y0
    for pitch, cut, margin in ((LICON_PITCH, LICON, 0.12), (MCON_PITCH, MCON, 0.06)):
        for offset in contact_row(span, pitch, CONTACT, margin + 0.3):
            if horizontal:
                canvas.square(cut, start + offset, centre, CONTACT)
            else:
                canvas.square(cut, centre, start + offset, CONTACT)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
