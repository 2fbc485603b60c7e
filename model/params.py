"""The edge model's parameters at one corner."""

import copy
import json
import math
from pathlib import Path

import numpy as np

TYPICAL = Path(__file__).resolve().parent / "typical.json"
SECTIONS = 4
CELLS = 3
BANDS = 4
TRIM_CODES = 16
TRIM_MID = 8
REQUIRED = ("corner", "vcal", "window", "replica", "cell_law", "trim_weight", "ring_ratio", "pump",
            "capacitance", "reset_pulse", "bias_pole", "startup", "guard")
GUARD_WATCHES = ("pulse", "reference")
RISE, FALL = 0, 1
END_CELL = 3


class ParameterError(ValueError):
    pass


def _finite(value, name):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not a finite number")
    return array


def _positive(value, name):
    array = _finite(value, name)
    if np.any(array <= 0):
        raise ParameterError(f"{name} must be positive")
    return array


class Parameters:
    """Cell delays, ring periods, pump and start-up of the IP at one corner."""

    def __init__(self, table, skew=None):
        if not isinstance(table, dict):
            raise ParameterError("parameters must be a table of named values")
        missing = [key for key in REQUIRED if key not in table]
        if missing:
            raise ParameterError(f"parameters lack {', '.join(missing)}")
        self.table = table
        try:
            self._load(table)
        except (TypeError, KeyError, IndexError) as error:
            raise ParameterError(f"parameters are malformed: {error!r}") from error
        self.skew = list(skew) if skew is not None else [0.0] * SECTIONS

    def _load(self, table):
        corner = table["corner"]
        self.corner = corner["name"]
        self.vdd = float(_positive(corner["vdd"], "vdd"))
        self.vcal = float(_positive(table["vcal"], "vcal"))
        self.window = tuple(float(v) for v in _finite(table["window"], "window"))
        if not 0 < self.window[0] < self.vcal < self.window[1] < self.vdd:
            raise ParameterError(f"vcal {self.vcal} V lies outside the control window {self.window}")

        self._replica_v = _finite(table["replica"]["vctrl"], "replica vctrl")
        self._replica_i = _positive(table["replica"]["current"], "replica current")
        if self._replica_v.shape != self._replica_i.shape or np.any(np.diff(self._replica_v) <= 0):
            raise ParameterError("the replica current must be a table over rising vctrl")

        self._law = _finite(table["cell_law"], "cell_law")
        if self._law.shape != (BANDS, CELLS + 1, 2, 2):
            raise ParameterError(f"cell_law must be bands x positions x edges x (a, b), not {self._law.shape}")
        self._weight = _finite(table["trim_weight"], "trim_weight")
        if self._weight.shape != (BANDS, 4) or np.any(self._weight <= 0):
            raise ParameterError("trim_weight must hold four positive bit weights a band")
        self._ratio = _positive(table["ring_ratio"], "ring_ratio")
        if self._ratio.shape != (BANDS,):
            raise ParameterError("ring_ratio must hold one ratio a band")

        pump = table["pump"]
        self._pump_v = _finite(pump["vctrl"], "pump vctrl")
        self._pump_up = _finite(pump["up"], "pump up")
        self._pump_down = _finite(pump["down"], "pump down")
        if not self._pump_v.shape == self._pump_up.shape == self._pump_down.shape:
            raise ParameterError("pump tables differ in length")

        self.capacitance = float(_positive(table["capacitance"], "capacitance"))
        self.reset_pulse = float(_positive(table["reset_pulse"], "reset_pulse"))
        self.bias_pole = float(_positive(table["bias_pole"], "bias_pole"))
        guard = table["guard"]
        self.guard_delay = float(_positive(guard["delay"], "guard delay"))
        self.guard_watch = guard["watch"]
        self.guard_clear = guard["clear"]
        if self.guard_watch not in GUARD_WATCHES:
            raise ParameterError(f"the guard watches {self.guard_watch!r}, not one of {', '.join(GUARD_WATCHES)}")
        if not isinstance(self.guard_clear, str) or not self.guard_clear:
            raise ParameterError("the guard's clear must name the enable that holds reflost low")
        startup = table["startup"]
        self.startup_bias = float(_positive(startup["bias"], "bias start-up"))
        self.startup_linebias = float(_positive(startup["linebias"], "linebias start-up"))
        self.startup_preset = float(_positive(startup["preset"], "preset settling"))

        # current and its delay a vctrl grid, so the loop's inner steps are a table look-up
        self._grid = np.linspace(0.0, self.vdd, 721)
        self._grid_step = self._grid[1] - self._grid[0]
        current = np.interp(self._grid, self._replica_v, self._replica_i)
        self._inverse_current = 1.0 / current
        if np.any(self._law[..., 0] * self._inverse_current.min() + self._law[..., 1] <= 0) or \
                np.any(self._law[..., 0] * self._inverse_current.max() + self._law[..., 1] <= 0):
            raise ParameterError("a cell delay law gives a delay that is not positive inside 0 to vdd")

    def copy(self):
        return Parameters(copy.deepcopy(self.table), self.skew)

    def skewed(self, section, fraction):
        """A copy with one section's delay longer by fraction, in the line and in its ring."""
        if not 0 <= section < SECTIONS:
            raise ParameterError(f"there is no section {section}")
        result = self.copy()
        result.skew[section] += float(fraction)
        return result

    # building blocks
    def replica_current(self, vctrl):
        return float(np.interp(vctrl, self._replica_v, self._replica_i))

    def pump_up(self, vctrl):
        return float(np.interp(vctrl, self._pump_v, self._pump_up))

    def pump_down(self, vctrl):
        return float(np.interp(vctrl, self._pump_v, self._pump_down))

    def trim_factor(self, band, trim):
        """Delay at this trim code over the delay at code 8."""
        if not 0 <= trim < TRIM_CODES:
            raise ParameterError(f"trim code {trim} is outside 0 to 15")
        weights = self._weight[band]
        conductance = 1 + sum(weights[bit] for bit in range(4) if trim >> bit & 1)
        return (1 + weights[3]) / conductance

    def cell_delay(self, position, edge, band, trim, vctrl, section=None):
        """Delay (s) of a cell whose output makes this edge (RISE or FALL), at a bias that follows vctrl."""
        if not 0 <= band < BANDS:
            raise ParameterError(f"there is no band {band}")
        a, b = self._law[band, position, edge]
        inverse = float(np.interp(vctrl, self._grid, self._inverse_current))
        delay = a * inverse + b
        if position != END_CELL:
            delay *= self.trim_factor(band, trim)
        if section is not None:
            delay *= 1 + self.skew[section]
        return delay

    def cell_table(self, band, trims):
        """Delay of every cell of the running line on the vctrl grid: cell0, 12 line cells, cell13, by edge.

        Returns an array [14, 2, grid] and the grid, so a run looks delays up by index.
        """
        table = np.empty((14, 2, self._grid.size))
        for edge in (RISE, FALL):
            a, b = self._law[band, END_CELL, edge]
            table[0, edge] = table[13, edge] = a * self._inverse_current + b
        for section in range(SECTIONS):
            factor = self.trim_factor(band, trims[section]) * (1 + self.skew[section])
            for position in range(CELLS):
                for edge in (RISE, FALL):
                    a, b = self._law[band, position, edge]
                    table[1 + 3 * section + position, edge] = (a * self._inverse_current + b) * factor
        return table, self._grid

    # figures of the line
    def section_delay(self, section, band, trim, vctrl):
        """Delay of one section in the running line, the mean of its rising and falling passes (s)."""
        total = sum(self.cell_delay(position, edge, band, trim, vctrl, section)
                    for position in range(CELLS) for edge in (RISE, FALL))
        return total / 2

    def ring_period(self, section, band, trim, vctrl):
        """Period (s) of one section ringing alone."""
        return float(self._ratio[band]) * 2 * self.section_delay(section, band, trim, vctrl)

    def line_delay(self, band, trims, vctrl, edge=RISE):
        """t12 - lin (s) for a lin edge that rises (edge RISE) or falls, vctrl held."""
        total = 0.0
        for tap in range(1, 13):
            section, position = divmod(tap - 1, CELLS)
            rising_lin = edge == RISE
            # odd taps invert the lin edge
            out = FALL if (tap % 2 == 1) == rising_lin else RISE
            total += self.cell_delay(position, out, band, trims[section], vctrl, section)
        return total

    def gain(self, band, trims, vctrl, step=0.01):
        """dD/dvctrl (s/V) of the whole line."""
        return (self.line_delay(band, trims, vctrl + step) - self.line_delay(band, trims, vctrl - step)) / (2 * step)


def load(path):
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(table, dict) or next(iter(table), None) != "generated":
        raise ParameterError(f"{path} must begin with the key 'generated' naming its generator")
    return Parameters(table)


def typical():
    return load(TYPICAL)


def is_finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
