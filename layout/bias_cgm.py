#!/usr/bin/env python3
# bias_cgm layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lna_core import (BAR, BAR_GAP, CONTACT, DIFF, GAP, LI1, LICON, LICON_PITCH, LVTN,  # noqa: E402
                      MCON, MCON_PITCH, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, NPC, NSDM, PAD,
                      POLY, PSDM, RAIL, STRIP, TAP, TRACK_PITCH, VIA1,
                      VIA1_SIZE, VIA2, VIA2_SIZE, Canvas, contact_row, snap, tap_strip)

CELL = "bias_cgm"

# widths of this cell's own straps and tracks
STRAP = 0.26          # met1 over a strip
TRACK = 0.42          # met2 gate track
TRUNK = 0.50          # met3 trunk

# layers beyond the core's
NWELL = (64, 20)
POLYRES = (66, 13)
RPM = (86, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

ENDCAP = 0.13
LVT_GAP = 0.80        # diffusion break beside an island of the other threshold
TRUNK_PITCH = 1.0

# XR1, kit width 1.41 um, with heads long enough for the 0.19 x 2.0 um
# contact slots of a p+ poly resistor
RES_W = 1.41
RES_L = 14.3
RES_HEAD = 2.16

# start-up capacitors, 3 x 3 um
MIM = 3.0


# devices

def unit(gate, drain, source, width, length, fingers=2, lvt=False, dummy=False):
    return {"gate": gate, "drain": drain, "source": source, "width": width, "length": length,
            "fingers": fingers, "lvt": lvt, "dummy": dummy}


def units_of(count, *args, **kwargs):
    return [unit(*args, **kwargs) for _ in range(count)]


class Row:
    pass


def draw_row(canvas, units, x_left, y0, pmos):
    """Draw a row of units, each one or two fingers; neighbours share a source strip when they can."""
    implant = PSDM if pmos else NSDM
    row = Row()
    row.strips = []
    row.pads = []
    x = snap(x_left)
    islands = []
    previous = None
    for item in units:
        key = (item["source"], item["width"], item["lvt"])
        shared = previous is not None and previous[0] == key and previous[1]["fingers"] == 2 \
            and item["fingers"] == 2
        if not shared:
            if previous is not None:
                islands[-1]["x1"] = x
                lvt_edge = previous[0][2] != item["lvt"]
                x = snap(x + (LVT_GAP if lvt_edge else GAP))
            islands.append({"x0": x, "width": item["width"], "lvt": item["lvt"]})
            row.strips.append([snap(x + STRIP / 2), item["source"], item["width"], item["dummy"]])
            x = snap(x + STRIP)
        elif item["dummy"]:
            row.strips[-1][3] = True
        gates = []
        nets = [item["drain"], item["source"]][:item["fingers"]]
        for net in nets:
            gates.append(x)
            x = snap(x + item["length"])
            row.strips.append([snap(x + STRIP / 2), net, item["width"], item["dummy"]])
            x = snap(x + STRIP)
        row.pads.append({"left": gates[0], "right": snap(gates[-1] + item["length"]), "gates": gates,
                         "length": item["length"], "net": item["gate"], "top": snap(y0 + item["width"]),
                         "dummy": item["dummy"]})
        previous = (key, item)
    islands[-1]["x1"] = x
    row.x0, row.x1, row.y0 = snap(x_left), x, y0
    row.y1 = max(snap(y0 + i["width"]) for i in islands)

    # diffusion, implant and threshold
    canvas.box(implant, row.x0 - 0.125, y0 - 0.125, row.x1 + 0.125, row.y1 + 0.125)
    for island in islands:
        y1 = snap(y0 + island["width"])
        canvas.box(DIFF, island["x0"], y0, island["x1"], y1)
        if island["lvt"]:
            canvas.box(LVTN, island["x0"] - 0.18, y0 - 0.18, island["x1"] + 0.18, y1 + BAR_GAP)

    # source and drain strips
    for xc, net, width, dummy in row.strips:
        licon_y = [y0 + c for c in contact_row(width, LICON_PITCH, CONTACT, 0.06)]
        for yc in licon_y:
            canvas.square(LICON, xc, yc, CONTACT)
        canvas.box(LI1, xc - 0.085, licon_y[0] - 0.165, xc + 0.085, licon_y[-1] + 0.165)
        for yc in contact_row(width, MCON_PITCH, CONTACT, 0.15):
            canvas.square(MCON, xc, y0 + yc, CONTACT)
        canvas.box(MET1, xc - STRAP / 2, y0, xc + STRAP / 2, y0 + width)

    # gates with contacted bars in one line above the row
    low = snap(row.y1 + BAR_GAP)
    for pad in row.pads:
        high = snap(low + BAR)
        pad["y"] = snap((low + high) / 2)
        for left in pad["gates"]:
            canvas.box(POLY, left, y0 - ENDCAP, left + pad["length"], high)
        left, right = pad["left"], pad["right"]
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = snap(middle - 0.25), snap(middle + 0.25)
        pad["bar"] = (left, right)
        canvas.box(POLY, left, low, right, high)
        width = right - left
        licon_x = [left + c for c in contact_row(width, LICON_PITCH, CONTACT, 0.08)]
        for xc in licon_x:
            for dy in (-LICON_PITCH / 2, LICON_PITCH / 2):
                canvas.square(LICON, xc, pad["y"] + dy, CONTACT)
        canvas.box(LI1, licon_x[0] - 0.165, pad["y"] - PAD, licon_x[-1] + 0.165, pad["y"] + PAD)
        mcon_x = [left + c for c in contact_row(width, MCON_PITCH, CONTACT, 0.16)]
        for xc in mcon_x:
            for dy in (-MCON_PITCH / 2, MCON_PITCH / 2):
                canvas.square(MCON, xc, pad["y"] + dy, CONTACT)
        canvas.box(MET1, mcon_x[0] - 0.145, pad["y"] - PAD, mcon_x[-1] + 0.145, pad["y"] + PAD)
    lefts = [pad["bar"][0] for pad in row.pads]
    rights = [pad["bar"][1] for pad in row.pads]
    middle = row.pads[0]["y"]
    canvas.box(NPC, min(lefts) - 0.1, middle - LICON_PITCH / 2 - 0.185,
               max(rights) + 0.1, middle + LICON_PITCH / 2 + 0.185)
    row.bar_top = middle + PAD
    return row


def row_width(units):
    return draw_row(Sketch(), units, 0.0, 0.0, False).x1


class Sketch:
    """Stands in for a canvas while a row is measured."""

    def box(self, *args):
        pass

    def square(self, *args):
        pass


# taps, resistor and capacitors

def draw_resistor(canvas, x0, y0):
    """Horizontal res_high_po with slotted contacts in both heads; returns the head centres."""
    x_body = snap(x0 + RES_HEAD)
    x_end = snap(x_body + RES_L)
    x1 = snap(x_end + RES_HEAD)
    y1 = snap(y0 + RES_W)
    canvas.box(POLY, x0, y0, x1, y1)
    canvas.box(POLYRES, x_body, y0, x_end, y1)
    for layer in (RPM, PSDM, NPC):
        canvas.box(layer, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    heads = []
    middle = snap(y0 + RES_W / 2)
    for start, inner in ((x0, x_body), (x_end, x_end)):
        slot_x = snap(inner - 2.08) if start == x0 else snap(inner + 0.08)
        for yc in (middle - 0.355, middle + 0.355):
            canvas.box(LICON, slot_x, snap(yc - 0.095), slot_x + 2.0, snap(yc - 0.095) + 0.19)
        canvas.box(LI1, start, y0 + 0.175, start + RES_HEAD, y1 - 0.175)
        for xc in contact_row(RES_HEAD, MCON_PITCH, CONTACT, 0.06):
            for yc in (middle - 0.3, middle + 0.3):
                canvas.square(MCON, start + xc, yc, CONTACT)
        canvas.box(MET1, start, y0 + 0.1, start + RES_HEAD, y1 - 0.1)
        heads.append((snap(start + RES_HEAD / 2), middle))
    return heads, x1, y1


def draw_mim(canvas, x0, y0):
    """MIM with its bottom plate in met3 and a met4 top plate brought down to a met3 landing."""
    canvas.box(MET3, x0 - 0.14, y0 - 0.14, x0 + MIM + 0.14, y0 + MIM + 0.14)
    canvas.box(CAPM, x0, y0, x0 + MIM, y0 + MIM)
    for xc in contact_row(MIM, 0.4, 0.2, 0.14):
        for yc in contact_row(MIM, 0.4, 0.2, 0.14):
            canvas.square(VIA3, x0 + xc, y0 + yc, 0.2)
    landing = snap(x0 + MIM + 0.14 + 1.4)
    canvas.box(MET4, x0 - 0.1, y0 - 0.1, landing + 0.6, y0 + MIM + 0.1)
    canvas.box(MET3, landing, y0, landing + 0.5, y0 + MIM)
    for yc in contact_row(MIM, 0.4, 0.2, 0.1):
        canvas.square(VIA3, landing + 0.25, y0 + yc, 0.2)
    return snap(landing + 0.25)


def stack(canvas, xc, yc):
    """met1 to met3 through via1 and via2 at one point."""
    canvas.square(VIA1, xc, yc, VIA1_SIZE)
    canvas.box(MET2, xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    canvas.square(VIA2, xc, yc, VIA2_SIZE)
    canvas.box(MET3, xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)


def capacitor(canvas, x0, y_rail, y_track, top_on_rail):
    """MIM beside a row, one plate on the row's lower rail and the other on a met2 track."""
    y_mim = snap(y_rail + RAIL / 2 + 0.9)
    landing = draw_mim(canvas, x0, y_mim)
    plate = snap(x0 + 0.5)
    to_rail, to_track = (landing, plate) if top_on_rail else (plate, landing)
    stack(canvas, to_rail, y_rail)
    canvas.box(MET3, to_rail - 0.25, y_rail, to_rail + 0.25, y_mim)
    canvas.box(MET3, to_track - 0.25, y_track - 0.3, to_track + 0.25, y_mim)
    canvas.square(VIA2, to_track, y_track, VIA2_SIZE)
    return to_track, snap(landing + 0.6), snap(y_mim + MIM + 0.14)


# floorplan

def plan():
    # Every finger is as wide as the schematic's device, or at least 7 um, so
    # the kit models pick the same width bin as in the schematic.
    dummy_n = unit("vss", "vss", "vss", 7.2, 2, dummy=True)
    pair = [dummy_n, unit("nb", "n2", "rs", 7.2, 2), unit("nb", "n1", "vss", 7.2, 2, fingers=1),
            unit("nb", "n2", "rs", 7.2, 2), dummy_n]

    cascode_dummy = unit("vss", "vss", "vss", 12, 0.5, lvt=True, dummy=True)
    cascodes = [cascode_dummy] + units_of(2, "nb", "pg", "n2", 12, 0.5, lvt=True) \
        + units_of(4, "nb", "nb", "n1", 12, 0.5, lvt=True) \
        + units_of(2, "nb", "pg", "n2", 12, 0.5, lvt=True) + [cascode_dummy]

    startup_n = [unit("su", "pg", "vss", 0.42, 1, fingers=1),
                 unit("nb", "su", "vss", 1, 0.15, fingers=1),
                 unit("su", "sub", "vss", 1, 0.15, fingers=1, lvt=True)]
    startup_p = [unit("sub", "su", "vdd", 0.42, 20, fingers=1, lvt=True),
                 unit("su", "sub", "vdd", 0.42, 1, fingers=1)]

    # Output units sit on both sides of XM3 in one row and of XM4 in the next.
    dummy_p = unit("vdd", "vdd", "vdd", 8, 4, lvt=True, dummy=True)
    output = unit("pg", "imain", "vdd", 8, 4, lvt=True)
    reference = [dummy_p, output, unit("pg", "nb", "vdd", 8, 4, lvt=True), output, dummy_p]
    diode = [dummy_p, output, unit("pg", "pg", "vdd", 8, 4, lvt=True), output, dummy_p]
    return [("pair", pair + cascodes, False), ("startup", startup_n, False),
            ("latch", startup_p, True), ("reference", reference, True), ("diode", diode, True)]


def build(path):
    canvas = Canvas(CELL)
    rows = plan()
    x_left = snap(-max(row_width(units) for _, units, _ in rows) / 2)
    x_right = -x_left

    tracks = {}
    vias = []

    def track(name, net, yc, xc, via=True):
        tracks.setdefault(name, {"net": net, "y": yc, "x": []})["x"].append(xc)
        if via:
            vias.append((xc, yc))

    rails = [(0.0, "p")]
    y_rail = 0.0
    for index, (name, units, pmos) in enumerate(rows):
        rail_net = "vdd" if pmos else "vss"
        first_in_well = pmos and (index == 0 or not rows[index - 1][2])
        last_in_well = pmos and (index == len(rows) - 1 or not rows[index + 1][2])
        if first_in_well:
            # Leave the substrate rail and open the n-well with its own tap rail.
            y_rail = snap(y_rail + RAIL + 1.2)
            rails.append((y_rail, "n"))
        rail_top = snap(y_rail + RAIL / 2)

        # bottom tracks for sources and drains, top tracks for gates
        bottom = {u[k] for u in units for k in ("drain", "source")} - {rail_net}
        if name == "startup":
            bottom.add("rs")
        bottom = sorted(bottom)
        top = sorted({u["gate"] for u in units} - {rail_net})
        y_track = {}
        y = snap(rail_top + 0.45)
        for net in bottom:
            y_track[("bottom", net)] = y
            y = snap(y + TRACK_PITCH)
        y0 = snap(y - TRACK_PITCH + 0.21 + 0.6) if bottom else snap(rail_top + 0.6)
        row = draw_row(canvas, units, x_left, y0, pmos)
        y = snap(row.bar_top + 0.3 + 0.21)
        for net in top:
            y_track[("top", net)] = y
            y = snap(y + TRACK_PITCH)
        next_rail = snap(y - TRACK_PITCH + 0.45 + RAIL / 2) if top else snap(row.bar_top + 0.6 + RAIL / 2)

        # strips down to their tracks or to the rail
        for xc, net, strip_width, dummy in row.strips:
            top_edge = snap(y0 + strip_width)
            if net == rail_net:
                high = top_edge
                if dummy:
                    high = max(p["y"] + PAD for p in row.pads if p["dummy"])
                canvas.box(MET1, xc - STRAP / 2, y_rail, xc + STRAP / 2, high)
            else:
                yc = y_track[("bottom", net)]
                canvas.box(MET1, xc - STRAP / 2, yc - 0.16, xc + STRAP / 2, top_edge)
                track((name, "bottom", net), net, yc, xc)

        # gate stubs up to their tracks, dummy gates onto their strips
        for pad in row.pads:
            left, right = pad["bar"]
            if pad["dummy"]:
                canvas.box(MET1, pad["left"] - 0.13, pad["y"] - PAD, pad["right"] + 0.13, pad["y"] + PAD)
                continue
            xc = snap((left + right) / 2)
            yc = y_track[("top", pad["net"])]
            canvas.box(MET1, xc - STRAP / 2, pad["y"], xc + STRAP / 2, yc + 0.16)
            track((name, "top", pad["net"]), pad["net"], yc, xc)

        if name == "startup":
            # XR1 from rs to vss, then XC2 from sub (top plate) to vss
            heads, x_res, _ = draw_resistor(canvas, snap(row.x1 + 1.0), y0)
            y_rs = y_track[("bottom", "rs")]
            canvas.box(MET1, heads[0][0] - 0.13, y_rs - 0.16, heads[0][0] + 0.13, y0 + 0.2)
            track((name, "bottom", "rs"), "rs", y_rs, heads[0][0])
            canvas.box(MET1, heads[1][0] - 0.13, y_rail, heads[1][0] + 0.13, y0 + 0.2)
            y_sub = y_track[("bottom", "sub")]
            xc, mim_right, mim_top = capacitor(canvas, snap(x_res + 2.0), y_rail, y_sub, top_on_rail=False)
            track((name, "bottom", "sub"), "sub", y_sub, xc, via=False)
        if name == "latch":
            # XC1 from vdd (top plate) to su
            y_su = y_track[("bottom", "su")]
            xc, mim_right, mim_top = capacitor(canvas, snap(row.x1 + 1.5), y_rail, y_su, top_on_rail=True)
            track((name, "bottom", "su"), "su", y_su, xc, via=False)
        if name in ("startup", "latch"):
            x_right = max(x_right, mim_right)
            next_rail = max(next_rail, snap(mim_top + 0.8 + RAIL / 2))

        y_rail = next_rail
        rails.append((y_rail, "n" if pmos else "p"))
        if last_in_well:
            well_rails = [yc for yc, kind in rails if kind == "n"]
            nwell = (well_rails[0] - RAIL / 2 - 0.4, y_rail + RAIL / 2 + 0.4)
            y_rail = snap(y_rail + RAIL + 1.2)
            rails.append((y_rail, "p"))

    # trunks in met3 for nets on more than one track
    nets = [segment["net"] for segment in tracks.values()]
    trunk_nets = [net for net in ("nb", "pg", "imain", "rs", "su", "sub") if nets.count(net) > 1]
    for i, net in enumerate(trunk_nets):
        xc = snap(x_left - 1.0 - i * TRUNK_PITCH)
        ys = []
        for segment in tracks.values():
            if segment["net"] == net:
                segment["x"].append(xc)
                canvas.square(VIA2, xc, segment["y"], VIA2_SIZE)
                ys.append(segment["y"])
        canvas.box(MET3, xc - TRUNK / 2, min(ys) - 0.3, xc + TRUNK / 2, max(ys) + 0.3)
    ring_x0 = snap(x_left - 1.0 - (len(trunk_nets) - 1) * TRUNK_PITCH - 1.2)
    # Leave room on the right for the n-well's own tap column beside the rows.
    ring_x1 = snap(x_right + 2.8)

    # met2 tracks
    for segment in tracks.values():
        canvas.box(MET2, min(segment["x"]) - 0.16, segment["y"] - TRACK / 2,
                   max(segment["x"]) + 0.16, segment["y"] + TRACK / 2)
    for xc, yc in vias:
        canvas.square(VIA1, xc, yc, VIA1_SIZE)

    # substrate ring with its rails, n-well with its own tap rails
    substrate = [yc for yc, kind in rails if kind == "p"]
    for yc in substrate:
        tap_strip(canvas, ring_x0 - RAIL / 2, yc - RAIL / 2, ring_x1 + RAIL / 2, yc + RAIL / 2, PSDM)
    for low, high in zip(substrate, substrate[1:]):
        for xc in (ring_x0, ring_x1):
            tap_strip(canvas, xc - RAIL / 2, low + RAIL / 2, xc + RAIL / 2, high - RAIL / 2, PSDM)
    well_x0, well_x1 = snap(ring_x0 + RAIL / 2 + 1.0), snap(ring_x1 - RAIL / 2 - 1.0)
    for yc in well_rails:
        tap_strip(canvas, well_x0 + 0.4, yc - RAIL / 2, well_x1 - 0.4, yc + RAIL / 2, NSDM)
    for xc in (well_x0 + 0.4 + RAIL / 2, well_x1 - 0.4 - RAIL / 2):
        for low, high in zip(well_rails, well_rails[1:]):
            tap_strip(canvas, xc - RAIL / 2, low + RAIL / 2, xc + RAIL / 2, high - RAIL / 2, NSDM)
    canvas.box(NWELL, well_x0, nwell[0], well_x1, nwell[1])

    # labels on metal
    def label(net, row_name, side):
        segment = tracks[(row_name, side, net)]
        canvas.label(MET2_LABEL, net, snap(max(segment["x"])), segment["y"])

    label("imain", "reference", "bottom")
    label("nb", "pair", "top")
    label("pg", "diode", "top")
    label("su", "startup", "top")
    label("sub", "latch", "top")
    label("n1", "pair", "bottom")
    label("n2", "pair", "bottom")
    label("rs", "pair", "bottom")
    canvas.label(MET1_LABEL, "vss", ring_x0, snap((substrate[0] + substrate[-1]) / 2))
    canvas.label(MET1_LABEL, "vdd", snap((well_x0 + well_x1) / 2), well_rails[0])

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    canvas.layout.write(path)
    box = canvas.cell.bbox()
    print(f"layout: {path} {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_cgm.gds")
