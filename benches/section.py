#!/usr/bin/env python3
"""Ring of the drawn section closed on itself in band 3 at the top of the control window, trims at mid code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

VCTRL_TOP = 1.2
BAND = 3
RING_START = 0.1e-9
SETTLE_EDGES = 4
STOP = 20e-9
STEP = 5e-12
SPICE = kit.ROOT / "spice"


def testbench(corner):
    lines = ["vdd vdd 0 {vdd}", f"vctrl vctrl 0 {VCTRL_TOP}", "xbias vctrl vdd vbn vbp icp vdd 0 linebias",
             "vicp icp icpd 0",
             "xcpd icpd icpd 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58",
             f"vring ring 0 pulse(0 {{vdd}} {RING_START:.4g} 50p 50p 1 2)",
             f"vband0 band0 0 {'{vdd}' if BAND & 1 else 0}", f"vband1 band1 0 {'{vdd}' if BAND & 2 else 0}",
             "vtrimhigh trimhigh 0 {vdd}", "vin in 0 0",
             "xdut in t1 t2 t3 ring 0 rout band0 band1 0 0 0 trimhigh vbn vbp vdd 0 section"]

    # the next section is held while this one rings, as in the line
    lines.append("xnext t3 u1 u2 u3 0 ring urout band0 band1 0 0 0 trimhigh vbn vbp vdd 0 section")

    # phase buffers with the lanes' load, alternating as along the line
    for tap in (1, 2, 3):
        kind = "obufi" if tap % 2 else "obuf"
        lines += [f"xbuf{tap} t{tap} vdd p{tap} vdd 0 {kind}", f"cload{tap} p{tap} 0 50f"]

    lines += [".options method=trap", ".control", f"tran {STEP:.3g} {STOP:.4g}", "wrdata ring.txt v(t1)", ".endc"]
    return lines


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, _, folder = bench.setup("section", options)

    # linebias and the buffers are schematics here, the section is the drawn one under signoff
    body = [f".param vdd={corner.vdd}", f".include {SPICE / 'linebias.sp'}", f".include {SPICE / 'obuf.sp'}",
            f".include {SPICE / 'obufi.sp'}"] + testbench(corner)
    deck = spice.deck(f"propel section ring at {corner.name}", corner, "\n".join(body), blocks=["section"])
    spice.run(deck, folder, "ring")
    data = spice.wrdata(folder / "ring.txt", ["t1"])

    edges = measure.crossings(data["time"], data["t1"], corner.vdd / 2, "rise")
    edges = edges[edges > RING_START][SETTLE_EDGES:]
    if edges.size < 4:
        raise SystemExit(f"section: the ring gave only {edges.size} edges after settling")
    bench.figure("ring_high_mhz", (edges.size - 1) / (edges[-1] - edges[0]) / 1e6)


if __name__ == "__main__":
    bench.run("section", main, figures=["ring_high_mhz"])
