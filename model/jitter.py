"""Random jitter of the last tap, an estimate from .noise and impulse sensitivities through the loop."""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from propel import kit, measure, spice

from . import fit, loop, params

BOLTZMANN = 1.380649e-23
LOW, HIGH = 100e3, 250e6
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICKS_PER_EDGE = 10
KICK_FIRST = 5
KICK_SPAN = (-0.4, 1.4)
NOISE_POINTS = 10
EDGE_POINTS = (0.2, 0.35, 0.5, 0.65, 0.8)


class JitterError(RuntimeError):
    pass


@dataclasses.dataclass
class Sources:
    frequency: np.ndarray
    leg_n: np.ndarray
    leg_p: np.ndarray
    vbn: np.ndarray
    vbp: np.ndarray
    pump: np.ndarray
    slopes: tuple
    cpu: float


@dataclasses.dataclass
class Sensitivity:
    square: tuple
    area: tuple
    cpu: float


def section_text():
    """The section subcircuit as the decks include it, from signoff's netlist or from spice/."""
    paths = [Path(os.environ["SIGNOFF_NETLIST"])] if "SIGNOFF_NETLIST" in os.environ else []
    for path in paths + [kit.ROOT / "spice" / "section.sp"]:
        if path.exists():
            match = re.search(r"^\.subckt\s+section\b.*?^\.ends", path.read_text(), re.M | re.S | re.I)
            if match:
                return match[0]
    raise JitterError("no section subcircuit to read the starving legs from")


def legs(band, text=None):
    """Starving legs of the section's first cell that conduct in this band at mid trim, as (w, l, nf) by type.

    The driven leg is Xs1, the band legs Xb1 0 to 2 for band0, band1 and band3, and the mid code is trim3's Xr13.
    """
    text = text or section_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        size = dict(re.findall(r"\b(w|l|nf)=([\d.]+)", line.split("$")[0].lower()))
        if "w" in size and "l" in size:
            found[name] = (float(size["w"]), float(size["l"]), int(float(size.get("nf", 1))))
    chosen = {"n": [], "p": []}
    for kind in ("n", "p"):
        names = [f"xs1{kind}", f"xr1{kind}3"]
        names += [f"xb1{kind}{index}" for index, on in enumerate((band & 1, band & 2, band == 3)) if on]
        for name in names:
            if name in found:
                chosen[kind].append(found[name])
            elif not (name == f"xb1{kind}2"):
                raise JitterError(f"the section has no leg {name}")
    return chosen["n"], chosen["p"]


def run_noise(corner, p, band, vctrl, folder, log):
    """Noise densities of one cell's starving legs, of vbn and vbp, and of the pump with both switches on."""
    lines = ["vdd vdd 0 {vdd}", f"vvctrl vctrl 0 dc {vctrl:.4f} ac 1"]
    lines.append("xbias vdd iamp vcal vdd 0 bias")
    lines.append("xlinebias vctrl vdd vbn vbp icp vdd 0 linebias")
    lines.append("xcp vdd 0 vdd 0 vdd 0 0 vcal icp iamp pumpout vdd 0 cp")
    lines.append(f"vpump pumpsense 0 dc {vctrl:.4f}")
    lines.append("vpumpmeter pumpout pumpsense 0")
    lines.append("hpump pumpnoise 0 vpumpmeter 1")
    # legs at bias points across an edge, gates from noiseless copies of vbn and vbp so their own noise is apart
    lines.append("vgaten gaten 0 dc 0.5")
    lines.append("vgatep gatep 0 dc 1.0")
    lines.append("vmiddle middle 0 dc {vdd/2}")
    nmos, pmos = legs(band)
    for index, (width, length, fingers) in enumerate(nmos):
        lines.append(f"xlegn{index} legn gaten 0 0 sky130_fd_pr__nfet_01v8 L={length} W={width} nf={fingers}")
    for index, (width, length, fingers) in enumerate(pmos):
        lines.append(f"xlegp{index} legp gatep vdd vdd sky130_fd_pr__pfet_01v8 L={length} W={width} nf={fingers}")
    lines.append("vmetern middle legn 0")
    lines.append("vmeterp legp middle 0")
    lines.append("hlegn legnnoise 0 vmetern 1")
    lines.append("hlegp legpnoise 0 vmeterp 1")
    lines += [".control", "op", "let gn = v(vbn)", "let gp = v(vbp)", "alter vgaten dc = $&gn",
              "alter vgatep dc = $&gp"]
    runs = [(f"leg_{kind}_{index}", f"leg{kind}noise", share) for index, share in enumerate(EDGE_POINTS)
            for kind in ("n", "p")]
    runs += [("vbn", "vbn", None), ("vbp", "vbp", None), ("pump", "pumpnoise", None)]
    for name, node, share in runs:
        if share is not None:
            lines.append(f"alter vmiddle dc = {share * corner.vdd:.4f}")
        lines.append(f"noise v({node}) vvctrl dec {NOISE_POINTS} {LOW:.4g} 1e9")
        lines.append("setplot previous")
        lines.append(f"wrdata noise_{name}.txt onoise_spectrum")
        lines.append("destroy all")
    lines += ["ac dec 10 1e5 1e6", "wrdata gains.txt vm(vbn) vm(vbp)"]
    lines.append(".endc")
    deck = spice.deck(f"model noise at {corner.name}", corner, "\n".join(lines), blocks=["bias", "linebias", "cp"])
    _, _, cpu = spice.run(deck, folder, "noise")
    spectra = {}
    for name, _, _ in runs:
        table = np.loadtxt(folder / f"noise_{name}.txt", ndmin=2)
        if not np.all(np.isfinite(table)) or table.shape[0] < 5:
            raise JitterError(f"the noise run of {name} gave no spectrum")
        spectra[name] = (table[:, 0], table[:, 1] ** 2)

    # an edge spends about equal time at each point, so the legs' densities are averaged over them
    for kind in ("n", "p"):
        parts = [spectra.pop(f"leg_{kind}_{index}") for index in range(len(EDGE_POINTS))]
        spectra[f"leg_{kind}"] = (parts[0][0], np.mean([density for _, density in parts], axis=0))
    frequency = spectra["leg_n"][0]
    gains = np.loadtxt(folder / "gains.txt", ndmin=2)
    slopes = (float(gains[0, 1]), float(gains[0, 3]))
    if min(slopes) <= 0:
        raise JitterError("vbn or vbp does not follow vctrl in the noise run")
    log(f"noise: cpu {cpu:.1f} s, white densities at 1 GHz: leg_n {math.sqrt(spectra['leg_n'][1][-1]) * 1e12:.2f} pA/rtHz, "
        f"leg_p {math.sqrt(spectra['leg_p'][1][-1]) * 1e12:.2f} pA/rtHz, pump {math.sqrt(spectra['pump'][1][-1]) * 1e12:.2f} pA/rtHz")
    return Sources(frequency, *(np.interp(frequency, *spectra[name]) for name in ("leg_n", "leg_p", "vbn", "vbp",
                                                                                    "pump")), slopes, cpu)


def run_kicks(corner, p, band, vctrl, folder, log, fref=500e6):
    """Delay change of a middle cell for small charge kicks across its rising and falling edges, one transient."""
    period = 1 / fref
    start = fit.CELL_START
    rise = p.cell_delay(1, params.RISE, band, params.TRIM_MID, vctrl)
    fall = p.cell_delay(1, params.FALL, band, params.TRIM_MID, vctrl)
    offsets = np.linspace(*KICK_SPAN, KICKS_PER_EDGE)

    # every cell inverts, so lin falls on the input's rising edge and t2 rises on its falling edge
    lin_fall = p.cell_delay(params.END_CELL, params.FALL, band, params.TRIM_MID, vctrl)
    lin_rise = p.cell_delay(params.END_CELL, params.RISE, band, params.TRIM_MID, vctrl)
    t1_rise = p.cell_delay(0, params.RISE, band, params.TRIM_MID, vctrl)
    t1_fall = p.cell_delay(0, params.FALL, band, params.TRIM_MID, vctrl)

    # the bias nodes settle over the first few cycles after the operating point, so kicks start late and the
    # cycle after the last kick is the reference
    kicks = {"rise": [], "fall": []}
    for index, offset in enumerate(offsets):
        base = start + (index + KICK_FIRST) * period
        kicks["fall"].append(base + lin_fall + t1_rise + offset * fall)
        kicks["rise"].append(base + period / 2 + lin_rise + t1_fall + offset * rise)
    level = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in sorted(kicks["rise"] + kicks["fall"]):
        points.append(f"{time - 1e-12:.6g} 0 {time:.6g} {level:.4g} {time + KICK_WIDTH:.6g} {level:.4g} "
                      f"{time + KICK_WIDTH + 1e-12:.6g} 0")
    lines = [line for line in fit.section_bench([(0, params.TRIM_MID)], [(0, 0)])
             if not line.startswith(("vband0", "vband1", "vvctrl"))]
    lines.append(f"vvctrl vctrl 0 {vctrl:.4f}")
    lines.append(fit.pin("band0", band & 1))
    lines.append(fit.pin("band1", band >> 1 & 1))
    lines.append(f"vin in_src 0 pulse(0 {{vdd}} {start:.4g} 60p 60p {period / 2 - 60e-12:.4g} {period:.4g})")
    lines.append("rin in_src lout 100")
    lines.append(f"ikick 0 t2 pwl({' '.join(points)})")
    stop = start + (KICK_FIRST + KICKS_PER_EDGE + 1.6) * period
    lines += [".options method=trap", f".tran 5p {stop:.4g}", ".control", "run",
              "wrdata kicks.txt v(lin) v(t1) v(t2)", ".endc"]
    deck = spice.deck(f"model kicks at {corner.name}", corner, "\n".join(lines),
                      blocks=["endcell", "section", "linebias", "obuf", "obufi"])
    _, _, cpu = spice.run(deck, folder, "kicks")
    data = spice.wrdata(folder / "kicks.txt", ["lin", "t1", "t2"])
    half = corner.vdd / 2

    # t1 falls and t2 rises on a rising lin edge
    result = []
    for lin_edge, t1_edge, t2_edge in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        lin = measure.crossings(data["time"], data["lin"], half, lin_edge)
        lin = lin[lin > start]
        t1 = measure.following(lin, measure.crossings(data["time"], data["t1"], half, t1_edge))
        t2 = measure.following(t1, measure.crossings(data["time"], data["t2"], half, t2_edge))
        delay = t2 - t1
        last = KICK_FIRST + KICKS_PER_EDGE
        if delay.size <= last or not np.all(np.isfinite(delay[:last + 1])):
            raise JitterError(f"the kick run lost {t2_edge} edges of t2")
        kicked = slice(KICK_FIRST, last)
        change = delay[kicked] - delay[last]
        sensitivity = change / KICK_CHARGE
        # the unkicked cell ahead shows how far the bias still drifts over the kicks
        drift = abs(t1[last] - lin[last] - (t1[KICK_FIRST] - lin[KICK_FIRST]))

        # each kick's place on its edge, from the edge as it ran
        tau = np.asarray(kicks[t2_edge]) - t1[kicked]
        cell = float(np.mean(delay[kicked]))
        if tau.min() > 0 or tau.max() < cell:
            raise JitterError(f"the kicks on {t2_edge} edges span {tau.min() * 1e12:.0f} to {tau.max() * 1e12:.0f} ps "
                              f"of a {cell * 1e12:.0f} ps edge, so they miss part of it")
        order = np.argsort(tau)
        tau, sensitivity = tau[order], sensitivity[order]
        result.append((float(np.trapezoid(sensitivity ** 2, tau)), float(abs(np.trapezoid(sensitivity, tau)))))
        log(f"kicks on {t2_edge} edges at {np.round(tau * 1e12).astype(int).tolist()} ps: delay change "
            f"{np.round(change[order] * 1e12, 2).tolist()} ps for {KICK_CHARGE * 1e15:g} fC, the cell ahead "
            f"drifts {drift * 1e12:.2f} ps over the kicks")
    log(f"kicks: cpu {cpu:.1f} s")
    return Sensitivity((result[0][0], result[1][0]), (result[0][1], result[1][1]), cpu)


def spectrum(p, fref, band, trims, sources, kicks, temperature):
    """One-sided jitter density (s^2/Hz) of the last tap by source, on the sources' frequency grid."""
    frequency = sources.frequency
    vctrl = loop.lock_vctrl(p, fref, band, trims)
    transfer = loop.transfer(p, fref, band, trims, frequency)
    passed = np.abs(1 - transfer) ** 2
    shaped = np.abs(transfer) ** 2

    # line cells: white part folded into the band below fref/2, flicker through the mean sensitivity
    line = np.zeros_like(frequency)
    for density, edge in ((sources.leg_n, 1), (sources.leg_p, 0)):
        white = density[-1]
        variance = white / 2 * kicks.square[edge]
        flicker = np.clip(density - white, 0, None) * kicks.area[edge] ** 2
        # six cells make each edge of the twelve, plus cell0 ahead of lin
        line += 6.5 * (2 * variance / fref + flicker)
    line_out = passed * line

    # bias path: each node moves the half of the delay that its legs set
    gain = abs(p.gain(band, trims, vctrl))
    slope_n, slope_p = sources.slopes
    bias = (gain / 2 / slope_n) ** 2 * sources.vbn + (gain / 2 / slope_p) ** 2 * sources.vbp
    bias_out = passed * bias

    # pump noise over the reset pulse, and kT/C of the mim, as errors at the PFD
    current = (p.pump_up(vctrl, band) + p.pump_down(vctrl, band)) / 2
    charge = sources.pump[-1] * p.reset_pulse
    pump = 2 * (charge / current ** 2) / fref * np.ones_like(frequency)
    ktc = BOLTZMANN * (273.15 + temperature) / p.capacitance(band) * gain ** 2 * 2 / fref * np.ones_like(frequency)
    control_out = shaped * (pump + ktc)
    return {"line cells": line_out, "bias path": bias_out, "pump and mim": control_out}


def integrate(frequency, density, low=LOW, high=HIGH):
    inside = (frequency >= low) & (frequency <= high)
    grid = np.geomspace(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-60))))
    if not inside.any():
        raise JitterError("the noise spectrum does not cover 100 kHz to 250 MHz")
    return float(math.sqrt(np.trapezoid(values, grid)))


def plot(frequency, parts, fref, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    # the loop samples at fref, so offsets above the band integrated are left off
    shown = frequency <= HIGH
    for name, density in parts.items():
        # phase noise of the tap in dBc/Hz from its jitter density
        phase = 10 * np.log10(np.maximum((2 * math.pi * fref) ** 2 * density / 2, 1e-30))
        axes.semilogx(frequency[shown], phase[shown], label=name)
    axes.set_title(f"{fref / 1e6:g} MHz, model estimate", fontsize=8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
