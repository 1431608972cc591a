"""Drawn core cells: the comparator, the retiming flip-flop and the DAC unit, each its own top cell.

Transistors stand in two rows, nfets over the ground rail and pfets under the supply rail, in chains
that share a source or drain column between neighbours. Each remaining terminal rises on first metal
to a short horizontal second-metal track of its net in the channel between the rows; tracks are
packed so that nets in different places share one, nets nearest their row first, and a third-metal
strap joins a net's two tiers. Connections and sizes come from the schematic in netlist/, finger
counts from FINGERS.
"""

import argparse
import pathlib
import re

import gdstk

# fingers of each device (drawn as separate equal devices); width and length come from the schematic
FINGERS = {
    "pipsa_comparator": {
        "xm0": 2, "xm1": 1, "xm2": 1, "dummy": 2, "xm3": 1, "xm4": 1, "xm5": 1, "xm6": 1, "xm7": 1,
        "xm8": 1, "xm9": 1, "xm10": 1, "xm11": 1, "xm12": 1, "xm13": 1, "xm14": 1, "xm15": 1,
        "xm16": 1, "xm17": 1, "xm18": 1, "xm19": 1, "xm20": 1, "xm21": 1, "xm22": 1,
    },
    "pipsa_retime": {
        "xm1": 1, "xm2": 2, "xm3": 2, "xm4": 1, "xm5": 1, "xm6": 1, "xm7": 1, "xm8": 1, "xm9": 1,
        "xm10": 1, "xm11": 1, "xm12": 1, "xm13": 1, "xm14": 1, "xm15": 1, "xm16": 1, "xm17": 1,
        "xm18": 3, "xm19": 2, "xm20": 3, "xm21": 2, "xm22": 1, "xm23": 1, "xm24": 1, "xm25": 1,
        "xm26": 1, "xm27": 1, "xm28": 1, "xm29": 1, "xm30": 1, "xm31": 1, "xm32": 1, "xm33": 1,
    },
    "pipsa_dac_unit": {
        "xm1": 1, "xm2": 1, "xm3": 1, "xm4": 1,
    },
}

# layout dummies beside the comparator's input pair: width and length in um
DUMMY = (1, 0.15)

# Floorplans: rows from left to right as chains of devices, named by instance and drawn from their
# sizes, that share a source or drain column with the next device in the same string; "|" marks
# the mirror axis between chains or at a shared column, "^" a single device centred on it, and "~"
# flips a single device (those after the axis are drawn mirrored). Tracks are filled in the order
# given, each net on the track nearest its row that is free over its span; the members of a tuple
# take one track where their spans allow, and nest where they overlap. Straps join a net's two tiers at a device terminal's
# column or at x in um.
PLANS = {
    "pipsa_comparator": {
        "supply": "vdda",
        "nfet": ["xm20 xm19", "xm11 dummy xm0 xm1 xm3", "|", "xm4 xm2 xm0 dummy xm13", "xm15~ xm16"],
        "pfet": ["xm22 xm21 xm12", "xm9 xm5 xm7", "|", "xm8~ xm6 xm10", "xm14 xm17 xm18"],
        "links": [("xm3", "xm4", "d", 0), ("xm4", "xm3", "d", 1), ("xm5", "xm6", "d", 1), ("xm6", "xm5", "d", 2)],
        "lower": [("xn", "xp"), ("sn", "sp"), "tail", ("snb", "spb"), ("outn", "outp"), "clk", "inp", "inn"],
        "upper": [("xn", "xp"), ("sn", "sp"), ("snb", "spb"), ("outn", "outp"), ("resetn", "resetp"), "clk"],
        "straps": {"clk": 0, "sn": ("xm7", "d"), "sp": ("xm8", "d"), "xn": ("xm9", "d"), "xp": ("xm10", "d"),
                   "snb": ("xm12", "d"), "spb": ("xm14", "s"), "outn": ("xm22", "d"), "outp": ("xm18", "d")},
    },
    "pipsa_retime": {
        "supply": "vddd",
        "nfet": ["xm28 xm26", "xm22 xm19 xm19 xm14", "xm3 xm4 xm6", "^xm1~", "xm7 xm5 xm3", "xm16 xm21 xm21 xm24",
                 "xm30 xm32"],
        "pfet": ["xm29 xm27", "xm23 xm18 xm18 xm18 xm15", "xm12", "xm10~ xm8", "^xm2~ xm2", "xm9 xm11", "xm13",
                 "xm17 xm20 xm20 xm20 xm25", "xm31 xm33"],
        "links": [("xm6", "xm7", "d", 1), ("xm7", "xm6", "d", 2), ("xm8", "xm9", "d", 1), ("xm9", "xm8", "d", 2)],
        "lower": [("xn", "xp"), ("sn", "sp"), "tail", "clkb", ("snb", "spb"), ("d", "db"), ("doutn", "dummyn"),
                  ("dout", "dummy"), "inp", "inn", "clk"],
        "upper": [("xn", "xp"), ("sn", "sp"), "clkb", ("snb", "spb"), ("d", "db"), ("doutn", "dummyn"),
                  ("dout", "dummy"), "clk"],
    },
    "pipsa_dac_unit": {
        "supply": None,
        "nfet": ["xm1", "xm3", "^xm2", "xm4"],
        "pfet": [],
        "lower": [("d", "db"), ("outp", "outn"), "common", "source", "sr", "vbcas", "vbdac"],
        "upper": [],
        "resistors": {"xr1": 6},  # strips of each res_high_po's serpentine
    },
}

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
POLYRES, RPM = (66, 13), (86, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules and pitches in nm, all on the 5 nm grid
CONTACT = 170              # licon and mcon
LINE = 320                 # first-metal column, encloses mcon and via1 by 75 nm
PITCH = 470                # first-metal columns: source or drain, gate riser, source or drain
CONTACT_GATE = 140         # contact centre to the gate's edge
CONTACT_EDGE = 145         # diffusion edge to contact centre
DEVICE_GAP = 300           # diffusion to diffusion
AXIS_GAP = 900             # diffusion to diffusion across the axis, keeping the pairs' columns apart
GATE_CONTACT = 450         # diffusion edge to gate contact centre
ENDCAP = 130
TRACK = 370                # second-metal track, encloses via2 by 85 nm
TRACK_PITCH = 520
TRACK_GAP = 200            # between the ends of two tracks that share a height
STRAP = 400                # third-metal strap
STRAP_PITCH = 800
RAIL = 500
EDGE = 600                 # outer diffusion to the cell's side
TAP_HEIGHT = 410
ROW_GAP = 345              # tap to diffusion
IMPLANT = 125
LOW_THRESHOLD = 180       # low-threshold implant around its gate
WELL = 180

# res_high_po in nm: a poly serpentine whose body carries the resistor marker, with a head of poly at
# each end that holds the 0.19 by 2 um resistor contacts
STRIP_GAP = 500            # between neighbouring strips
HEAD = 2080                # contact from the body's edge, and 80 nm of poly beyond it
RESISTOR_CONTACT = 190
RESISTOR_CONTACT_GAP = 350
RESISTOR_GAP = 1150        # rail's bottom to the heads' tops, the tap's implant clear of the resistor's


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


def spacing(length):
    """Source or drain column to the next one across a gate whose riser stands between them."""
    return max(2 * PITCH, length + 2 * CONTACT_GATE)


def chain(drawing, kind, x, base, devices, facing):
    """Transistors in one diffusion from x and base, each sharing its right column with the next.

    devices is a list of (width, length, low threshold) in nm; facing is +1 for a row whose gate contacts lie
    above (nfets) and -1 below (pfets). Returns the columns' x with their ends, (x, y near the
    channel, y near the rail), and the gates' as well, and the chain's right end.
    """
    columns = [x + CONTACT_EDGE]
    for _, length, _ in devices:
        columns.append(columns[-1] + spacing(length))
    right = columns[-1] + CONTACT_EDGE

    def span(width):
        return (base, base + width) if facing > 0 else (base - width, base)

    tallest = max(width for width, _, _ in devices)
    y0, y1 = span(tallest)
    implant = NSDM if kind == "nfet" else PSDM
    drawing.box(implant, x - DEVICE_GAP // 2, y0 - IMPLANT, right + DEVICE_GAP // 2, y1 + IMPLANT)

    # diffusion of each device from column to column, a wider one stopping at a narrower
    # neighbour's column, clear of that neighbour's gate
    gates = []
    for index, (width, length, low) in enumerate(devices):
        y0, y1 = span(width)
        before = CONTACT_EDGE if index == 0 or devices[index - 1][0] >= width else 0
        after = CONTACT_EDGE if index == len(devices) - 1 or devices[index + 1][0] >= width else 0
        drawing.box(DIFF, columns[index] - before, y0, columns[index + 1] + after, y1)
        inner, outer = (y1, y0) if facing > 0 else (y0, y1)
        gate_x = (columns[index] + columns[index + 1]) // 2
        contact_y = inner + facing * GATE_CONTACT
        drawing.box(POLY, gate_x - length // 2, outer - facing * ENDCAP, gate_x + length - length // 2, contact_y)
        drawing.centred(POLY, gate_x, contact_y, 330, 330)
        drawing.centred(LICON, gate_x, contact_y, CONTACT, CONTACT)
        drawing.centred(NPC, gate_x, contact_y, CONTACT + 200, CONTACT + 200)
        drawing.centred(LI, gate_x, contact_y, 330, 330)
        drawing.centred(MCON, gate_x, contact_y, CONTACT, CONTACT)
        drawing.centred(MET1, gate_x, contact_y, LINE, LINE)
        if low:
            drawing.box(LVTN, gate_x - length // 2 - LOW_THRESHOLD, y0 - LOW_THRESHOLD,
                        gate_x + length - length // 2 + LOW_THRESHOLD, y1 + LOW_THRESHOLD)
        gates.append((gate_x, contact_y, contact_y))

    # contacts of a shared column only over the narrower neighbour
    ends = []
    for index, column in enumerate(columns):
        width = min(devices[neighbour][0] for neighbour in (index - 1, index) if 0 <= neighbour < len(devices))
        y0, y1 = span(width)
        drawing.contacts(LICON, column, y0 + 60, y1 - 60, 2 * CONTACT)
        drawing.box(LI, column - 165, y0 - 20, column + 165, y1 + 20)
        drawing.contacts(MCON, column, y0 + 20, y1 - 20, CONTACT + 190)
        drawing.box(MET1, column - LINE // 2, y0 - 40, column + LINE // 2, y1 + 40)
        ends.append((column, y1, y0) if facing > 0 else (column, y0, y1))
    return ends, gates, right


def read_schematic(cell):
    """{instance: (kind, {terminal: net}, low threshold, w, l in um)} and the port list, from the cell's netlist."""
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    devices = {}
    for line in text.splitlines():
        if line.startswith("xm"):
            name, drain, gate, source, body, model = line.split()[:6]
            kind = "nfet" if "nfet" in model else "pfet"
            sizes = dict(re.findall(r"\b([wl])=(\S+)", line.split("$")[0]))
            if set(sizes) != {"w", "l"}:
                raise ValueError(f"{cell}: {name} lacks its w or l")
            devices[name] = (kind, {"d": drain, "g": gate, "s": source, "b": body}, model.endswith("_lvt"),
                             float(sizes["w"]), float(sizes["l"]))
    devices["dummy"] = ("nfet", {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}, False, *DUMMY)
    return devices, ports


def orient(cell, names, devices, flipped):
    """The terminal on each device's left, s or d, so that neighbours share a net."""
    nets = [devices[name][1] for name in names]
    first = ["d", "s"] if flipped else ["s", "d"]

    def search(index, left_net):
        if index == len(names):
            return []
        for side in first:
            other = "d" if side == "s" else "s"
            if left_net is not None and nets[index][side] != left_net:
                continue
            rest = search(index + 1, nets[index][other])
            if rest is not None:
                return [side] + rest
        return None

    sides = search(0, None)
    if sides is None:
        raise ValueError(f"{cell}: {' '.join(names)} cannot share their sources and drains in a chain")
    return sides


def pack(cell, kind, order, spans):
    """{net: track index} for one tier, nearest the row first, tuples on one track where they fit.

    Where a tuple's spans overlap, its members take neighbouring tracks, the first nearer the nfets
    in the lower tier and the second in the upper, so that each meets the same neighbours in all.
    """
    tracks = []
    placed = {}

    def free(index, low, high):
        return all(high + TRACK_GAP <= start or end + TRACK_GAP <= low for start, end in tracks[index])

    for entry in order:
        entry = entry if isinstance(entry, tuple) else (entry,)
        if kind == "pfet":
            entry = entry[::-1]
        first = None
        for net in entry:
            if (kind, net) not in spans:
                raise ValueError(f"{cell}: {net} has a {kind} track but no terminal there")
            xs = spans[(kind, net)]
            low, high = min(xs) - TRACK // 2, max(xs) + TRACK // 2
            index = 0 if first is None else first
            while index < len(tracks) and not free(index, low, high):
                index += 1
            if index == len(tracks):
                tracks.append([])
            tracks[index].append((low, high))
            placed[net] = index
            first = index if first is None else first
    unplaced = sorted(net for tier, net in spans if tier == kind and net not in placed)
    if unplaced:
        raise ValueError(f"{cell}: {kind} nets with no track: {unplaced}")
    return placed, len(tracks)


def choose_straps(cell, order, spans):
    """{net: x} of a third-metal strap for each net in both rows, at a column or between them.

    Nets come from the shortest span up; each takes the place nearest the axis of those that lengthen
    its two tracks least and keep clear of the straps before it, and its mirror partner in a tuple
    (the last member for the first, and so on inwards) takes the mirror image of that place. The
    chosen places join the spans.
    """
    straps = {}

    def cost(net, x):
        return sum(max(0, min(spans[(kind, net)]) - x, x - max(spans[(kind, net)])) for kind in ("nfet", "pfet"))

    def clear(x):
        return all(abs(x - other) >= STRAP_PITCH for other in straps.values())

    groups = []
    for entry in order:
        entry = entry if isinstance(entry, tuple) else (entry,)
        groups += [(entry[index], entry[-1 - index]) for index in range(len(entry) // 2)]
        groups += [(entry[len(entry) // 2],)] if len(entry) % 2 else []
    groups = [entry for entry in groups if ("pfet", entry[0]) in spans and ("nfet", entry[0]) in spans]

    def extent(net):
        own = spans[("nfet", net)] | spans[("pfet", net)]
        return max(own) - min(own)

    for entry in sorted(groups, key=lambda entry: extent(entry[0])):
        own = set().union(*(spans[(kind, net)] for kind in ("nfet", "pfet") for net in entry))
        reach = 25 * STRAP_PITCH
        step = PITCH // 2 - PITCH // 2 % 5
        between = {step * index for index in range((min(own) - reach) // step, (max(own) + reach) // step + 1)}
        candidates = sorted(own | between, key=lambda x: (cost(entry[0], x), abs(x)))
        if len(entry) == 2:
            candidates = [x for x in candidates if clear(-x) and abs(2 * x) >= STRAP_PITCH]
        x = next((x for x in candidates if clear(x)), None)
        if x is None:
            raise ValueError(f"{cell}: no free place for {entry[0]}'s strap")
        straps[entry[0]] = x
        if len(entry) == 2:
            straps[entry[1]] = -x
    both = {net for kind, net in spans if ("nfet", net) in spans and ("pfet", net) in spans}
    if set(straps) != both:
        raise ValueError(f"{cell}: straps for {sorted(straps)}, nets in both rows {sorted(both)}")
    for net, x in straps.items():
        spans[("nfet", net)].add(x)
        spans[("pfet", net)].add(x)
    return straps


def draw(cell, found_tracks=None):
    devices, ports = read_schematic(cell)
    plan, wanted = PLANS[cell], FINGERS[cell]
    supply = plan["supply"]
    drawing = Drawing(cell)
    drawn = {name: 0 for name in wanted}
    if set(wanted) - {"dummy"} != set(devices) - {"dummy"}:
        raise ValueError(f"{cell}: the finger table and the schematic list different devices")

    def finger(name):
        width, length, fingers = devices[name][3], devices[name][4], wanted[name]
        if nm(width) % (5 * fingers):
            raise ValueError(f"{cell}: {name}'s fingers are off the 5 nm grid")
        return nm(width) // fingers, nm(length), devices[name][2]

    # chains of each row, their widths and the axis
    rows = {}
    for kind in ("nfet", "pfet"):
        items, mirrored = [], False
        for entry in plan[kind]:
            if entry == "|":
                items.append("|")
                mirrored = True
                continue
            centred = entry.startswith("^")
            mirrored = mirrored or centred
            names = entry.strip("^").split()
            axis_at = names.index("|") if "|" in names else None
            names = [name for name in names if name != "|"]
            flipped = mirrored != names[0].endswith("~")
            names = [name.strip("~") for name in names]
            if axis_at is not None:
                mirrored = True
            sides = orient(cell, names, devices, flipped)
            items.append({"names": names, "sides": sides, "sizes": [finger(name) for name in names],
                          "axis": axis_at, "centred": centred})
        rows[kind] = items

    # rows: the tallest nfet sets the lower tracks' start, the tallest pfet the upper tracks' end
    height = {kind: max([size[0] for item in rows[kind] if item != "|" for size in item["sizes"]], default=0)
              for kind in rows}

    def railed(net):
        return net in ("vss", supply)

    # place each row with its mirror axis at x = 0, first to learn the columns
    def place(kind, base, facing, target, x):
        axis = None
        placed = []
        for item in rows[kind]:
            if item == "|":
                x += AXIS_GAP - DEVICE_GAP
                axis = x - AXIS_GAP // 2
                continue
            ends, gates, right = chain(target, kind, x, base, item["sizes"], facing)
            if item["axis"] is not None:
                axis = ends[item["axis"]][0]
            if item["centred"]:
                axis = (x + right) // 2
            placed.append((item, ends, gates))
            x = right + DEVICE_GAP
        return placed, axis, x - DEVICE_GAP

    nfet_base = RAIL + ROW_GAP
    shift = {}
    for kind in rows:
        if rows[kind]:
            _, axis, _ = place(kind, 0, 1, Drawing("sketch"), 0)
            if axis is None:
                raise ValueError(f"{cell}: the {kind} row has no mirror axis")
            shift[kind] = -axis

    # terminals of each row, before the heights are known
    def terminals(placed):
        found = []
        for item, ends, gates in placed:
            for index, name in enumerate(item["names"]):
                nets = devices[name][1]
                left, right = item["sides"][index], "d" if item["sides"][index] == "s" else "s"
                drawn[name] += 1
                found.append((name, drawn[name] - 1, {left: ends[index], right: ends[index + 1],
                                                      "g": gates[index]}, nets))
        return found

    # gates joined in first-level interconnect to a column of their own row, rising to no track
    linked = {("g", gate): (column, terminal, level) for gate, column, terminal, level in plan.get("links", [])}
    for (_, gate), (column, terminal, _) in linked.items():
        if devices[gate][1]["g"] != devices[column][1][terminal] or devices[gate][0] != devices[column][0]:
            raise ValueError(f"{cell}: {gate}'s gate and {column}'s {terminal} are not one net in one row")

    columns = {}
    spans = {}
    for kind in rows:
        if not rows[kind]:
            continue
        placed, _, _ = place(kind, 0, 1, Drawing("sketch"), shift[kind])
        for name, index, ends, nets in terminals(placed):
            columns[(name, index)] = {terminal: end[0] for terminal, end in ends.items()}
            for terminal, end in ends.items():
                if not railed(nets[terminal]) and (terminal, name) not in linked:
                    spans.setdefault((kind, nets[terminal]), set()).add(end[0])
    if drawn != wanted:
        raise ValueError(f"{cell}: fingers drawn {drawn} against the table's {wanted}")

    # straps between the two tiers join the spans before packing
    straps = choose_straps(cell, plan["lower"], spans)

    lower, lower_count = pack(cell, "nfet", plan["lower"], spans)
    upper, upper_count = pack(cell, "pfet", plan["upper"], spans) if plan["pfet"] else ({}, 0)
    pitch = TRACK_PITCH
    lower_start = nfet_base + height["nfet"] + GATE_CONTACT + 165 + 160 + TRACK // 2
    lower_y = {net: lower_start + index * pitch for net, index in lower.items()}
    upper_start = lower_start + lower_count * pitch + 200
    upper_y = {net: upper_start + (upper_count - 1 - index) * pitch for net, index in upper.items()}
    pfet_base = upper_start + (upper_count - 1) * pitch + TRACK // 2 + 160 + 165 + GATE_CONTACT + height["pfet"]
    top = pfet_base + ROW_GAP + RAIL if plan["pfet"] else lower_start + (lower_count - 1) * pitch \
        + TRACK // 2 + 300

    # the rows drawn at their heights
    for name in drawn:
        drawn[name] = 0
    found = {}
    ends_x = []
    for kind, base, facing in (("nfet", nfet_base, 1), ("pfet", pfet_base, -1)):
        if not rows[kind]:
            continue
        placed, _, right = place(kind, base, facing, drawing, shift[kind])
        found[kind] = terminals(placed)
        ends_x += [shift[kind], right]
    left, right = min(ends_x) - EDGE, max(ends_x) + EDGE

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

    # every terminal to its rail or its track, once for a shared column
    rail_y = {"nfet": RAIL // 2, "pfet": top - RAIL // 2}
    track_y = {"nfet": lower_y, "pfet": upper_y}
    done = set()
    for kind in found:
        for name, _, ends, nets in found[kind]:
            for terminal, (column, inner, outer) in ends.items():
                if (kind, column) in done or (terminal, name) in linked:
                    continue
                done.add((kind, column))
                net = nets[terminal]
                if railed(net):
                    if (net == "vss") != (kind == "nfet"):
                        raise ValueError(f"{cell}: {name}'s {terminal} reaches the other row's rail")
                    drawing.wire(MET1, column, outer, column, rail_y[kind], LINE)
                    continue
                y = track_y[kind][net]
                drawing.wire(MET1, column, inner, column, y, LINE)
                drawing.via1(column, y)

    # links under the risers, level 0 at the gate contacts that the link passes and each further
    # level one gate contact pitch beyond
    gate_of = {name: (kind, ends["g"]) for kind in found for name, index, ends, _ in found[kind] if index == 0}
    for (_, gate), (column, terminal, level) in linked.items():
        kind, (gate_x, contact_y, _) = gate_of[gate]
        facing = 1 if kind == "nfet" else -1
        x = columns[(column, 0)][terminal]
        low, high = min(gate_x, x) - PITCH, max(gate_x, x) + PITCH
        passed = [ends["g"][1] for _, _, ends, _ in found[kind] if low <= ends["g"][0] <= high]
        if level == 0 and any(min(gate_x, x) < ends["g"][0] < max(gate_x, x) for _, _, ends, _ in found[kind]):
            raise ValueError(f"{cell}: {gate}'s link at level 0 runs into another gate contact")
        y = facing * max(facing * y for y in passed) + facing * level * GATE_CONTACT
        drawing.wire(LI, gate_x, contact_y, gate_x, y, CONTACT)
        drawing.wire(LI, gate_x, y, x, y, CONTACT)
        drawing.centred(MCON, x, y, CONTACT, CONTACT)
        inner = next(ends[terminal][1] for name, index, ends, _ in found[kind] if (name, index) == (column, 0))
        drawing.wire(MET1, x, inner, x, y, LINE)

    for net, x in straps.items():
        drawing.wire(MET3, x, lower_y[net], x, upper_y[net], STRAP)
        drawing.via2(x, lower_y[net])
        drawing.via2(x, upper_y[net])

    # tracks, labelled where a port has its first
    for (kind, net), xs in spans.items():
        y = track_y[kind][net]
        text = net if net in ports and (kind == "nfet" or ("nfet", net) not in spans) else None
        drawing.wire(MET2, min(xs), y, max(xs), y, TRACK, text)
    missing = [net for net in ports if not railed(net) and ("nfet", net) not in spans and ("pfet", net) not in spans]
    if missing:
        raise ValueError(f"{cell}: ports with no track: {missing}")
    if found_tracks is not None:
        found_tracks.update({key: (min(xs), max(xs), track_y[key[0]][key[1]]) for key, xs in spans.items()})
    return drawing.cell


def read_resistors(cell):
    """{instance: (first net, second net, w, l in nm)} of the cell's res_high_po devices."""
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    resistors = {}
    for line in text.splitlines():
        if line.startswith("xr"):
            name, first, second, _, model = line.split()[:5]
            if model != "sky130_fd_pr__res_high_po":
                raise ValueError(f"{cell}: {name} is a {model}, which the script does not draw")
            sizes = dict(re.findall(r"\b([wl])=(\S+)", line.split("$")[0]))
            if set(sizes) != {"w", "l"}:
                raise ValueError(f"{cell}: {name} lacks its w or l")
            resistors[name] = (first, second, nm(float(sizes["w"])), nm(float(sizes["l"])))
    return resistors


def serpentine(width, length, strips):
    """Body height of each strip and the extra height of the two end strips, in nm.

    Magic extracts the body's length as strips * height + (strips - 1) * (STRIP_GAP - width) plus
    the two extras: a bend counts its gap less one width for its corners. The heads add nothing,
    since their contacts begin at the body's edge.
    """
    if strips < 2 or strips % 2:
        raise ValueError(f"{strips} strips: the heads need an even count of at least two")
    straight = length - (strips - 1) * (STRIP_GAP - width)
    height = straight // strips - (straight // strips) % 5
    rest = straight - strips * height
    first = rest // 10 * 5
    if height < 3 * width:
        raise ValueError(f"{strips} strips of {width} nm are too many for {length} nm")
    return height, first, rest - first


def draw_resistor(drawing, x, top, width, length, strips):
    """A vertical serpentine whose first strip is centred on x, heads up with their tops at top.

    Returns the centres of its two heads' contact columns, first and last.
    """
    height, first_extra, last_extra = serpentine(width, length, strips)
    pitch = width + STRIP_GAP
    left = x - width // 2
    body_top = top - HEAD - max(first_extra, last_extra)
    bottom = body_top - height
    heads = []
    for index in range(strips):
        x0 = left + index * pitch
        y1 = body_top
        if index in (0, strips - 1):
            y1 += first_extra if index == 0 else last_extra
            drawing.box(POLY, x0, y1, x0 + width, y1 + HEAD)
            heads.append(draw_head(drawing, x0, y1, width))
        drawing.box(POLY, x0, bottom, x0 + width, y1)
        drawing.box(POLYRES, x0, bottom, x0 + width, y1)
        if index < strips - 1:
            y0 = bottom if index % 2 == 0 else body_top - width
            drawing.box(POLY, x0, y0, x0 + pitch + width, y0 + width)
            drawing.box(POLYRES, x0, y0, x0 + pitch + width, y0 + width)
    right = left + (strips - 1) * pitch + width
    for layer, margin in ((RPM, 200), (PSDM, 110), (NPC, 95)):
        drawing.box(layer, left - margin, bottom - margin, right + margin, top + margin)
    return heads


def draw_head(drawing, x0, y0, width):
    """Contacts of a head from the body's edge at y0, first-level interconnect and first metal."""
    count = max(1, (width - 160 + RESISTOR_CONTACT_GAP) // (RESISTOR_CONTACT + RESISTOR_CONTACT_GAP))
    step = (width - 160 - RESISTOR_CONTACT) // max(1, count - 1)
    for index in range(count):
        x = x0 + 80 + index * step if count > 1 else x0 + (width - RESISTOR_CONTACT) // 2
        drawing.box(LICON, x, y0, x + RESISTOR_CONTACT, y0 + HEAD - 80)
    centre = x0 + width // 2
    drawing.box(LI, x0, y0, x0 + width, y0 + HEAD)
    drawing.contacts(MCON, centre, y0 + 100, y0 + HEAD - 100, CONTACT + 190)
    drawing.box(MET1, centre - LINE // 2, y0, centre + LINE // 2, y0 + HEAD)
    return centre, y0 + HEAD // 2


def draw_cell(cell):
    """The cell's transistors, and below its ground rail each resistor, joined to its track or rail."""
    tracks = {}
    top = draw(cell, tracks)
    resistors = read_resistors(cell)
    strips = PLANS[cell].get("resistors", {})
    if set(resistors) != set(strips):
        raise ValueError(f"{cell}: resistors in the schematic {sorted(resistors)}, in the plan {sorted(strips)}")
    if len(resistors) > 1:
        raise ValueError(f"{cell}: the script draws one resistor a cell")
    drawing = Drawing(cell)
    (left, _), (right, _) = top.bounding_box()
    for name, (first, second, width, length) in resistors.items():
        if first == "vss" or second != "vss" or ("nfet", first) not in tracks:
            raise ValueError(f"{cell}: {name} must join a lower track to the ground rail")
        x, _, track = tracks[("nfet", first)]
        heads = draw_resistor(drawing, x, -RESISTOR_GAP, width, length, strips[name])
        (first_x, first_y), (second_x, second_y) = heads
        if not left * 1000 < second_x < right * 1000:
            raise ValueError(f"{cell}: {name}'s ground head lies beyond the rail")
        drawing.via1(first_x, first_y)
        drawing.wire(MET2, first_x, first_y, first_x, track, LINE)
        drawing.wire(MET1, second_x, second_y, second_x, RAIL // 2, LINE)
    top.add(*drawing.cell.polygons)
    return top


ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(FINGERS))
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw_cell(cell))
        library.write_gds(folder / f"{cell}.gds")
        print(f"{folder / cell}.gds")


if __name__ == "__main__":
    main()
