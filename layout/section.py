import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "section.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "section.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16)}

# row geometry, um
NMOS_CONTACT = 0.29
NMOS_GAP = 0.6
PMOS_GAP = 0.95
MAX_FINGER = {"n": 4.0, "p": 4.8}
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.14
FIRST_TRACK = 0.3
BAR = 0.33
ENDCAP = 0.13

# met2 tracks of the channel between the nmos and pmos rows, bottom up, each row shared by nets that never meet
TRACKS = [
    ["n1"], ["n2"], ["n3"], ["ring"], ["hold"], ["sel"], ["selb"],
    ["h1", "vbn"], ["in", "rout", "bg0n"], ["a1", "a2", "a3", "bg1n"], ["vdd", "bg2n"], ["g0n"],
    ["t1", "band0"], ["band1"], ["vss", "band3"], ["g1n", "n1b0", "n2b0", "n3b0"],
    ["t2", "g2n", "n1b1", "n2b1", "n3b1"], ["g3n", "n1b2", "n2b2", "n3b2"], ["vdd", "trim0"], ["trim1"],
    ["t3", "trim2"], ["trim3"], ["vss", "trim0b"],
    ["d1", "d2", "d3", "trim1b"], ["e1", "e2", "e3", "trim2b"], ["o1x", "o2x", "o3x", "trim3b"],
    ["ringb"], ["p1"], ["p2"], ["p3"],
    ["d3x"], ["e3x"], ["selx"],
    ["band0b"], ["band3b"], ["bg0p"], ["bg2p"], ["g1p", "p1b1", "p2b1", "p3b1"], ["g2p"], ["g3p"],
    ["band1b"], ["vbp"], ["bg1p"], ["g0p"],
]
# rows that reach into the cores, under their lower pmos row
CORE_ROWS = 27
PORTS = "in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss".split()

# channels beyond the two rails, rows counted outward from the devices
UNDER_TRACKS = [["n1", "n2", "n3"], ["g1n"], ["g2n"], ["g3n"]]
OVER_TRACKS = [["p1"], ["p2"], ["p3"], ["p1b0", "p2b0", "p3b0"], ["p1b2", "p2b2", "p3b2"],
               ["band0b"], ["bg0p"], ["band3b"], ["bg2p"], ["g1p"], ["g2p"], ["g3p"]]

# placement, left to right, where "|" opens a gap in the pmos row for a metal 3 bridge between channels
LOGIC = {
    "nmos": "dummy iband0n iband1n itrim0n itrim1n itrim2n itrim3n iringn d3na d3nb e3na e3nb "
            "bg0na bg0nb bg0pa bg1na bg1nb bg1pa bg2na bg2nb bg2pa selna selnb iseln "
            "g0na g0nb g0pa g1na g1nb g1pa g2na g2nb g2pa g3na g3nb g3pa",
    "pmos": "dummy iband0p iband1p itrim0p itrim1p itrim2p itrim3p iringp d3pa d3pb e3pa e3pb "
            "bg0pb bg1pb bg2pb selpa selpb iselp g0pb g1pb g2pb g3pb "
            "|g1n|g2n|g3n|g1p|g2p|g3p|bg0p|band0b|bg2p|band3b",
    "under": "",
    "over": "",
}
CORE = {
    "nmos": "dummy o{k}na o{k}nb e{k}n rd{k}n w{k}an w{k}bn h{k} h{k}r c{k}n",
    "pmos": "dummy o{k}pa o{k}pb e{k}p rd{k}p w{k}ap w{k}bp c{k}p",
    "under": "",
    "over": "",
}
LEGS = {
    "nmos": "dummy s{k}n b{k}n0s b{k}n0 b{k}n1s b{k}n1 b{k}n2s b{k}n2 r{k}n0",
    "pmos": "dummy |n{k}|p{k} s{k}p b{k}p1s b{k}p1 r{k}p0",
    "under": "r{k}n1 r{k}n2 r{k}n3",
    "over": "b{k}p0s b{k}p0 b{k}p2s b{k}p2 r{k}p1 r{k}p2 r{k}p3",
}
# the cells' cores sit side by side at the left end under a lower pmos row of their own, which keeps the taps
# and the cell inputs short, and the control and the legs follow under the full channel
GROUPS = [(CORE, 1), (CORE, 2), (CORE, 3), (LOGIC, None), (LEGS, 1), (LEGS, 2), (LEGS, 3)]
KIND = {"nmos": "n", "pmos": "p", "under": "n", "over": "p"}


def read_devices(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[fields[0][1:].lower()] = {
            "d": fields[1], "g": fields[2], "s": fields[3],
            "kind": "p" if "pfet" in fields[5] else "n",
            "l": float(params["L"]), "w": float(params["W"]), "nf": int(params.get("nf", 1)),
        }
    return devices


def um(value):
    return int(math.floor(value * 1000 / 5 + 0.5)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("section")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.verticals = []  # (net, x, y, layer, channel) from a contact to its net's track
        self.landings = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y, half_w, half_h):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.Text(text, db.Trans(um(x), um(y))))
        self.top.shapes(self.layout.layer(*PINS[layer])).insert(
            db.Box(um(x - half_w), um(y - half_h), um(x + half_w), um(y + half_h)))


def plan(device):
    if device["nf"] > 1:
        nf = device["nf"]
    else:
        nf = max(1, math.ceil(device["w"] / MAX_FINGER[device["kind"]] - 1e-9))
    finger = round(device["w"] / nf, 4)
    if device["kind"] == "n":
        contact = NMOS_CONTACT
    else:
        contact = max(0.33, round(0.63 - device["l"], 3))
    return nf, finger, contact


def licon_stack(width):
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = count * 0.17 + (count - 1) * 0.17
    start = math.floor((width - span) / 2 / 0.005 + 1e-6) * 0.005
    return [start + i * 0.34 for i in range(count)]


def draw_mos(drawing, device, x0, row):
    """one device of nf fingers, grown away from its row's rail"""
    nf, finger, contact = plan(device)
    length = device["l"]
    nmos = device["kind"] == "n"
    y_edge, sign = row["edge"], row["sign"]
    gap = NMOS_GAP if nmos else PMOS_GAP
    width = (nf + 1) * contact + nf * length

    def ys(a, b):
        return y_edge + sign * a, y_edge + sign * b

    # diffusion and gates
    drawing.box("diff", x0, y_edge, x0 + width, y_edge + sign * finger)
    gate_x = x0 - gap / 2
    for i in range(nf):
        left = x0 + contact + i * (length + contact)
        y0, y1 = ys(-ENDCAP - BAR, finger + ENDCAP)
        drawing.box("poly", left, y0, left + length, y1)
    last = x0 + contact + (nf - 1) * (length + contact) + length
    y0, y1 = ys(-ENDCAP - BAR, -ENDCAP)
    drawing.box("poly", gate_x - 0.165, y0, last, y1)

    # gate contact
    y_pad = y_edge - sign * (ENDCAP + BAR / 2)
    drawing.square("licon", gate_x, y_pad, 0.085)
    drawing.square("npc", gate_x, y_pad, 0.185)
    drawing.box("li", gate_x - 0.165, y_pad - 0.105, gate_x + 0.165, y_pad + 0.105)
    drawing.square("mcon", gate_x, y_pad, 0.085)
    connect(drawing, device["g"], gate_x, y_pad, row)

    # source and drain columns, the rail's net on the even ones
    nets = [device["s"], device["d"]]
    if nets[1] == row["rail"]:
        nets.reverse()
    stack = licon_stack(finger)
    for j in range(nf + 1):
        xc = x0 + contact / 2 + j * (length + contact)
        net = nets[j % 2]
        for offset in stack:
            ya, yb = ys(offset, offset + 0.17)
            drawing.box("licon", xc - 0.085, ya, xc + 0.085, yb)
        ya, yb = ys(stack[0] - 0.08, stack[-1] + 0.17 + 0.08)
        drawing.box("li", xc - 0.085, ya, xc + 0.085, yb)
        # toward the rail from the far licon, toward the tracks from the near one
        offset = stack[0] if net == row["rail"] else stack[-1]
        yc = y_edge + sign * (offset + 0.085)
        drawing.square("mcon", xc, yc, 0.085)
        connect(drawing, net, xc, yc, row)

    # implant
    if not nmos:
        ya, yb = ys(-0.125, finger + 0.125)
        drawing.box("psdm", x0 - 0.125, ya, x0 + width + 0.125, yb)
    return width, finger


def connect(drawing, net, x, y, row):
    """takes a contact at (x, y) to the row's rail on met1, or on a vertical to its net's track"""
    if net == row["rail"]:
        drawing.box("met1", x - 0.13, y, x + 0.13, row["rail_edge"])
        drawing.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        return
    if row["vertical"] == "met1":
        drawing.verticals.append((net, x, y, "met1", row["channel"]))
    else:
        drawing.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
        drawing.square("via", x, y, 0.075)
        drawing.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        drawing.square("via2", x, y, 0.1)
        channel = row["outward"] if net in row.get("outward_nets", ()) else row["channel"]
        drawing.verticals.append((net, x, y, "met3", channel))


def landing(drawing, x, y):
    """tracks are minimum width, so each via gets its own pad"""
    drawing.landings.setdefault(round(y, 3), []).append(x)


def draw_landings(drawing):
    # pads closer than the spacing rule are joined, as a notch between them would be a violation
    for y, xs in drawing.landings.items():
        xs = sorted(xs)
        start = end = xs[0]
        for x in xs[1:] + [None]:
            if x is not None and x - end < 0.37 + 0.14:
                end = x
                continue
            drawing.box("met2", start - 0.185, y - 0.14, end + 0.185, y + 0.14)
            if x is not None:
                start = end = x


def dummy(kind, rail, width=1.0):
    return {"d": rail, "g": rail, "s": rail, "kind": kind, "l": 0.15, "w": width, "nf": 1}


def find(devices, name, kind, k):
    """the rout driver sits in cell 3 and the ring-side hold switch in cell 1, dummies keep the other cells alike"""
    rail = "vss" if kind == "n" else "vdd"
    if name.startswith("rd"):
        driver = devices["rd" + kind]
        return driver if k == 3 else dummy(kind, rail, driver["w"])
    return devices.get(name) or dummy(kind, rail)


def main():
    devices = read_devices(SCHEMATIC)
    drawing = Drawing()

    # groups of four rows each, packed left to right
    groups, tables = [], []
    for table, k in GROUPS:
        group = {}
        for name, spec in table.items():
            row = []
            for word in spec.replace("|", " |").split():
                if word.startswith("|"):
                    row.append(("bridge", word[1:].format(k=k)))
                elif word == "dummy":
                    row.append((word, dummy(KIND[name], "vss" if KIND[name] == "n" else "vdd")))
                elif k is None:
                    row.append((word, devices[word]))
                else:
                    row.append((word, find(devices, word.format(k=k), KIND[name], k)))
            group[name] = row
        groups.append(group)
        tables.append(table)
    for name in KIND:
        rail = "vss" if KIND[name] == "n" else "vdd"
        first = next(group for group in groups if group[name])
        if first[name][0][0] != "dummy":
            first[name].insert(0, ("dummy", dummy(KIND[name], rail)))
        groups[-1][name].append(("dummy", dummy(KIND[name], rail)))

    def advance(entry, kind, following=None):
        if entry[0] == "bridge":
            # bridges side by side at the metal 3 pitch, the next gate's metal 3 a gap further on
            if following is not None and following[0] == "bridge":
                return 0.63
            return 0.33 + (PMOS_GAP if kind == "p" else NMOS_GAP)
        device = entry[1]
        nf, _, contact = plan(device)
        return (nf + 1) * contact + nf * device["l"] + (NMOS_GAP if kind == "n" else PMOS_GAP)

    def row_length(row, kind):
        return sum(advance(e, kind, f) for e, f in zip(row, row[1:] + [None]))

    pitch = {}
    for group, table in zip(groups, tables):
        for name in KIND:
            row = group[name][:-1] if group is groups[-1] else group[name]
            pitch[id(table)] = max(pitch.get(id(table), 0), row_length(row, KIND[name]))

    def widest(name, among=None):
        chosen = [g for g, t in zip(groups, tables) if among is None or (t is CORE) == among]
        return max([plan(e[1])[1] for group in chosen for e in group[name] if e[0] != "bridge"] + [0.42])

    # rows and channels, bottom up
    channel_top = FIRST_TRACK + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    y_pmos = round(channel_top + 0.6 + widest("pmos", False), 2)
    y_core = round(FIRST_TRACK + (CORE_ROWS - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.8 + widest("pmos", True), 2)
    y_pmos = max(y_pmos, round(y_core + 1.475 + 1.3 + 0.5 + widest("pmos", False), 2))
    rows = {
        "nmos": {"edge": 0.0, "sign": 1, "rail": "vss", "rail_edge": -0.87, "vertical": "met1", "channel": "middle"},
        "pmos": {"edge": y_pmos, "sign": -1, "rail": "vdd", "rail_edge": y_pmos + 0.87, "vertical": "met3",
                 "channel": "middle"},
        "under": {"edge": -2.05, "sign": -1, "rail": "vss", "rail_edge": -1.18, "vertical": "met1", "channel": "under"},
        "over": {"edge": y_pmos + 2.05, "sign": 1, "rail": "vdd", "rail_edge": y_pmos + 1.18, "vertical": "met1",
                 "channel": "over"},
    }
    # the cores' own starved pmos nodes leave upward, over their rail, to the channel above the legs
    core_pmos = dict(rows["pmos"], edge=y_core, rail_edge=y_core + 0.87, outward="over",
                     outward_nets=("p1", "p2", "p3"))
    under_first = -2.05 - 0.3
    over_first = y_pmos + 2.05 + 0.3
    channels = {
        "middle": (TRACKS, lambda r: FIRST_TRACK + r * TRACK_PITCH),
        "under": (UNDER_TRACKS, lambda r: under_first - r * TRACK_PITCH),
        "over": (OVER_TRACKS, lambda r: over_first + r * TRACK_PITCH),
    }

    # devices
    bridges = []
    x_start = 3.0
    x = x_start
    x_split = None
    for group, table in zip(groups, tables):
        origin = x
        if table is LOGIC:
            x_split = origin
        ends = []
        for name, row in rows.items():
            if table is CORE and name == "pmos":
                row = core_pmos
            kind = KIND[name]
            gap = NMOS_GAP if kind == "n" else PMOS_GAP
            xr = origin + gap / 2
            for position, entry in enumerate(group[name]):
                following = group[name][position + 1] if position + 1 < len(group[name]) else None
                if entry[0] == "bridge":
                    bridges.append((entry[1], xr + 0.165))
                else:
                    draw_mos(drawing, entry[1], xr, row)
                xr += advance(entry, kind, following)
            ends.append(xr)
        x = max(ends) if table is LOGIC or group is groups[-1] else origin + pitch[id(table)]
    x_end = x + 2.5

    # nmos implant
    for name in ("nmos", "under"):
        row = rows[name]
        y_far = row["edge"] + row["sign"] * (widest(name) + 0.125)
        drawing.box("nsdm", x_start, row["edge"] - row["sign"] * 0.125, x_end - 2.0, y_far)

    # substrate and well taps under the rails, the cores' well apart and lower
    def strip(x0, x1, y_tap, implant):
        drawing.box("tap", x0 + 0.3, y_tap - 0.225, x1 - 0.3, y_tap + 0.225)
        drawing.box(implant, x0 + 0.175, y_tap - 0.35, x1 - 0.175, y_tap + 0.35)
        drawing.box("li", x0 + 0.42, y_tap - 0.085, x1 - 0.42, y_tap + 0.085)
        for i in range(int((x1 - x0 - 1.2) / 0.5) + 1):
            drawing.square("licon", x0 + 0.6 + i * 0.5, y_tap, 0.085)
            drawing.square("mcon", x0 + 0.6 + i * 0.5, y_tap, 0.085)
        drawing.box("met1", x0, y_tap - 0.255, x1, y_tap + 0.255)

    strip(0.3, x_end - 0.3, -1.025, "psdm")
    strip(0.3, x_split - 0.35, y_core + 1.025, "nsdm")
    strip(x_split - 0.65, x_end - 0.3, y_pmos + 1.025, "nsdm")
    drawing.box("met1", x_split - 0.65, y_core + 0.77, x_split - 0.35, y_pmos + 1.28)
    core_well = (y_core - widest("pmos", True) - 0.5, y_core + 1.475)
    main_well = (y_pmos - widest("pmos", False) - 0.5, y_pmos + 2.05 + widest("over") + 0.5)
    if main_well[0] - core_well[1] < 1.27:
        sys.exit("the cores' well is too close to the main well")
    drawing.box("nwell", 0.3, core_well[0], x_split, core_well[1])
    drawing.box("nwell", x_split - 1.0, main_well[0], x_end - 0.3, main_well[1])

    # rows of each net in each channel, the rails' rows shielding the taps from each other
    net_rows = {}
    for channel, (tracks, _) in channels.items():
        for index, nets in enumerate(tracks):
            for net in nets:
                net_rows.setdefault((channel, net), []).append(index)

    spans = {}

    def land(channel, net, xc, yc=None):
        if (channel, net) not in net_rows:
            sys.exit(f"net {net} has no track in the {channel} channel")
        place = channels[channel][1]
        candidates = net_rows[(channel, net)]
        index = candidates[0] if yc is None else min(candidates, key=lambda r: abs(place(r) - yc))
        low, high = spans.get((channel, index, net), (xc, xc))
        spans[(channel, index, net)] = (min(low, xc), max(high, xc))
        return place(index)

    # verticals and their vias, each to the nearest row of its net
    for net, xc, yc, layer, channel in drawing.verticals:
        ty = land(channel, net, xc, yc)
        if layer == "met1":
            drawing.box("met1", xc - 0.13, min(yc - 0.145, ty - 0.16), xc + 0.13, max(yc + 0.145, ty + 0.16))
            drawing.square("via", xc, ty, 0.075)
            landing(drawing, xc, ty)
        else:
            drawing.box("met3", xc - 0.165, min(yc - 0.165, ty - 0.165), xc + 0.165, max(yc + 0.165, ty + 0.165))
            drawing.square("via2", xc, ty, 0.1)
            landing(drawing, xc, ty)

    # metal 3 bridges from the middle channel to the outer ones, through the gaps left in the pmos row
    for net, xc in bridges:
        outer = "under" if ("under", net) in net_rows else "over"
        y0, y1 = land("middle", net, xc), land(outer, net, xc)
        drawing.box("met3", xc - 0.165, min(y0, y1) - 0.165, xc + 0.165, max(y0, y1) + 0.165)
        for y in (y0, y1):
            drawing.square("via2", xc, y, 0.1)
            landing(drawing, xc, y)

    # taps run the same length so each sees the same wire
    taps = [("middle", net_rows[("middle", t)][0], t) for t in ("t1", "t2", "t3")]
    tap_span = (min(spans[t][0] for t in taps), max(spans[t][1] for t in taps))
    for tap in taps:
        spans[tap] = tap_span

    # rails to their rows at the left end, before the first dummies
    place = channels["middle"][1]
    for net, x_rail, y_rail in (("vss", 1.3, -1.07), ("vdd", 2.0, y_core + 1.07)):
        ys = [place(r) for r in net_rows[("middle", net)]]
        drawing.box("met1", x_rail - 0.13, min(ys + [y_rail]) - 0.16, x_rail + 0.13, max(ys + [y_rail]) + 0.16)
        for index in net_rows[("middle", net)]:
            drawing.square("via", x_rail, place(index), 0.075)
            landing(drawing, x_rail, place(index))
            low, high = spans.get(("middle", index, net), (x_rail, tap_span[1]))
            spans[("middle", index, net)] = (min(low, x_rail), max(high, tap_span[1]))

    # tracks, checked for overlap on each row
    failed = False
    for channel, (tracks, place) in channels.items():
        for index, nets in enumerate(tracks):
            placed = sorted((spans[(channel, index, n)][0] - 0.3, spans[(channel, index, n)][1] + 0.3, n)
                            for n in nets if (channel, index, n) in spans)
            for (a0, a1, an), (b0, b1, bn) in zip(placed, placed[1:]):
                if b0 < a1 + 0.3:
                    print(f"{channel} row {index}: {an} and {bn} overlap", file=sys.stderr)
                    failed = True
            for x0, x1, net in placed:
                if channel == "middle" and index >= CORE_ROWS and x0 < x_split:
                    print(f"middle row {index}: {net} reaches over the cores", file=sys.stderr)
                    failed = True
                ty = place(index)
                drawing.box("met2", x0, ty - TRACK_WIDTH / 2, x1, ty + TRACK_WIDTH / 2)
                if channel == "middle" and net in PORTS and net not in ("vdd", "vss") \
                        and index == net_rows[("middle", net)][0]:
                    drawing.label("met2", net, (x0 + x1) / 2, ty, 0.1, 0.1)
            unused = [n for n in nets if (channel, index, n) not in spans]
            if unused:
                print(f"{channel} row {index} has no connection for " + " ".join(unused), file=sys.stderr)
    if failed:
        sys.exit(1)
    draw_landings(drawing)

    drawing.label("met1", "vss", x_end / 2, -1.025, 0.2, 0.2)
    drawing.label("met1", "vdd", x_end / 2, y_pmos + 1.025, 0.2, 0.2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
