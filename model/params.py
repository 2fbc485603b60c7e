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
            "capacitance", "reset_pulse", "bias_pole", "guard")
GUARD_WATCHES = ("pulse", "reference")
RISE, FALL = 0, 1
END_CELL = 3


class ParameterError(ValueError):
    pass


def _finite(value, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a table of numbers: {error}") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not a finite number")
    return array


def _positive(value, name):
    array = _finite(value, name)
    if np.any(array <= 0):
        raise ParameterError(f"{name} must be positive")
    return array


def _band(band):
    if not 0 <= band < BANDS:
        raise ParameterError(f"there is no band {band}")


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

        # a fit for the loop alone leaves the bands it did not fit empty
        self.bands = tuple(int(band) for band in table.get("bands", range(BANDS)))
        if not self.bands or any(band not in range(BANDS) for band in self.bands) or \
                len(set(self.bands)) != len(self.bands):
            raise ParameterError(f"bands {self.bands} are not distinct bands of 0 to {BANDS - 1}")
        for key in ("cell_law", "trim_weight", "ring_ratio"):
            if len(table[key]) != BANDS:
                raise ParameterError(f"{key} must hold one entry a band, empty for a band not fitted")
        self._law = np.full((BANDS, CELLS + 1, 2, 2), np.nan)
        self._weight = np.full((BANDS, 4), np.nan)
        self._ratio = np.full(BANDS, np.nan)
        for band in self.bands:
            law = _finite(table["cell_law"][band], f"cell_law of band {band}")
            if law.shape != (CELLS + 1, 2, 2):
                raise ParameterError(f"cell_law must be positions x edges x (a, b) a band, not {law.shape}")
            weight = _finite(table["trim_weight"][band], f"trim_weight of band {band}")
            if weight.shape != (4,) or np.any(weight <= 0):
                raise ParameterError("trim_weight must hold four positive bit weights a band")
            self._law[band], self._weight[band] = law, weight
            self._ratio[band] = float(_positive(table["ring_ratio"][band], f"ring_ratio of band {band}"))
        self._band_rings = None
        if len(self.bands) < BANDS:
            if "band_rings" not in table:
                raise ParameterError("a fit of some bands must give the code-8 ring period of every band")
            self._band_rings = _positive(table["band_rings"], "band_rings")
            if self._band_rings.shape != (BANDS,):
                raise ParameterError("band_rings must hold one period a band")

        pump = table["pump"]
        self._pump_v = _finite(pump["vctrl"], "pump vctrl")
        self._pump_up = _finite(pump["up"], "pump up")
        self._pump_down = _finite(pump["down"], "pump down")
        # one row a band, or a single row for a pump that ignores the band
        for name in ("_pump_up", "_pump_down"):
            rows = getattr(self, name)
            if rows.ndim == 1:
                setattr(self, name, np.tile(rows, (BANDS, 1)))
            elif rows.ndim != 2 or rows.shape[0] != BANDS:
                raise ParameterError(f"pump {name[6:]} must hold one row, or one row a band, not shape {rows.shape}")
        if self._pump_v.ndim != 1 or not self._pump_up.shape == self._pump_down.shape == (BANDS,) + self._pump_v.shape:
            raise ParameterError("pump tables differ in length")

        # one value a band for a filter switched with the band, or a single value for one that ignores it
        capacitance = _positive(table["capacitance"], "capacitance")
        if capacitance.ndim == 0:
            capacitance = np.full(BANDS, float(capacitance))
        elif capacitance.shape != (BANDS,):
            raise ParameterError(f"capacitance must hold one value, or one value a band, not shape "
                                 f"{capacitance.shape}")
        self._capacitance = capacitance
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
        # start-up times and the window monitor are not fitted for the loop alone, and a table without the
        # monitor leaves vctrl_low and vctrl_high undefined, so a user of them fails on the missing name
        self.startup_bias = self.startup_linebias = self.startup_preset = None
        if "startup" in table:
            startup = table["startup"]
            self.startup_bias = float(_positive(startup["bias"], "bias start-up"))
            self.startup_linebias = float(_positive(startup["linebias"], "linebias start-up"))
            self.startup_preset = float(_positive(startup["preset"], "preset settling"))
        if "monitor" in table:
            self.vctrl_low = float(_positive(table["monitor"]["low"], "window monitor's low threshold"))
            self.vctrl_high = float(_positive(table["monitor"]["high"], "window monitor's high threshold"))
            if not self.vctrl_low < self.vctrl_high < self.vdd:
                raise ParameterError(f"the window monitor's thresholds {self.vctrl_low} and {self.vctrl_high} V "
                                     "are not in order inside the supply")

        # current and its delay a vctrl grid, so the loop's inner steps are a table look-up
        self._grid = np.linspace(0.0, self.vdd, 721)
        self._grid_step = self._grid[1] - self._grid[0]
        current = np.interp(self._grid, self._replica_v, self._replica_i)
        self._inverse_current = 1.0 / current
        law = self._law[list(self.bands)]
        if np.any(law[..., 0] * self._inverse_current.min() + law[..., 1] <= 0) or \
                np.any(law[..., 0] * self._inverse_current.max() + law[..., 1] <= 0):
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

    def fitted(self, band):
        _band(band)
        if band not in self.bands:
            raise ParameterError(f"band {band} was not fitted (this fit holds band {', '.join(map(str, self.bands))})")

    # building blocks
    def replica_current(self, vctrl):
        return float(np.interp(vctrl, self._replica_v, self._replica_i))

    def pump_up(self, vctrl, band):
        _band(band)
        return float(np.interp(vctrl, self._pump_v, self._pump_up[band]))

    def pump_down(self, vctrl, band):
        _band(band)
        return float(np.interp(vctrl, self._pump_v, self._pump_down[band]))

    def capacitance(self, band):
        """Capacitance (F) on vctrl in this band."""
        _band(band)
        return float(self._capacitance[band])

    def trim_factor(self, band, trim):
        """Delay at this trim code over the delay at code 8."""
        if not 0 <= trim < TRIM_CODES:
            raise ParameterError(f"trim code {trim} is outside 0 to 15")
        self.fitted(band)
        weights = self._weight[band]
        conductance = 1 + sum(weights[bit] for bit in range(4) if trim >> bit & 1)
        return (1 + weights[3]) / conductance

    def cell_delay(self, position, edge, band, trim, vctrl, section=None):
        """Delay (s) of a cell whose output makes this edge (RISE or FALL), at a bias that follows vctrl."""
        self.fitted(band)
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
        self.fitted(band)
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
        """Period (s) of one section ringing alone. A band not fitted gives only its measured code-8 ring at vcal."""
        if band not in self.bands and self._band_rings is not None and 0 <= band < BANDS and trim == TRIM_MID \
                and vctrl == self.vcal:
            return float(self._band_rings[band]) * (1 + self.skew[section])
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

    def line_parts(self, band, trims, vctrl, edge=RISE):
        """The line delay split as (sum of a / I, sum of b) over its twelve cells (s), trims and skews applied."""
        self.fitted(band)
        inverse = float(np.interp(vctrl, self._grid, self._inverse_current))
        current_part = fixed_part = 0.0
        for tap in range(1, 13):
            section, position = divmod(tap - 1, CELLS)
            out = FALL if (tap % 2 == 1) == (edge == RISE) else RISE
            a, b = self._law[band, position, out]
            factor = self.trim_factor(band, trims[section]) * (1 + self.skew[section])
            current_part += a * inverse * factor
            fixed_part += b * factor
        return current_part, fixed_part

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
