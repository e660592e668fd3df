#!/usr/bin/env python3
# lna_core layout
import math
import os
import sys

import klayout.db as db

# device table
# name, model, W (um), L (um), fingers
DEVICES = [
    ("M1P", "nfet_01v8", 60, 0.15, 24),
    ("M1N", "nfet_01v8", 60, 0.15, 24),
    ("M3P", "nfet_01v8_lvt", 280, 0.15, 56),
    ("M3N", "nfet_01v8_lvt", 280, 0.15, 56),
    ("M2P", "nfet_01v8_lvt", 30, 0.15, 8),
    ("M2N", "nfet_01v8_lvt", 30, 0.15, 8),
    ("MMR", "nfet_01v8", 8, 0.5, 2),
    ("MMT", "nfet_01v8", 352, 0.5, 88),
    ("MAR", "nfet_01v8", 192, 2, 24),
    ("MAT", "nfet_01v8", 768, 2, 96),
]

CELL = "lna_core"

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
WIDE_STRIP = 0.62     # drain strip with two contact columns
CONTACT = 0.17        # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_SIZE = 0.15
VIA1_PITCH = 0.32
VIA2_SIZE = 0.20
VIA2_PITCH = 0.40
GAP = 0.27            # diffusion break between islands
BAR_GAP = 0.25        # diffusion edge to gate bar
BAR = 0.62            # gate bar height, two rows of poly contacts
PAD = 0.295           # half height of the li1 and met1 gate pads
POLY_SPACE = 0.21
TRACK = 0.58          # met2 gate track, two via1 cuts high
TRACK_PITCH = 0.72
TRACK_SPACE = 0.14
RAIL = 0.60           # tap rail height
ROW_WIDTH_TARGET = 75.0

# kit sheet and contact values, nominal (ohm/sq and ohm a cut)
POLY_SHEET = 48.2
MET12_SHEET = 0.125
MET3_SHEET = 0.047
LICON_POLY = 152.0
LICON_DIFF = 185.0
MCON_CUT = 9.3
VIA1_CUT = 4.5
VIA2_CUT = 3.4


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


def cut_count(span, pitch, size, enclosure):
    return max(1, int(math.floor((span - 2 * enclosure - size) / pitch + 1e-9)) + 1)


def centred(count, pitch):
    return [snap((i - (count - 1) / 2) * pitch) for i in range(count)]


# finger rows

class Row:
    pass


def bar_size(rows):
    # gate bar height and the half heights of its li1 and met1 pads
    bar = snap((rows - 1) * LICON_PITCH + CONTACT + 0.11)
    return bar, snap(bar / 2 - 0.015), snap((rows - 1) * MCON_PITCH / 2 + 0.115)


def row_width(units, length, wide_drain=False, wide_source=False):
    return draw_row(None, units, 0.0, 0.0, 1.0, length, False, wide_drain=wide_drain,
                    wide_source=wide_source)


def draw_row(canvas, units, x_left, y0, finger, length, lvt, bar_gap=BAR_GAP, extension=0.0,
             wide_drain=False, wide_source=False, bar_rows=2):
    """Draw units of two fingers (source, gate, drain, gate, source) in a row.

    A unit is (gate, drain, source, dummy). Neighbours that share a source net
    share the strip; otherwise the diffusion is broken. Each strip records the
    number of fingers it serves, for the resistance estimates.
    """
    x_left = snap(x_left)
    y1 = snap(y0 + finger)
    drain = WIDE_STRIP if wide_drain else STRIP
    source = WIDE_STRIP if wide_source else STRIP
    strips = []
    pads = []
    islands = []
    x = x_left
    previous = None
    for gate, drain_net, source_net, dummy in units:
        width = source
        if previous is None or previous[2] != source_net:
            if previous is not None:
                islands.append((island_start, x))
                x = snap(x + GAP)
            island_start = x
            strips.append([x + width / 2, source_net, dummy, width, 0])
            x = snap(x + width)
        elif dummy:
            strips[-1][2] = True
        strips[-1][4] += 1
        first_gate = x
        x = snap(x + length)
        strips.append([x + drain / 2, drain_net, dummy, drain, 2])
        x = snap(x + drain)
        second_gate = x
        x = snap(x + length)
        strips.append([x + width / 2, source_net, dummy, width, 1])
        x = snap(x + width)
        pads.append((first_gate, second_gate + length, gate, dummy))
        previous = (gate, drain_net, source_net)
    islands.append((island_start, x))
    if canvas is None:
        return x - x_left

    row = Row()
    row.x0, row.x1, row.y0, row.y1 = x_left, x, y0, y1
    row.finger = finger
    row.extension = extension
    row.bar_gap = bar_gap
    row.strips = [(snap(s[0]), s[1], s[2], s[3], s[4]) for s in strips]
    row.pads = pads
    row.length = length
    bar, li1_pad, met1_pad = bar_size(bar_rows)
    row.bar, row.pad = bar, met1_pad
    bar_low = (snap(y0 - bar_gap - bar), snap(y0 - bar_gap))
    bar_high = (snap(y1 + bar_gap), snap(y1 + bar_gap + bar))
    row.pad_y = {"bottom": snap(sum(bar_low) / 2), "top": snap(sum(bar_high) / 2)}

    # diffusion and implants
    for start, end in islands:
        canvas.box(DIFF, start, y0, end, y1)
    canvas.box(NSDM, x_left - 0.125, y0 - 0.125, x + 0.125, y1 + 0.125)
    if lvt:
        margin = max(bar_gap, 0.18)
        canvas.box(LVTN, x_left - 0.18, y0 - margin, x + 0.18, y1 + margin)

    # source and drain strips
    licon_y = [y0 + c for c in contact_row(finger, LICON_PITCH, CONTACT, 0.06)]
    mcon_y = [y0 + c for c in contact_row(finger, MCON_PITCH, CONTACT, 0.15)]
    row.licon_per_column = len(licon_y)
    row.mcon_per_column = len(mcon_y)
    for xc, net, dummy, width, _ in row.strips:
        columns = 2 if width > STRIP else 1
        offsets_licon = centred(columns, LICON_PITCH)
        offsets_mcon = centred(columns, MCON_PITCH)
        for dx in offsets_licon:
            for yc in licon_y:
                canvas.square(LICON, xc + dx, yc, CONTACT)
        half = max(offsets_mcon) + 0.085
        canvas.box(LI1, xc - half, licon_y[0] - 0.165, xc + half, licon_y[-1] + 0.165)
        for dx in offsets_mcon:
            for yc in mcon_y:
                canvas.square(MCON, xc + dx, yc, CONTACT)
        canvas.box(MET1, xc - width / 2 + 0.01, y0 - extension, xc + width / 2 - 0.01, y1 + extension)

    # gate fingers, bars and pads at both ends
    # Over wide source strips the bars reach past the outer fingers, leaving
    # poly spacing between neighbours, to hold more poly contacts.
    overhang = snap((source - POLY_SPACE) / 2 - 0.005) if wide_source else 0.0
    licon_rows = centred(bar_rows, LICON_PITCH)
    mcon_rows = centred(bar_rows, MCON_PITCH)
    row.pad_cuts = []
    for left, right, gate, dummy in pads:
        canvas.box(POLY, left, bar_low[0], left + length, bar_high[1])
        canvas.box(POLY, right - length, bar_low[0], right, bar_high[1])
        bar_left = left - overhang
        width = right - left + 2 * overhang
        licon_x = [bar_left + c for c in contact_row(width, LICON_PITCH, CONTACT, 0.08)]
        mcon_x = [bar_left + c for c in contact_row(width, MCON_PITCH, CONTACT, 0.21)]
        row.pad_cuts.append((len(licon_x) * bar_rows, len(mcon_x) * bar_rows,
                             max(0.0, (licon_x[0] - 0.085) - (left + length / 2))))
        for low, high in (bar_low, bar_high):
            yc = snap((low + high) / 2)
            canvas.box(POLY, bar_left, low, bar_left + width, high)
            for xc in licon_x:
                for dy in licon_rows:
                    canvas.square(LICON, xc, yc + dy, CONTACT)
            canvas.box(LI1, licon_x[0] - 0.165, yc - li1_pad, licon_x[-1] + 0.165, yc + li1_pad)
            for xc in mcon_x:
                for dy in mcon_rows:
                    canvas.square(MCON, xc, yc + dy, CONTACT)
            canvas.box(MET1, mcon_x[0] - 0.145, yc - met1_pad, mcon_x[-1] + 0.145, yc + met1_pad)

    # poly contact implant
    for yc in row.pad_y.values():
        reach = max(licon_rows) + 0.185
        canvas.box(NPC, x_left, yc - reach, x, yc + reach)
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
                    "length": length, "units": fingers // 2, "fingers": fingers}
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


# cut arrays

def via1_rows(width):
    # rows of via1 cuts that a met2 bus of this width holds over a met1 strap
    return cut_count(width, VIA1_PITCH, VIA1_SIZE, 0.055)


def via2_array(canvas, xc, yc, bus_width, trunk_width):
    rows = cut_count(bus_width, VIA2_PITCH, VIA2_SIZE, 0.085)
    columns = cut_count(trunk_width, VIA2_PITCH, VIA2_SIZE, 0.065)
    for dy in centred(rows, VIA2_PITCH):
        for dx in centred(columns, VIA2_PITCH):
            canvas.square(VIA2, xc + dx, yc + dy, VIA2_SIZE)
    return rows * columns


# resistance estimates

def bus_ohm(a, b, ohm_per_um, overlays=()):
    """Resistance of a bus between a and b, with met3 laid over parts of it.

    An overlay is (x0, x1, met3 ohm/um). The via2 cuts along it are taken as
    joining the two layers everywhere, so this is a lower bound there.
    """
    a, b = sorted((a, b))
    total = (b - a) * ohm_per_um
    for x0, x1, upper in overlays:
        length = max(0.0, min(b, x1) - max(a, x0))
        total -= length * (ohm_per_um - ohm_per_um * upper / (ohm_per_um + upper))
    return total


def bus_drops(points, feed, ohm_per_um, overlays=()):
    """Voltage drop per ampere from the feed to each point of a bus.

    points are (x, share of the current drawn there); the shares add to one.
    """
    def drop(x):
        total = 0.0
        for xi, share in points:
            if (xi - feed) * (x - feed) > 0:
                reach = min(abs(xi - feed), abs(x - feed))
                end = feed + reach if x > feed else feed - reach
                total += share * bus_ohm(feed, end, ohm_per_um, overlays)
        return total
    return drop


def bus_effective(points, feed, ohm_per_um, overlays=()):
    drop = bus_drops(points, feed, ohm_per_um, overlays)
    return sum(share * drop(x) for x, share in points)


def strip_paths(row, net):
    """Shares and series resistance of the strips of one net, contact to met2 bus."""
    paths = []
    for xc, name, dummy, width, fingers in row.strips:
        if name != net or dummy:
            continue
        columns = 2 if width > STRIP else 1
        licon = LICON_DIFF / (row.licon_per_column * columns)
        mcon = MCON_CUT / (row.mcon_per_column * columns)
        via1 = VIA1_CUT / (row.via1_cuts[net] * columns)
        # mcon cuts spread along the strap, bus at bus_y
        length = row.finger
        low = (row.bus_y[net] - row.y0) / length
        strap = MET12_SHEET * length / (width - 0.02) * (low ** 3 + (1 - low) ** 3) / 3
        paths.append((xc, fingers, licon + mcon + via1 + strap))
    total = sum(p[1] for p in paths)
    points = [(x, f / total) for x, f, _ in paths]
    series = sum((f / total) ** 2 * r for _, f, r in paths)
    return points, series


def gate_end(row, gate, side, track_feed, fingers):
    """Series resistance of one end of a gate, track feed to the finger ends, per device."""
    stub = abs(row.track_y[(side, gate)] - row.pad_y[side])
    units = [(left, right, cuts) for (left, right, name, dummy), cuts in zip(row.pads, row.pad_cuts)
             if name == gate and not dummy]
    points = []
    per_unit = []
    for left, right, (licon, mcon, lateral) in units:
        contact = LICON_POLY / licon + MCON_CUT / mcon + VIA1_CUT / row.stub_cuts
        stub_ohm = MET12_SHEET * stub / row.stub_width
        bar = POLY_SHEET * lateral / row.bar / 2
        neck = POLY_SHEET * row.bar_gap / row.length / 2
        per_unit.append(contact + stub_ohm + bar + neck)
        points.append(((left + right) / 2, 1 / len(units)))
    units_parallel = sum((1 / len(units)) ** 2 * r for r in per_unit)
    track = bus_effective(points, track_feed, MET12_SHEET / row.track)
    return units_parallel + track


def finger_distributed(row, fingers):
    return POLY_SHEET * row.finger / row.length / 12 / fingers


def trunk_ohm(length, width):
    return MET3_SHEET * length / width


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
    # The M1 row stretches its straps past the diffusion so that every bus
    # holds two via1 cuts a strip, and its bars sit 0.03 um further out to keep
    # met1 spacing to the pads. M2's drain strips carry two contact columns,
    # because one column alone nearly fills the drain budget. M2's wide source
    # strips and four contact rows widen its gate bars, and its straps stop at
    # the diffusion so the bars can sit 0.15 um from it. Its 3.75 um fingers
    # leave only about 7 ohm of its gate budget for the bars and tracks.
    plan = []
    for _ in range(aux_rows):
        plan.append(dict(units=aux_units, device=aux, slots=["iaux", "auxs"], low=[], high=["iaux"],
                         to_rails=True))
    plan.append(dict(units=m2_units, device=m2, slots=["dp", "auxs", "dn"], low=["cp", "cn"], high=["cp", "cn"],
                     bar_gap=0.15, wide_drain=True, wide_source=True, bar_rows=4, track=1.0))
    plan.append(dict(units=m3_units, device=m3, slots=["cp/cn", "dp/dn"], low=["vcas"], high=["vcas"]))
    plan.append(dict(units=m1_units, device=m1, slots=["cp", "srcp", "srcn", "cn"], low=["gp", "gn"],
                     high=["gp", "gn"], bar_gap=0.28, extension=0.155))
    for _ in range(main_rows):
        plan.append(dict(units=main_units, device=main, slots=["imain", "tail"], low=[], high=["imain"],
                         to_rails=True))

    def strip_options(entry):
        return {"wide_drain": entry.get("wide_drain", False), "wide_source": entry.get("wide_source", False)}

    half = max(row_width(p["units"], p["device"]["length"], **strip_options(p)) for p in plan) / 2
    ring_x = snap(half + 1.5)

    # stack the rows between tap rails
    rails = []
    met2 = {}
    rows = []
    rail_top = 0.0
    rails.append(rail_top - RAIL / 2)
    for entry in plan:
        units, dev, slots = entry["units"], entry["device"], entry["slots"]
        low_tracks, high_tracks = entry["low"], entry["high"]
        to_rails = entry.get("to_rails", False)
        bar_gap = entry.get("bar_gap", BAR_GAP)
        extension = entry.get("extension", 0.0)
        bar_rows = entry.get("bar_rows", 2)
        bar, _, pad = bar_size(bar_rows)
        track = entry.get("track", TRACK)
        track_pitch = track + TRACK_SPACE
        rail_below = rail_top
        y = rail_top + 0.21 + track / 2
        track_y = {}
        for net in low_tracks:
            track_y.setdefault(("bottom", net), snap(y))
            y += track_pitch
        if low_tracks:
            y0 = snap(y - track_pitch + track / 2 + 0.3 + bar_gap + bar / 2 + pad)
        else:
            y0 = snap(rail_top + 1.2)
        width = row_width(units, dev["length"], **strip_options(entry))
        row = draw_row(canvas, units, -width / 2, y0, dev["finger"], dev["length"], dev["lvt"],
                       bar_gap, extension, bar_rows=bar_rows, **strip_options(entry))
        y = row.pad_y["top"] + pad + 0.3 + track / 2
        for net in high_tracks:
            track_y[("top", net)] = snap(y)
            y += track_pitch
        if high_tracks:
            rail_next = snap(y - track_pitch + track / 2 + 0.21 + RAIL / 2)
        else:
            rail_next = snap(row.pad_y["top"] + pad + 0.6 + RAIL / 2)
        rails.append(rail_next)
        rail_top = snap(rail_next + RAIL / 2)

        # buses over the strips, as wide as the straps allow
        bus_y = {}
        low = row.y0 - extension + 0.03
        span = row.y1 + extension - 0.03 - low
        count = len(slots)
        bus_width = min(1.0, (span - 0.3 * (count + 1)) / count) if extension == 0 else (span - 0.14 * (count - 1)) / count
        bus_width = math.floor(bus_width * 100 + 1e-6) / 100
        if extension == 0:
            pitch = (span - count * bus_width) / (count + 1)
            centres = [low + pitch * (i + 1) + bus_width * (i + 0.5) for i in range(count)]
        else:
            pitch = (span - count * bus_width) / (count - 1)
            centres = [low + (pitch + bus_width) * i + bus_width / 2 for i in range(count)]
        for slot, yc in zip(slots, centres):
            for net in slot.split("/"):
                bus_y[net] = snap(yc)
        row.bus_width = bus_width
        row.bus_span = (snap(low), snap(low + span))
        row.via1_cuts = {net: via1_rows(bus_width) for net in bus_y}
        for xc, net, dummy, strip, _ in row.strips:
            if net in bus_y and not dummy:
                key = (net, bus_y[net])
                columns = 2 if strip > STRIP else 1
                reach = max(centred(columns, VIA1_PITCH))
                met2.setdefault(key, {"x": [], "w": bus_width})["x"] += [xc - reach, xc + reach]
                for dx in centred(columns, VIA1_PITCH):
                    for dy in centred(row.via1_cuts[net], VIA1_PITCH):
                        canvas.square(VIA1, xc + dx, bus_y[net] + dy, VIA1_SIZE)

        # gate stubs to the tracks
        row.track = track
        columns = 2 if track > TRACK else 1
        row.stub_width = (columns - 1) * VIA1_PITCH + 0.26
        row.stub_cuts = columns * via1_rows(track)
        for left, right, gate, dummy in row.pads:
            if dummy:
                continue
            xc = snap((left + right) / 2)
            for side, sign in (("bottom", -1), ("top", 1)):
                if (side, gate) not in track_y:
                    continue
                yt = track_y[(side, gate)]
                yp = row.pad_y[side]
                end = yt + sign * (track / 2 + 0.03)
                canvas.box(MET1, xc - row.stub_width / 2, yp, xc + row.stub_width / 2, end)
                for dx in centred(columns, VIA1_PITCH):
                    for dy in centred(via1_rows(track), VIA1_PITCH):
                        canvas.square(VIA1, xc + dx, yt + dy, VIA1_SIZE)
                reach = max(centred(columns, VIA1_PITCH))
                met2.setdefault((gate, yt), {"x": [], "w": track})["x"] += [xc - reach, xc + reach]

        # dummies and grounded sources down to the rails
        for xc, net, dummy, strip, _ in row.strips:
            if dummy or (to_rails and net == "vss"):
                low = rail_below - 0.1
                high = rail_next - RAIL / 2 + 0.1 if to_rails else row.pad_y["top"] + pad
                canvas.box(MET1, xc - strip / 2 + 0.01, low, xc + strip / 2 - 0.01, high)
        for left, right, gate, dummy in row.pads:
            if dummy:
                for yc in row.pad_y.values():
                    canvas.box(MET1, left - 0.13, yc - pad, right + 0.13, yc + pad)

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

    # trunks in met3, each joining its buses through via2 arrays
    aux_list = rows[:aux_rows]
    m2_row, m3_row, m1_row = rows[aux_rows:aux_rows + 3]
    main_list = rows[aux_rows + 3:]
    m2_reach = max(abs(m2_row.x0), abs(m2_row.x1))
    drain_x = 2.5
    m1_reach = max(abs(m1_row.x0), abs(m1_row.x1))
    link_width = 4.0
    link_x = snap(m1_reach + link_width / 2 + 0.3)
    gate_x = snap(link_x + link_width / 2 + 1.0)
    tap_width = 2.0
    tap_x = snap(m2_reach + 0.5 + tap_width / 2)
    assert tap_x + tap_width / 2 + 0.3 <= link_x - link_width / 2, "the M2 gate tap must stay clear of the M1 link"
    trunks = []
    trunks.append(("auxs", 0.0, 1.0, [(r, "bus", "auxs") for r in aux_list] + [(m2_row, "bus", "auxs")]))
    trunks.append(("iaux", 1.5, 1.0, [(r, "bus", "iaux") for r in aux_list]
                   + [(r, "top", "iaux") for r in aux_list]))
    trunks.append(("vcas", 0.0, 1.0, [(m3_row, "bottom", "vcas"), (m3_row, "top", "vcas")]))
    trunks.append(("imain", 0.0, 1.0, [(r, "bus", "imain") for r in main_list]
                   + [(r, "top", "imain") for r in main_list]))
    if len(main_list) > 1:
        trunks.append(("tail", 1.5, 1.0, [(r, "bus", "tail") for r in main_list]))
    for sign, side in ((-1, "p"), (1, "n")):
        trunks.append(("d" + side, sign * drain_x, 2.0, [(m2_row, "bus", "d" + side), (m3_row, "bus", "d" + side)]))
        trunks.append(("c" + side, sign * link_x, link_width,
                       [(m3_row, "bus", "c" + side), (m1_row, "pad", "c" + side)]))
        trunks.append(("c" + side, sign * tap_x, tap_width,
                       [(m2_row, "bottom", "c" + side), (m2_row, "top", "c" + side), (m3_row, "bus", "c" + side)]))
        trunks.append(("g" + side, sign * gate_x, 1.0, [(m1_row, "bottom", "g" + side), (m1_row, "top", "g" + side)]))
    via2_cuts = {}
    for net, xc, trunk_width, points in trunks:
        xc = snap(xc)
        ys = []
        for row, where, name in points:
            yc = row.bus_y[name] if where in ("bus", "pad") else row.track_y[(where, name)]
            segment = met2[(net, yc)]
            segment["x"] += [xc - trunk_width / 2 + 0.16, xc + trunk_width / 2 - 0.16]
            if where == "pad":
                # fill the bus span beside the row, for a deeper via2 array
                low, high = row.bus_span
                canvas.box(MET2, xc - trunk_width / 2, low, xc + trunk_width / 2, high)
                via2_cuts[(net, xc, yc)] = via2_array(canvas, xc, (low + high) / 2, high - low, trunk_width)
                ys.append(((low + high) / 2, high - low))
                continue
            via2_cuts[(net, xc, yc)] = via2_array(canvas, xc, yc, segment["w"], trunk_width)
            ys.append((yc, segment["w"]))
        low = min(y - w / 2 for y, w in ys)
        high = max(y + w / 2 for y, w in ys)
        canvas.box(MET3, xc - trunk_width / 2, low, xc + trunk_width / 2, high)

    # met3 over the M1 row's drain and source buses, joined by via2 rows
    # The links stand beyond the row's ends, so every overlay spans the row and
    # stops 0.3 um short of the other side's link, which crosses it.
    overlay_width = 0.42
    overlays = {}
    for sign, side in ((-1, "p"), (1, "n")):
        overlays["c" + side] = (snap(sign * (link_x - link_width / 2 - 0.1)), snap(-sign * (link_x - link_width / 2 - 0.4)))
        overlays["src" + side] = (snap(-(link_x - link_width / 2 - 0.4)), snap(link_x - link_width / 2 - 0.4))
    for net, (x0, x1) in overlays.items():
        x0, x1 = sorted((x0, x1))
        yc = m1_row.bus_y[net]
        bus = met2[(net, yc)]["x"]
        x0, x1 = snap(max(x0, min(bus))), snap(min(x1, max(bus)))
        overlays[net] = (x0, x1)
        start, end = x0, x1
        if net == "cp":
            start = -link_x
        elif net == "cn":
            end = link_x
        canvas.box(MET3, start, yc - overlay_width / 2, end, yc + overlay_width / 2)
        count = int(math.floor((x1 - x0 - 0.13 - VIA2_SIZE) / VIA2_PITCH + 1e-9)) + 1
        centre = snap((x0 + x1) / 2)
        for dx in centred(count, VIA2_PITCH):
            canvas.square(VIA2, centre + dx, yc, VIA2_SIZE)
    overlays = {net: [(min(x), max(x), MET3_SHEET / overlay_width)] for net, x in overlays.items()}

    # the link pads widen the drain buses between the links and the row
    pad_height = m1_row.bus_span[1] - m1_row.bus_span[0]
    for sign, side in ((-1, "p"), (1, "n")):
        edges = sorted((sign * link_x, sign * (link_x - link_width / 2)))
        overlays["c" + side].append((edges[0], edges[1], MET12_SHEET / (pad_height - m1_row.bus_width)))

    # met2 buses and tracks
    for (net, yc), segment in met2.items():
        x0 = min(segment["x"]) - 0.16
        x1 = max(segment["x"]) + 0.16
        canvas.box(MET2, x0, yc - segment["w"] / 2, x1, yc + segment["w"] / 2)

    # port labels
    def label(net, row, where, xc):
        yc = row.bus_y[net] if where == "bus" else row.track_y[(where, net)]
        canvas.label(MET2_LABEL, net, snap(xc), yc)

    def nearest_strip(row, net):
        return min((abs(s[0]), s[0]) for s in row.strips if s[1] == net and not s[2])[1]

    label("gp", m1_row, "top", -gate_x)
    label("gn", m1_row, "top", gate_x)
    label("srcp", m1_row, "bus", nearest_strip(m1_row, "srcp"))
    label("srcn", m1_row, "bus", nearest_strip(m1_row, "srcn"))
    label("cp", m3_row, "bus", -link_x)
    label("cn", m3_row, "bus", link_x)
    label("dp", m3_row, "bus", -drain_x)
    label("dn", m3_row, "bus", drain_x)
    label("vcas", m3_row, "top", 0.0)
    label("auxs", m2_row, "bus", 0.0)
    label("tail", main_list[-1], "bus", 1.5 if len(main_list) > 1 else 0.0)
    label("imain", main_list[0], "bus", 0.0)
    label("iaux", aux_list[-1], "bus", 1.5)
    canvas.label(MET1_LABEL, "vss", -ring_x, snap((bottom + top) / 2))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    canvas.layout.write(path)
    box = canvas.cell.bbox()
    print(f"layout: {path} {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")

    # resistance estimates per side, nominal sheet and contact values
    geometry = {"m1": m1_row, "m2": m2_row, "m3": m3_row, "via2": via2_cuts,
                "drain_x": drain_x, "link_x": link_x, "link_width": link_width,
                "gate_x": gate_x, "tap_x": tap_x, "tap_width": tap_width, "overlays": overlays,
                "m1_fingers": m1["fingers"], "m2_fingers": m2["fingers"]}
    figures = {}
    for sign, side in ((-1, "p"), (1, "n")):
        for name, value in resistances(geometry, sign, side).items():
            figures[f"{name}_{side}"] = value
    for name, value in figures.items():
        print(f"resistance {name} = {value:.2f} ohm")
    return figures


def resistances(g, sign, side):
    m1, m2, m3 = g["m1"], g["m2"], g["m3"]
    cuts = g["via2"]
    gate, cascode, drain, source = "g" + side, "c" + side, "d" + side, "src" + side
    drain_x = snap(sign * g["drain_x"])
    link_x = snap(sign * g["link_x"])
    gate_x = snap(sign * g["gate_x"])
    tap_x = snap(sign * g["tap_x"])

    def via2(net, xc, row, where):
        yc = row.bus_y[net] if where == "bus" else row.track_y[(where, net)]
        return VIA2_CUT / cuts[(net, xc, yc)], yc

    # M1 gate, from the port on the top track to the fingers
    top = gate_end(m1, gate, "top", gate_x, g["m1_fingers"])
    cut_top, y_top = via2(gate, gate_x, m1, "top")
    cut_bottom, y_bottom = via2(gate, gate_x, m1, "bottom")
    bottom = gate_end(m1, gate, "bottom", gate_x, g["m1_fingers"]) + cut_top + cut_bottom \
        + trunk_ohm(abs(y_top - y_bottom), 1.0)
    m1_gate = top * bottom / (top + bottom) + finger_distributed(m1, g["m1_fingers"])

    # M3 source bus: strips, bus from the M1 link, and the M2 gate tap
    m3_points, m3_strips = strip_paths(m3, cascode)
    m3_bus = MET12_SHEET / m3.bus_width
    m3_spread = bus_effective(m3_points, link_x, m3_bus)
    tap_drop = bus_drops(m3_points, link_x, m3_bus)(tap_x)
    m2_tap = m3_strips + m3_spread - tap_drop

    # M1 drains to the M3 sources
    m1_points, m1_strips = strip_paths(m1, cascode)
    cut_m1, y_m1 = via2(cascode, link_x, m1, "bus")
    cut_m3, y_m3 = via2(cascode, link_x, m3, "bus")
    m1_drain = m1_strips + bus_effective(m1_points, link_x, MET12_SHEET / m1.bus_width, g["overlays"][cascode]) \
        + cut_m1 \
        + trunk_ohm(abs(y_m1 - y_m3), g["link_width"]) + cut_m3 + m3_spread + m3_strips

    # M2 gate, from the tap on the M3 source bus
    cut_tap, y_tap = via2(cascode, tap_x, m3, "bus")
    cut_top, y_top = via2(cascode, tap_x, m2, "top")
    cut_bottom, y_bottom = via2(cascode, tap_x, m2, "bottom")
    top = gate_end(m2, cascode, "top", tap_x, g["m2_fingers"]) + cut_top \
        + trunk_ohm(abs(y_tap - y_top), g["tap_width"])
    bottom = gate_end(m2, cascode, "bottom", tap_x, g["m2_fingers"]) + cut_bottom \
        + trunk_ohm(abs(y_tap - y_bottom), g["tap_width"])
    m2_gate = cut_tap + top * bottom / (top + bottom) + finger_distributed(m2, g["m2_fingers"])

    # M2 drains to the port on the M3 drain bus
    m2_points, m2_strips = strip_paths(m2, drain)
    cut_m2, y_m2 = via2(drain, drain_x, m2, "bus")
    cut_m3, y_m3 = via2(drain, drain_x, m3, "bus")
    m2_drain = m2_strips + bus_effective(m2_points, drain_x, MET12_SHEET / m2.bus_width) + cut_m2 \
        + trunk_ohm(abs(y_m2 - y_m3), 2.0) + cut_m3

    # port residues: the drain port to the M3 drains, the source port to the M1 sources
    d3_points, d3_strips = strip_paths(m3, drain)
    port_drain = d3_strips + bus_effective(d3_points, drain_x, m3_bus)
    s1_points, s1_strips = strip_paths(m1, source)
    label_x = min((abs(x), x) for x, _ in s1_points)[1]
    m1_source = s1_strips + bus_effective(s1_points, label_x, MET12_SHEET / m1.bus_width, g["overlays"][source])

    return {"m1_gate": m1_gate, "m2_gate": m2_gate, "m2_tap": m2_tap, "m1_source": m1_source,
            "m1_drain": m1_drain, "m2_drain": m2_drain,
            "port_gate": m1_gate, "port_source": m1_source, "port_drain": port_drain}


def tap_strip(canvas, x0, y0, x1, y1, implant=PSDM):
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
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
