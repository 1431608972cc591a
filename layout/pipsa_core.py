"""Drawn core cells: the comparator, the retiming flip-flop and the DAC unit, each its own top cell.

Transistors stand in two rows, nfets over the ground rail and pfets under the supply rail. Each
terminal rises on first metal to a horizontal second-metal track of its net in the channel between
the rows, nfets to the lower tracks and pfets to the upper ones, and a third-metal strap joins a
net's two tracks. Shield tracks keep the members of a differential pair from seeing different
neighbours. Connections come from the schematic in netlist/; sizes come from SIZES.
"""

import argparse
import pathlib
import re

import gdstk

# device sizes in um: width, length, fingers (drawn as separate equal devices)
SIZES = {
    "pipsa_comparator": {
        "xm0": (2, 0.15, 2), "xm1": (1, 0.15, 2), "xm2": (1, 0.15, 2), "dummy": (1, 0.15, 2),
        "xm3": (1, 0.15, 1), "xm4": (1, 0.15, 1), "xm5": (1, 0.15, 1), "xm6": (1, 0.15, 1),
        "xm7": (0.5, 0.15, 1), "xm8": (0.5, 0.15, 1), "xm9": (0.5, 0.15, 1), "xm10": (0.5, 0.15, 1),
        "xm11": (0.5, 0.15, 1), "xm12": (1, 0.15, 1), "xm13": (0.5, 0.15, 1), "xm14": (1, 0.15, 1),
        "xm15": (0.5, 0.15, 1), "xm16": (0.5, 0.15, 1), "xm17": (2, 0.15, 1), "xm18": (2, 0.15, 1),
        "xm19": (0.5, 0.15, 1), "xm20": (0.5, 0.15, 1), "xm21": (2, 0.15, 1), "xm22": (2, 0.15, 1),
    },
    "pipsa_retime": {
        "xm1": (0.5, 0.15, 1), "xm2": (4, 0.15, 1), "xm3": (3, 0.15, 2), "xm4": (2, 0.15, 1),
        "xm5": (2, 0.15, 1), "xm6": (1, 0.15, 1), "xm7": (1, 0.15, 1), "xm8": (1, 0.15, 1),
        "xm9": (1, 0.15, 1), "xm10": (0.5, 0.15, 1), "xm11": (0.5, 0.15, 1), "xm12": (0.5, 0.15, 1),
        "xm13": (0.5, 0.15, 1), "xm14": (1, 0.15, 1), "xm15": (3, 0.15, 1), "xm16": (1, 0.15, 1),
        "xm17": (3, 0.15, 1), "xm18": (12, 0.15, 3), "xm19": (4, 0.15, 2), "xm20": (12, 0.15, 3),
        "xm21": (4, 0.15, 2), "xm22": (0.42, 1, 1), "xm23": (0.42, 1, 1), "xm24": (0.42, 1, 1),
        "xm25": (0.42, 1, 1), "xm26": (0.5, 0.15, 1), "xm27": (1, 0.15, 1), "xm28": (2, 0.15, 1),
        "xm29": (4, 0.15, 1), "xm30": (0.5, 0.15, 1), "xm31": (1, 0.15, 1), "xm32": (2, 0.15, 1),
        "xm33": (4, 0.15, 1),
    },
    "pipsa_dac_unit": {
        "xm1": (2, 2, 1), "xm2": (2, 0.5, 1), "xm3": (1, 0.15, 1), "xm4": (1, 0.15, 1),
    },
}

# Floorplans: rows from left to right, with "|" at the mirror axis or "^" before a device centred
# on it (devices after the axis are drawn mirrored) and "~" after a device that is flipped; tracks from each row towards the channel's
# middle, a tuple for nets that share one, "-" for a shield tied to the row's rail and "" for a
# spare track; straps joining a net's lower and upper tracks at device terminals' columns or at
# x in um.
PLANS = {
    "pipsa_comparator": {
        "supply": "vdda",
        "nfet": ["xm19", "xm20", "xm0", "dummy", "xm1", "xm2", "xm11", "xm3~", "|",
                 "xm4~", "xm13", "xm2", "xm1", "dummy", "xm0", "xm16", "xm15"],
        "pfet": ["xm21", "xm22", "xm9", "xm7", "xm12", "xm5", "|", "xm6", "xm14", "xm8", "xm10", "xm18", "xm17"],
        "lower": ["sn", "", "sp", "", "xn", "", "xp", "tail", "inp", "inn", "outn", ("snb", "spb"), "outp", "clk"],
        "upper": ["sp", "", "sn", "", "xp", "", "xn", "outp", ("snb", "spb"), "outn", ("resetn", "resetp"), "clk"],
        "straps": {"clk": 0, "sn": -0.8, "sp": 0.8, "xn": -1.6, "xp": 1.6, "snb": -2.4, "spb": 2.4,
                   "outn": -3.2, "outp": 3.2},
    },
    "pipsa_retime": {
        "supply": "vddd",
        "nfet": ["xm28", "xm26", "xm22", "xm19", "xm19", "xm14", "xm6", "xm4", "xm3", "|",
                 "xm3", "xm5", "xm7", "xm16", "xm21", "xm21", "xm24", "xm30", "xm32", "xm1"],
        "pfet": ["xm29", "xm27", "xm23", "xm18", "xm18", "xm18", "xm15", "xm8", "xm10", "xm12", "|",
                 "xm13", "xm11", "xm9", "xm17", "xm20", "xm20", "xm20", "xm25", "xm31", "xm33", "xm2"],
        "lower": [("dout", "dummy"), ("doutn", "dummyn"), "-", "d", "db", "-", "snb", "spb", "-", "sn", "sp", "-",
                  "xn", "xp", "-", "inp", "inn", "-", "tail", "clkb", "clk"],
        "upper": [("dout", "dummy"), ("doutn", "dummyn"), "-", "db", "d", "-", "spb", "snb", "-", "sp", "sn", "-",
                  "xp", "xn", "-", "clkb", "clk"],
        "straps": {"dout": ("xm29", "d"), "dummy": ("xm33", "d"), "doutn": ("xm27", "d"),
                   "dummyn": ("xm31", "d"), "d": ("xm23", "d"), "db": ("xm25", "d"),
                   "clk": ("xm2", "g"), "clkb": [-0.8, 0.8], "sn": -1.6, "sp": 1.6, "xn": -2.4, "xp": 2.4,
                   "snb": -3.2, "spb": 3.2},
    },
    "pipsa_dac_unit": {
        "supply": None,
        "nfet": ["xm1", "xm3", "^xm2", "xm4"],
        "pfet": [],
        "lower": [("d", "db"), ("outp", "outn"), "common", "source", "vbcas", "vbdac"],
        "upper": [],
        "straps": {},
    },
}

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules and pitches in nm, all on the 5 nm grid
CONTACT = 170              # licon and mcon
LINE = 320                 # first-metal column, encloses mcon and via1 by 75 nm
PITCH = 470                # first-metal columns of one device
COLUMN_GAP = 500           # source to drain column where the gate rises elsewhere
CONTACT_EDGE = 145         # diffusion edge to contact centre
SOURCE_MIN = 285           # shortest contacted source or drain
DEVICE_GAP = 300           # diffusion to diffusion
GATE_CONTACT = 450         # diffusion edge to gate contact centre
ENDCAP = 130
TRACK = 370                # second-metal track, encloses via2 by 85 nm
TRACK_PITCH = 520
STRAP = 400                # third-metal strap
RAIL = 500
EDGE = 900                 # outer diffusion to the cell's side, room for the shields' risers
TAP_HEIGHT = 410
ROW_GAP = 345              # tap to diffusion
IMPLANT = 125
WELL = 180


def nm(value_um):
    value = round(value_um * 1000)
    if value % 5:
        raise ValueError(f"{value_um} um is off the 5 nm grid")
    return value


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        number, purpose = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=purpose))

    def contacts(self, layer, x, y0, y1, pitch):
        """A column of square cuts centred on x, filling y0 to y1."""
        count = max(1, (y1 - y0 - CONTACT) // pitch + 1)
        start = (y0 + y1) // 2 - ((count - 1) * pitch) // 2
        start -= start % 5
        for index in range(count):
            y = start + index * pitch + CONTACT // 2
            self.box(layer, x - CONTACT // 2, y - CONTACT, x + CONTACT // 2, y)

    def via1(self, x, y):
        self.centred(VIA1, x, y, 150, 150)
        self.centred(MET1, x, y, LINE, LINE)
        self.centred(MET2, x, y, LINE, LINE)

    def via2(self, x, y):
        self.centred(VIA2, x, y, 200, 200)
        self.centred(MET2, x, y, TRACK, TRACK)
        self.centred(MET3, x, y, STRAP, STRAP)

    def wire(self, layer, x0, y0, x1, y1, width, text=None):
        """A straight wire of the given width between two centre points, labelled at its middle."""
        half = width // 2
        if x0 == x1:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        elif y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            raise ValueError("wires run straight")
        if text:
            self.label(layer, text, (x0 + x1) // 2 - ((x0 + x1) // 2) % 5, (y0 + y1) // 2 - ((y0 + y1) // 2) % 5)


def source_length(length, compact):
    if compact:
        return max(SOURCE_MIN, CONTACT_EDGE + (COLUMN_GAP - length) // 2)
    return max(SOURCE_MIN, CONTACT_EDGE + PITCH - length // 2)


def diffusion_width(length, compact):
    return 2 * source_length(length, compact) + length


def mosfet(drawing, kind, x, base, width, length, facing, mirrored, railed):
    """One transistor from layers, its diffusion from x and base.

    facing is +1 for a row whose gate contact lies above (nfets) and -1 below (pfets). railed names
    the terminal that runs to the rail, if any: its side is then drawn short and the gate's riser
    moves over it. Returns the columns and ends of the terminals: {terminal: (x, y near the channel,
    y near the rail)}.
    """
    source = source_length(length, railed is not None)
    right = x + diffusion_width(length, railed is not None)
    gate_x = x + source + length // 2
    y0, y1 = (base, base + width) if facing > 0 else (base - width, base)
    drawing.box(DIFF, x, y0, right, y1)
    implant = NSDM if kind == "nfet" else PSDM
    drawing.box(implant, x - DEVICE_GAP // 2, y0 - IMPLANT, right + DEVICE_GAP // 2, y1 + IMPLANT)

    # source and drain contacts with first metal over their whole width
    inner, outer = (y1, y0) if facing > 0 else (y0, y1)
    columns = {}
    for terminal, column in (("s", x + CONTACT_EDGE), ("d", right - CONTACT_EDGE)):
        if mirrored:
            terminal = "d" if terminal == "s" else "s"
        drawing.contacts(LICON, column, y0 + 60, y1 - 60, 2 * CONTACT)
        drawing.box(LI, column - 165, y0 - 20, column + 165, y1 + 20)
        drawing.contacts(MCON, column, y0 + 20, y1 - 20, CONTACT + 190)
        drawing.box(MET1, column - LINE // 2, y0 - 40, column + LINE // 2, y1 + 40)
        columns[terminal] = (column, inner, outer)

    # gate and its contact towards the channel, over the railed side where the riser needs room
    riser = gate_x
    if railed is not None:
        other = columns["d" if railed == "s" else "s"][0]
        if abs(riser - other) < PITCH:
            riser = other + PITCH if columns[railed][0] > other else other - PITCH
    contact_y = inner + facing * GATE_CONTACT
    drawing.box(POLY, x + source, outer - facing * ENDCAP, x + source + length, contact_y)
    drawing.box(POLY, min(riser, gate_x) - 165, contact_y - 165, max(riser, gate_x) + 165, contact_y + 165)
    drawing.centred(LICON, riser, contact_y, CONTACT, CONTACT)
    drawing.centred(NPC, riser, contact_y, CONTACT + 200, CONTACT + 200)
    drawing.centred(LI, riser, contact_y, 330, 330)
    drawing.centred(MCON, riser, contact_y, CONTACT, CONTACT)
    drawing.centred(MET1, riser, contact_y, LINE, LINE)
    columns["g"] = (riser, contact_y, contact_y)
    return columns, right


def read_schematic(cell):
    """{instance: (kind, {terminal: net})} and the port list, from the cell's own netlist."""
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    devices = {}
    for line in text.splitlines():
        if line.startswith("xm"):
            name, drain, gate, source, body, model = line.split()[:6]
            kind = "nfet" if "nfet" in model else "pfet"
            devices[name] = (kind, {"d": drain, "g": gate, "s": source, "b": body})
    return devices, ports


def draw(cell):
    devices, ports = read_schematic(cell)
    plan, sizes = PLANS[cell], SIZES[cell]
    supply = plan["supply"]
    drawing = Drawing(cell)
    drawn = {name: 0 for name in sizes}
    wanted = {name: size[2] for name, size in sizes.items()}
    if set(sizes) - {"dummy"} != set(devices):
        raise ValueError(f"{cell}: the sizes table and the schematic list different devices")

    # rows: the tallest nfet sets the lower tracks' start, the tallest pfet the upper tracks' end
    names = {kind: [name.strip("^~") for name in plan[kind] if name != "|"] for kind in ("nfet", "pfet")}
    height = {kind: max([nm(sizes[name][0]) // sizes[name][2] for name in names[kind]], default=0)
              for kind in ("nfet", "pfet")}
    nfet_base = RAIL + ROW_GAP
    lower_start = nfet_base + height["nfet"] + GATE_CONTACT + 165 + 160 + TRACK // 2
    lower = [entry if isinstance(entry, tuple) else (f"{entry}{index}" if entry in ("-", "") else entry,)
             for index, entry in enumerate(plan["lower"])]
    upper = [entry if isinstance(entry, tuple) else (f"{entry}{index}" if entry in ("-", "") else entry,)
             for index, entry in enumerate(plan["upper"])]
    pitch = TRACK_PITCH
    lower_y = {net: lower_start + index * pitch for index, entry in enumerate(lower) for net in entry}
    upper_start = lower_start + len(lower) * pitch + 200
    upper_y = {net: upper_start + (len(upper) - 1 - index) * pitch
               for index, entry in enumerate(upper) for net in entry}
    pfet_base = upper_start + (len(upper) - 1) * pitch + TRACK // 2 + 160 + 165 + GATE_CONTACT + height["pfet"]
    top = pfet_base + ROW_GAP + RAIL if plan["pfet"] else lower_start + (len(lower) - 1) * pitch \
        + TRACK // 2 + 300

    def railed(name):
        nets = {"s": "vss", "d": "vss"} if name == "dummy" else devices[name][1]
        return next((terminal for terminal in ("s", "d") if nets[terminal] in ("vss", supply)), None)

    # place each row with its mirror axis at x = 0
    terminals = {}
    ends = []
    for kind, base, facing in (("nfet", nfet_base, 1), ("pfet", pfet_base, -1)):
        if not plan[kind]:
            continue
        axis = next(index for index, name in enumerate(plan[kind]) if name[0] in "|^")
        width_of = {name: diffusion_width(nm(sizes[name.strip("^~")][1]), railed(name.strip("^~")) is not None)
                    for name in plan[kind] if name != "|"}
        x = -sum(width_of[name] + DEVICE_GAP for name in plan[kind][:axis])
        x -= width_of[plan[kind][axis]] // 2 if plan[kind][axis][0] == "^" else -DEVICE_GAP // 2
        ends.append(x)
        placed = []
        mirrored = False
        for name in plan[kind]:
            if name == "|":
                mirrored = True
                continue
            if name[0] == "^":
                mirrored = True
            flipped = mirrored != name.endswith("~")
            name = name.strip("^~")
            width, length, fingers = sizes[name]
            drawn[name] += 1
            if nm(width) % (5 * fingers):
                raise ValueError(f"{cell}: {name}'s fingers are off the 5 nm grid")
            columns, right = mosfet(drawing, kind, x, base, nm(width) // fingers, nm(length), facing, flipped,
                                    railed(name))
            placed.append((name, drawn[name] - 1, columns))
            x = right + DEVICE_GAP
        ends.append(x - DEVICE_GAP)
        terminals[kind] = placed
    if drawn != wanted:
        raise ValueError(f"{cell}: fingers drawn {drawn} against the table's {wanted}")
    left, right = min(ends) - EDGE, max(ends) + EDGE

    # rails with their taps
    rails = [("vss", 0, PSDM)]
    if plan["pfet"]:
        rails.append((supply, top - RAIL, NSDM))
        drawing.box(NWELL, left, pfet_base - height["pfet"] - WELL - 200, right, top + 200)
    for net, y, implant in rails:
        drawing.box(MET1, left, y, right, y + RAIL)
        drawing.box(TAP, left + 200, y + 45, right - 200, y + 45 + TAP_HEIGHT)
        drawing.box(implant, left + 200 - IMPLANT, y + 45 - IMPLANT, right - 200 + IMPLANT,
                    y + 45 + TAP_HEIGHT + IMPLANT)
        drawing.box(LI, left + 200, y + 45, right - 200, y + 45 + TAP_HEIGHT)
        for x in range(left + 400, right - 400, 2 * CONTACT):
            drawing.centred(LICON, x, y + RAIL // 2, CONTACT, CONTACT)
        for x in range(left + 400, right - 400, CONTACT + 190):
            drawing.centred(MCON, x, y + RAIL // 2, CONTACT, CONTACT)
        if net in ports:
            drawing.label(MET1, net, (left + right) // 2, y + RAIL // 2)

    # every terminal to its rail or its track
    rail_y = {"nfet": RAIL // 2, "pfet": top - RAIL // 2}
    track_y = {"nfet": lower_y, "pfet": upper_y}
    spans = {}
    for kind in terminals:
        for name, finger, columns in terminals[kind]:
            for terminal, (column, inner, outer) in columns.items():
                net = "vss" if name == "dummy" else devices[name][1][terminal]
                if net in ("vss", supply):
                    if (net == "vss") != (kind == "nfet"):
                        raise ValueError(f"{cell}: {name}'s {terminal} reaches the other row's rail")
                    drawing.wire(MET1, column, outer, column, rail_y[kind], LINE)
                    continue
                if net not in track_y[kind]:
                    raise ValueError(f"{cell}: {net} has no {kind} track")
                y = track_y[kind][net]
                drawing.wire(MET1, column, inner, column, y, LINE)
                drawing.via1(column, y)
                spans.setdefault((kind, net), []).append(column)

    # straps between the two tiers
    columns_of = {(name, finger): columns for kind in terminals for name, finger, columns in terminals[kind]}
    both = {net for kind, net in spans if ("nfet", net) in spans and ("pfet", net) in spans}
    if both != set(plan["straps"]):
        raise ValueError(f"{cell}: straps for {sorted(plan['straps'])}, nets in both rows {sorted(both)}")
    for net, places in plan["straps"].items():
        for place in places if isinstance(places, list) else [places]:
            x = nm(place) if isinstance(place, (int, float)) else columns_of[(place[0], 0)][place[1]][0]
            drawing.wire(MET3, x, lower_y[net], x, upper_y[net], STRAP)
            drawing.via2(x, lower_y[net])
            drawing.via2(x, upper_y[net])
            spans[("nfet", net)].append(x)
            spans[("pfet", net)].append(x)

    # shields over the whole width, tied to the row's rail at both sides
    for kind, tracks in (("nfet", lower_y), ("pfet", upper_y)):
        for key, y in tracks.items():
            if key.startswith("-"):
                for x in (left + 350, right - 350):
                    drawing.wire(MET1, x, rail_y[kind], x, y, LINE)
                    drawing.via1(x, y)
                spans[(kind, key)] = [left + 350, right - 350]

    # tracks, with nets that share one kept apart
    for (kind, net), xs in spans.items():
        y = track_y[kind][net]
        text = net if net in ports and (kind == "nfet" or ("nfet", net) not in spans) else None
        drawing.wire(MET2, min(xs), y, max(xs), y, TRACK, text)
    for kind, entries in (("nfet", lower), ("pfet", upper)):
        for entry in entries:
            extents = sorted((min(spans[(kind, net)]), max(spans[(kind, net)]))
                             for net in entry if (kind, net) in spans)
            for (_, end), (start, _) in zip(extents, extents[1:]):
                if start - end < TRACK + 140:
                    raise ValueError(f"{cell}: nets {entry} overlap on their shared track")
    unused = [net for kind, entries in (("nfet", lower), ("pfet", upper)) for entry in entries for net in entry
              if (kind, net) not in spans and not net[0].isdigit()]
    if unused:
        raise ValueError(f"{cell}: tracks with no terminal: {unused}")
    missing = [net for net in ports if net not in ("vss", supply) and ("nfet", net) not in spans
               and ("pfet", net) not in spans]
    if missing:
        raise ValueError(f"{cell}: ports with no track: {missing}")
    return drawing.cell


ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(SIZES))
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw(cell))
        library.write_gds(folder / f"{cell}.gds")
        print(f"{folder / cell}.gds")


if __name__ == "__main__":
    main()
