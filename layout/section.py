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
MAX_FINGER = 4.0
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.28
FIRST_TRACK = 0.3
BAR = 0.33
ENDCAP = 0.13

# met2 tracks, bottom up; nets on one row never overlap along x
TRACKS = [
    ["vss"], ["vbn"], ["bg0n"], ["bg1n"], ["bg2n"], ["g0n"], ["g1n"], ["g2n"], ["g3n"],
    ["trim0", "n1b0", "n2b0", "n3b0"], ["trim1", "n1b1", "n2b1", "n3b1"],
    ["trim2", "n1b2", "n2b2", "n3b2"], ["trim3", "h1"], ["trim0b", "n1", "n2", "n3"], ["trim1b"],
    ["vdd"], ["d3x", "a1", "a2", "a3"], ["vss"], ["t1"], ["vdd"], ["t2"], ["vss"], ["t3"], ["vdd"],
    ["e3x", "d1", "d2", "d3"], ["ringb"], ["selx", "e1", "e2", "e3"], ["hold"],
    ["o1x", "o2x", "o3x"], ["ring"], ["in", "rout"], ["sel"], ["trim2b", "p1", "p2", "p3"], ["selb"],
    ["trim3b", "p1b0", "p2b0", "p3b0"], ["p1b1", "p2b1", "p3b1"], ["p1b2", "p2b2", "p3b2"],
    ["band0"], ["band0b"], ["band1"], ["band1b"], ["band3"], ["band3b"],
    ["vbp"], ["bg0p"], ["bg1p"], ["bg2p"], ["g0p"], ["g1p"], ["g2p"], ["g3p"],
]
PORTS = "in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss".split()

# placement, left to right
LOGIC_NMOS = ("iband0n iband1n itrim0n itrim1n itrim2n itrim3n iringn d3na d3nb e3na e3nb "
              "bg0na bg0nb bg0pa bg1na bg1nb bg1pa bg2na bg2nb bg2pa selna selnb iseln "
              "g0na g0nb g0pa g1na g1nb g1pa g2na g2nb g2pa g3na g3nb g3pa").split()
LOGIC_PMOS = ("iband0p iband1p itrim0p itrim1p itrim2p itrim3p iringp d3pa d3pb e3pa e3pb "
              "bg0pb bg1pb bg2pb selpa selpb iselp g0pb g1pb g2pb g3pb").split()
CELL_NMOS = "o{k}na o{k}nb e{k}n rd{k}n w{k}an w{k}bn h{k} h{k}r c{k}n s{k}n b{k}n0s b{k}n0 b{k}n1s b{k}n1 b{k}n2s b{k}n2 r{k}n0 r{k}n1 r{k}n2 r{k}n3".split()
CELL_PMOS = "o{k}pa o{k}pb e{k}p rd{k}p w{k}ap w{k}bp c{k}p s{k}p b{k}p0s b{k}p0 b{k}p1s b{k}p1 b{k}p2s b{k}p2 r{k}p0 r{k}p1 r{k}p2 r{k}p3".split()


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
        self.drops = []      # (net, x, kind) where a vertical lands on a track
        self.verticals = []  # (net, x, y, kind) start points of verticals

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
        nf = max(1, math.ceil(device["w"] / MAX_FINGER - 1e-9))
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


def draw_mos(drawing, device, x0, y_edge, rail, rail_edge):
    """one device of nf fingers; nmos grows up from y_edge, pmos grows down"""
    nf, finger, contact = plan(device)
    length = device["l"]
    nmos = device["kind"] == "n"
    sign = 1 if nmos else -1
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
    connect(drawing, device["g"], gate_x, y_pad, nmos, rail, rail_edge)

    # source and drain columns, the rail's net on the even ones
    nets = [device["s"], device["d"]]
    if nets[1] == rail:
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
        offset = stack[0] if net == rail else stack[-1]
        yc = y_edge + sign * (offset + 0.085)
        drawing.square("mcon", xc, yc, 0.085)
        connect(drawing, net, xc, yc, nmos, rail, rail_edge)

    # implant
    if not nmos:
        ya, yb = ys(-0.125, finger + 0.125)
        drawing.box("psdm", x0 - 0.125, ya, x0 + width + 0.125, yb)
    return width, finger


def connect(drawing, net, x, y, nmos, rail, rail_edge):
    """from a contact at (x, y): to the row's rail on met1, else a vertical to the net's track"""
    if net == rail:
        drawing.box("met1", x - 0.13, y, x + 0.13, rail_edge)
        drawing.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        return
    if nmos:
        drawing.verticals.append((net, x, y, "met1"))
    else:
        drawing.box("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)
        drawing.square("via", x, y, 0.075)
        drawing.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        drawing.square("via2", x, y, 0.1)
        drawing.verticals.append((net, x, y, "met3"))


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

    # rows of devices, cells in equal columns
    nmos_row = [("dummy", dummy("n", "vss"))] + [(name, devices[name]) for name in LOGIC_NMOS]
    pmos_row = [("dummy", dummy("p", "vdd"))] + [(name, devices[name]) for name in LOGIC_PMOS]
    groups = [(nmos_row, pmos_row)]
    for k in (1, 2, 3):
        nrow, prow = [], []
        for pattern in CELL_NMOS:
            name = pattern.format(k=k)
            nrow.append((name, find(devices, name, "n", k)))
        for pattern in CELL_PMOS:
            name = pattern.format(k=k)
            prow.append((name, find(devices, name, "p", k)))
        groups.append((nrow, prow))
    groups[-1][0].append(("dummy", dummy("n", "vss")))
    groups[-1][1].append(("dummy", dummy("p", "vdd")))

    def row_width(row, gap):
        total = 0
        for _, device in row:
            nf, _, contact = plan(device)
            total += (nf + 1) * contact + nf * device["l"] + gap
        return total

    cell_pitch = max(max(row_width(n, NMOS_GAP), row_width(p, PMOS_GAP)) for n, p in groups[1:])
    max_nmos = max(plan(d)[1] for n, _ in groups for _, d in n)
    max_pmos = max(plan(d)[1] for _, p in groups for _, d in p)

    y_nmos = 0.0
    channel_top = FIRST_TRACK + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
    y_pmos = round(channel_top + 0.6 + max_pmos, 2)
    vss_edge = y_nmos - 0.87
    vdd_edge = y_pmos + 0.87

    x_start = 3.0
    x = x_start
    for index, (nrow, prow) in enumerate(groups):
        origin = x
        xn = origin + NMOS_GAP / 2
        for _, device in nrow:
            width, _ = draw_mos(drawing, device, xn, y_nmos, "vss", vss_edge)
            xn += width + NMOS_GAP
        xp = origin + PMOS_GAP / 2
        for _, device in prow:
            width, _ = draw_mos(drawing, device, xp, y_pmos, "vdd", vdd_edge)
            xp += width + PMOS_GAP
        x = max(xn, xp) if index == 0 else origin + cell_pitch
    x_end = x + 2.0

    # nmos implant
    drawing.box("nsdm", x_start, y_nmos - 0.125, x_end - 2.0, y_nmos + max_nmos + 0.125)

    # substrate and well taps under the rails
    for y_tap, implant, edge in ((y_nmos - 1.025, "psdm", vss_edge), (y_pmos + 1.025, "nsdm", vdd_edge)):
        drawing.box("tap", 0.6, y_tap - 0.225, x_end - 0.6, y_tap + 0.225)
        drawing.box(implant, 0.475, y_tap - 0.35, x_end - 0.475, y_tap + 0.35)
        drawing.box("li", 0.72, y_tap - 0.085, x_end - 0.72, y_tap + 0.085)
        count = int((x_end - 1.8) / 0.5)
        for i in range(count + 1):
            xc = 0.9 + i * 0.5
            drawing.square("licon", xc, y_tap, 0.085)
            drawing.square("mcon", xc, y_tap, 0.085)
        drawing.box("met1", 0.3, y_tap - 0.255, x_end - 0.3, y_tap + 0.255)
    drawing.box("nwell", 0.3, y_pmos - max_pmos - 0.5, x_end - 0.3, y_pmos + 1.025 + 0.45)

    # rows of each net; the rails' extra rows shield the taps from each other
    rows = {}
    for row, nets in enumerate(TRACKS):
        for net in nets:
            rows.setdefault(net, []).append(row)

    def track(row):
        return FIRST_TRACK + row * TRACK_PITCH

    # verticals and their vias, each to the nearest row of its net
    spans = {}
    for net, xc, yc, kind in drawing.verticals:
        if net not in rows:
            sys.exit(f"net {net} has no track")
        row = min(rows[net], key=lambda r: abs(track(r) - yc))
        ty = track(row)
        if kind == "met1":
            drawing.box("met1", xc - 0.13, min(yc - 0.145, ty - 0.16), xc + 0.13, max(yc + 0.145, ty + 0.16))
            drawing.square("via", xc, ty, 0.075)
        else:
            drawing.box("met3", xc - 0.165, min(yc - 0.165, ty - 0.165), xc + 0.165, max(yc + 0.165, ty + 0.165))
            drawing.square("via2", xc, ty, 0.1)
        low, high = spans.get((net, row), (xc, xc))
        spans[(net, row)] = (min(low, xc), max(high, xc))

    # taps run the same length so each sees the same wire
    taps = [(t, rows[t][0]) for t in ("t1", "t2", "t3")]
    tap_span = (min(spans[t][0] for t in taps), max(spans[t][1] for t in taps))
    for tap in taps:
        spans[tap] = tap_span

    # rails to all their rows at the left end
    for net, x_rail, y_rail in (("vss", 1.3, vss_edge - 0.2), ("vdd", 2.0, vdd_edge + 0.2)):
        ys = [track(r) for r in rows[net]]
        drawing.box("met1", x_rail - 0.13, min(ys + [y_rail]) - 0.16, x_rail + 0.13, max(ys + [y_rail]) + 0.16)
        for row in rows[net]:
            drawing.square("via", x_rail, track(row), 0.075)
            low, high = spans.get((net, row), (x_rail, tap_span[1]))
            spans[(net, row)] = (min(low, x_rail), max(high, tap_span[1]))

    # tracks, checked for overlap on each row
    failed = False
    for row, nets in enumerate(TRACKS):
        placed = sorted((spans[(n, row)][0] - 0.3, spans[(n, row)][1] + 0.3, n) for n in nets if (n, row) in spans)
        for (a0, a1, an), (b0, b1, bn) in zip(placed, placed[1:]):
            if b0 < a1 + 0.3:
                print(f"row {row}: {an} and {bn} overlap", file=sys.stderr)
                failed = True
        for x0, x1, net in placed:
            ty = track(row)
            drawing.box("met2", x0, ty - TRACK_WIDTH / 2, x1, ty + TRACK_WIDTH / 2)
            if net in PORTS and net not in ("vdd", "vss") and row == rows[net][0]:
                drawing.label("met2", net, (x0 + x1) / 2, ty, 0.1, 0.1)
    unused = [f"{n}@{r}" for r, nets in enumerate(TRACKS) for n in nets if (n, r) not in spans]
    if unused:
        print("tracks with no connection: " + " ".join(unused), file=sys.stderr)
    if failed:
        sys.exit(1)

    drawing.label("met1", "vss", x_end / 2, y_nmos - 1.025, 0.2, 0.2)
    drawing.label("met1", "vdd", x_end / 2, y_pmos + 1.025, 0.2, 0.2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
