#!/usr/bin/env python3
"""Bias start-up from en rising, loaded by the pump's amplifier diode and preset input."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

EN_RISE = 20e-9
STOP = 400e-9
SETTLE = 0.01
QUIET = 50e-9


def testbench(corner):
    lines = [f".param vdd={corner.vdd}", "vdd vdd 0 {vdd}", "vbias vdd_bias 0 {vdd}", "vss vss 0 0",
             f"ven en_src 0 pulse(0 {{vdd}} {EN_RISE - 20e-12:.4g} 40p 40p 1 2)", "ren en_src en 100",
             "xbias en iamp_out vcal vdd_bias vss bias", "vmeter iamp_out iamp 0"]

    # the pump as the load, idle with en low and preset low
    for name in ("up", "dn", "cpen", "preset", "reflost"):
        lines.append(f"v{name} {name} 0 0")
    for name in ("upb", "dnb"):
        lines.append(f"v{name} {name} 0 {{vdd}}")
    lines += ["vicp icp 0 0", "xcp up upb dn dnb cpen reflost preset vcal icp iamp vctrl vdd vss cp",
              "xlf vctrl vss lf"]

    # a maximum step just off a round figure, because ngspice stops on a vanishing last step after a quiet stretch
    # xmu below one half damps the trap ringing that otherwise shows in the meter current
    lines += [".options method=trap xmu=0.45", ".control", f"tran 20p {STOP:.4g} 0 0.23n",
              "wrdata bias.txt v(en) v(vcal) i(vmeter) i(vbias)", ".endc"]
    return lines


def settled(time, value, begin, final, band):
    """First time after begin from which value stays within band of final."""
    after = time >= begin
    outside = np.nonzero(np.abs(value[after] - final) > band)[0]
    if outside.size == 0:
        return float(time[after][0])
    if outside[-1] + 1 >= np.count_nonzero(after):
        raise measure.MeasureError("the value is still outside its band at the end of the run")
    return float(time[after][outside[-1] + 1])


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, _, folder = bench.setup("bias", options)
    note = functools.partial(bench.note, folder)

    deck = spice.deck(f"propel bias at {corner.name}", corner, "\n".join(testbench(corner)),
                      blocks=["bias", "cp", "lf"])
    _, _, cpu = spice.run(deck, folder, "bias")
    note(f"cpu time: {cpu:.1f} s")
    data = spice.wrdata(folder / "bias.txt", ["en", "vcal", "iamp", "supply"])
    time = data["time"]

    rise = measure.crossings(time, data["en"], corner.vdd / 2, "rise")
    if rise.size != 1:
        raise measure.MeasureError(f"en rose {rise.size} times")
    off = time < rise[0] - 1e-9
    note(f"with en low: supply {np.max(np.abs(data['supply'][off])) * 1e9:.3f} nA, "
         f"iamp {np.max(np.abs(data['iamp'][off])) * 1e9:.3f} nA, vcal {np.max(data['vcal'][off]) * 1e3:.2f} mV")

    # finals from the last stretch, which must be flat
    tail = time > STOP - QUIET
    finals = {}
    for name in ("vcal", "iamp"):
        values = data[name][tail]
        finals[name] = float(np.mean(values))
        if np.ptp(values) > SETTLE / 10 * abs(finals[name]):
            raise measure.MeasureError(f"{name} still moves by {np.ptp(values):.3g} over the last {QUIET * 1e9:.0f} ns")
    if finals["iamp"] <= 0:
        raise SystemExit("bias: iamp does not flow into the pump")
    times = {name: settled(time, data[name], rise[0], finals[name], SETTLE * abs(finals[name])) for name in finals}
    for name, when in times.items():
        note(f"{name} within {SETTLE:.0%} of {finals[name]:.4g} after {(when - rise[0]) * 1e9:.1f} ns")
    note(f"supply with en high: {-np.mean(data['supply'][tail]) * 1e6:.2f} uA")

    bench.figure("startup_ns", (max(times.values()) - rise[0]) * 1e9)
    bench.figure("vcal_v", finals["vcal"])
    bench.figure("iamp_ua", finals["iamp"] * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"bias: {error}")
