#!/usr/bin/env python3
"""Writes the measurement test inputs in this folder. Run it again only to change a case on purpose."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 2e-9
FIRST = 1e-9
EDGE = 100e-12
GRID = 20e-12
VDD = 1.8


def pulse(time, start, period, inverted):
    """A 50 % clock of linear 100 ps edges from start on, quiet before it."""
    phase = np.where(time < start - EDGE / 2, -1.0, (time - start + EDGE / 2) % period)
    high = np.clip(phase / EDGE, 0, 1) - np.clip((phase - period / 2) / EDGE, 0, 1)
    high = np.where(time < start - EDGE / 2, 0.0, high)
    return VDD * (1 - high if inverted else high)


def write_run(name, columns, time):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(HERE / name, table, fmt="%.6e")


def line_run(name, ratio, cycles=5, lost=None):
    """lin and t1 ... t12 of a line with delay ratio T that starts quiet; odd taps inverted. lost: a cycle
    whose t12 edge is missing."""
    delay = ratio * PERIOD
    time = np.arange(0, FIRST + (cycles + 0.5) * PERIOD, GRID)
    columns = [pulse(time, FIRST, PERIOD, False)]
    for tap in range(1, 13):
        columns.append(pulse(time, FIRST + tap * delay / 12, PERIOD, tap % 2 == 1))
    if lost is not None:
        edge = FIRST + delay + lost * PERIOD
        hold = (time > edge - EDGE) & (time < edge + PERIOD / 2 + EDGE)
        columns[12][hold] = 0.0
    write_run(name, columns, time)


def steps():
    cycles = np.arange(80)
    error = np.full(cycles.size, 3e-12)
    noise = np.random.default_rng(11).normal(0, 0.3e-12, cycles.size)
    # first order, g = 0.2, a 20 ps step at cycle 30
    first = error + noise
    first[30:] += 20e-12 * 0.8 ** np.arange(50)
    # second order, the same step with 30 % overshoot
    second = error + noise
    n = np.arange(50)
    second[30:] += 20e-12 * 0.82 ** n * (np.cos(0.55 * n) + 0.1 * np.sin(0.55 * n))
    np.savetxt(HERE / "step_first_order.txt", np.column_stack([cycles, first]), fmt=["%d", "%.6e"])
    np.savetxt(HERE / "step_second_order.txt", np.column_stack([cycles, second]), fmt=["%d", "%.6e"])


def kick_answers():
    """D - T per cycle of a DLL with a 75 MHz bias pole at 500 MHz, answering a 175 ps reference step at cycle
    10 from a start 20 ps off, with 0.3 ps of scatter and the two cycles around the step disturbed (-5 ps in
    cycle 9, +12 ps in cycle 10). One column per gain and share of the answer that arrives."""
    cycles, step, at = 48, 175e-12, 10
    ratio = math.exp(-2 * math.pi * 75e6 / 500e6)
    noise = np.random.default_rng(17).normal(0, 0.3e-12, cycles)
    columns, names = [np.arange(cycles)], []
    for share in (1.0, 0.35):
        for gain in (0.05, 0.1, 0.2, 0.3, 0.45):
            # the step enters the integrator at share of its size, the loop's own course does not
            control, bias, error = 0.0, -20e-12, 20e-12
            row = []
            for cycle in range(cycles):
                seen = error - (share * step if cycle == at else 0.0)
                control += gain * seen
                bias = ratio * bias + (1 - ratio) * control
                error = -bias
                row.append(error)
            row = 11.7e-12 + np.array(row) + noise
            row[at - 1] -= 5e-12
            row[at] += 12e-12
            columns.append(row)
            names.append(f"g{gain:g}_a{share:g}")
    np.savetxt(HERE / "kick_answers.txt", np.column_stack(columns), fmt=["%d"] + ["%.6e"] * len(names),
               header="cycle " + " ".join(names))


if __name__ == "__main__":
    line_run("taps_097.txt", 0.97)
    line_run("taps_103.txt", 1.03)
    line_run("taps_097_lost.txt", 0.97, cycles=6, lost=3)
    steps()
    kick_answers()
