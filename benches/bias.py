#!/usr/bin/env python3
"""Start-up from bias_en of vcal, the pump's amplifier current, linebias loaded by the line, and the pump's
mirrors, with vctrl held on the loop filter as it is kept through standby."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, pump, spice, startup  # noqa: E402

EN_RISE = 10e-9
STOP = 140e-9
QUIET = 30e-9
SETTLE = 0.01
VCTRL_KEPT = 0.85
BANDS = (0, 3)
SPICE = kit.ROOT / "spice"

# traces timed from bias_en, with the floor of their band for those that settle near zero
VOLTAGES = {"vcal": "v(vcal)", "vbn": "v(vbn)", "vbp": "v(vbp)", "sinkgate": "v(xcp.sinkgate)",
            "srcgate": "v(xcp.srcgate)", "vcp": "v(xcp.vcp)"}
CURRENTS = {"iamp": "i(viamp)", "icp": "i(vicp)"}


def pin(name, level):
    return [f"v{name} {name}_src 0 {'{vdd}' if level else 0}", f"r{name} {name}_src {name} 100"]


def line_nodes():
    """Connections of the line with lout quiet, band pins, trims at mid code and no ring."""
    nodes = {"lout": "lout", "lin": "lin", "vctrl": "vctrl", "en": "bias_en", "vbn": "vbn", "vbp": "vbp",
             "icp": "icp_line", "vdd": "vdd_line", "vss": "0", "ringclk": "ringclk"}
    nodes.update({f"t{tap}": f"t{tap}" for tap in range(1, 14)})
    nodes.update({f"ring{section}": "ringoff" for section in range(4)})
    nodes.update({f"rout{section}": f"rout{section}" for section in range(4)})
    nodes.update({f"band{bit}": f"band{bit}" for bit in range(2)})
    for section in range(4):
        for bit in range(4):
            nodes[f"s{section}trim{bit}"] = "trimhigh" if bit == 3 else "trimlow"
    return nodes


def testbench(corner, band):
    lines = [f".param vdd={corner.vdd}", "vloop vdd_loop 0 {vdd}", "vline vdd_line 0 {vdd}",
             f"ven bias_en_src 0 pulse(0 {{vdd}} {EN_RISE - 20e-12:.4g} 40p 40p 1 2)", "ren bias_en_src bias_en 100",
             "xbias bias_en iamp_out vcal vdd_loop 0 bias", "viamp iamp_out iamp 0"]

    # line with its bias, quiet
    lines += pin("lout", 0) + pin("ringoff", 0) + pin("trimhigh", 1) + pin("trimlow", 0)
    lines += pin("band0", band & 1) + pin("band1", band & 2)
    lines.append(pump.instance("xline", SPICE / "line.sp", "line", line_nodes()))
    lines.append("vicp icp_line icp 0")

    # pump idle, as it is before preset
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("cpen", 0), ("preset", 0), ("reflost", 0)):
        lines += pin(name, level)
    lines += ["xcp up upb dn dnb cpen reflost preset vcal icp iamp vctrl vdd_loop 0 cp",
              "xlf vctrl band0 band1 vdd_loop 0 lf", f".ic v(vctrl)={VCTRL_KEPT}"]

    # a maximum step just off a round figure, because ngspice stops on a vanishing last step after a quiet stretch
    saved = " ".join(list(VOLTAGES.values()) + list(CURRENTS.values()))
    lines += [".options method=trap xmu=0.45", ".control", f"tran 20p {STOP:.4g} 0 0.23n",
              f"wrdata bias.txt v(bias_en) v(vctrl) {saved} i(vloop) i(vline)", ".endc"]
    return lines


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, _, folder = bench.setup("bias", options)
    note = functools.partial(bench.note, folder)

    # band 0 for the pump's figures, band 3 too because the slowest rates keep it and its legs load the rails most
    worst, total, figures = None, 0.0, {}
    for band in BANDS:
        run = folder / f"band{band}"
        body = [f".include {SPICE / 'line.sp'}"] + testbench(corner, band)
        deck = spice.deck(f"propel bias start-up at {corner.name} in band {band}", corner, "\n".join(body),
                          blocks=["bias", "cp", "lf", "linebias", "section", "endcell"])
        _, _, cpu = spice.run(deck, run, "bias")
        total += cpu
        note(f"band {band}: cpu time {cpu:.1f} s")
        names = ["bias_en", "vctrl"] + list(VOLTAGES) + list(CURRENTS) + ["loop", "line"]
        data = spice.wrdata(run / "bias.txt", names)
        time = data["time"]

        enable = startup.enable_time(time, data["bias_en"], corner.vdd / 2)

        # the enable's edge couples into icp before its mid-supply crossing, so off is read at its foot
        edge = startup.enable_time(time, data["bias_en"], 0.1 * corner.vdd)
        off = time < enable - 1e-9
        note(f"band {band}, with bias_en low: loop supply {np.max(np.abs(data['loop'][off])) * 1e9:.2f} nA, "
             f"line supply {np.max(np.abs(data['line'][off])) * 1e9:.2f} nA")
        traces = {name: data[name] for name in VOLTAGES}
        traces.update({name: (data[name], 0.1e-6) for name in CURRENTS})
        taken, slowest, found = startup.startup(time, traces, enable, QUIET, SETTLE, off=edge)
        for name, (settled, final) in found.items():
            unit, scale = ("uA", 1e6) if name in CURRENTS else ("V", 1)
            note(f"band {band}, {name}: within {SETTLE:.0%} of {final * scale:.4g} {unit} after {settled * 1e9:.1f} ns")
        if found["iamp"][1] <= 0 or found["icp"][1] <= 0:
            raise SystemExit(f"bias: iamp or icp does not flow into the pump in band {band}")
        drift = np.ptp(data["vctrl"][time > enable])
        note(f"band {band}: vctrl held at {VCTRL_KEPT} V moved {drift * 1e3:.2f} mV over the run")
        tail = time > time[-1] - QUIET
        note(f"band {band}: supplies settled: loop {-np.mean(data['loop'][tail]) * 1e6:.1f} uA, "
             f"line {-np.mean(data['line'][tail]) * 1e6:.1f} uA with the line quiet, slowest trace {slowest}, "
             f"start-up {taken * 1e9:.1f} ns")
        worst = taken if worst is None else max(worst, taken)
        if band == BANDS[0]:
            figures = found

    bench.figure("startup_ns", worst * 1e9)
    bench.figure("vcal_v", figures["vcal"][1])
    bench.figure("iamp_ua", figures["iamp"][1] * 1e6)
    bench.figure("icp_ua", figures["icp"][1] * 1e6)
    bench.figure("cpu_s", total)

if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"bias: {error}")
