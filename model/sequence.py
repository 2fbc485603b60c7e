"""The logic's start, lock and recovery sequence, driving the plant one clk8 cycle at a time."""

import dataclasses
import math

import numpy as np

from . import calibrate, params, plant

LOCK_CYCLES = 32
LOST_CYCLES = 4
MAX_RESTARTS = 3
PRESET_CYCLES = 1
LOCK_TIMEOUT = 128
SETTLE_DEFAULT = 5
DIV8_RELEASE = 2
FIRST_CLK8 = 8
SYNC_CYCLES = 2
LOCK_TOLERANCE = 20e-12


@dataclasses.dataclass
class Outcome:
    cycles: int
    error: np.ndarray
    locked: bool
    restarts: int
    calibrations: int
    settle_cycles: int


def settle_cycles(p, fref_hz):
    """clk8 cycles that cover the measured start-up of bias, vcal and linebias, and never fewer than the logic's
    reset value."""
    needed = math.ceil(max(p.startup_bias, p.startup_linebias) * fref_hz / plant.DIVIDE)
    return max(needed, SETTLE_DEFAULT)


def preset_cycles(p, fref_hz):
    return max(PRESET_CYCLES, math.ceil(p.startup_preset * fref_hz / plant.DIVIDE))


class Logic:
    """Bias, Preset, Lock and recovery as the logic runs them, calibration by the model's rule."""

    def __init__(self, p, fref_hz, band, trims, settle=None, preset=None, timeout=LOCK_TIMEOUT):
        self.p = p
        self.fref = fref_hz
        self.band, self.trims = band, list(trims)
        self.settle = settle if settle is not None else settle_cycles(p, fref_hz)
        self.preset_count = preset if preset is not None else preset_cycles(p, fref_hz)
        self.timeout = timeout
        self.state = "Bias"
        self.wait = 1
        self.restarts = 0
        self.calibrations = 0
        self.need_cal = False
        self.first_cycle = False
        self.good = self.bad = self.timer = 0
        self.locked = False
        self.outputs = self._outputs(awake=True, preset=False, lock=False, running=False, fld_rst=False)

    def _outputs(self, awake, preset, lock, running, fld_rst):
        return {"band": self.band, "trim": list(self.trims), "ring": [0] * params.SECTIONS, "cnt_en": 0,
                "cnt_rst": 1, "line_en": int(lock), "pfd_en": int(lock), "fld_en": int(lock),
                "fld_rst": int(fld_rst), "cp_en": int(running), "preset": int(preset), "bias_en": int(awake),
                "obuf_en": int(awake), "stop": 0}

    def edge(self, sensed):
        """One clk8 edge: next state from what the plant showed, then the registered outputs."""
        state = self.state
        next_state = state
        fld_rst = self.outputs["fld_rst"]
        if state == "Bias":
            if self.wait >= self.settle:
                next_state, self.wait = "Preset", 1
            else:
                self.wait += 1
        elif state == "Preset":
            if self.wait >= self.preset_count:
                if self.need_cal:
                    self.band, self.trims, _ = calibrate.calibrate(self.p, self.fref)
                    self.calibrations += 1
                    self.need_cal = False
                    self.restarts = 0
                next_state = "Lock"
                self.good = self.bad = self.timer = 0
            else:
                self.wait += 1
        elif state == "Lock":
            read = not self.first_cycle and not fld_rst
            locked = self.locked
            if read:
                if sensed["early"] or sensed["late"]:
                    self.good = 0
                    self.bad = self.bad if self.bad >= LOST_CYCLES else self.bad + 2
                    if locked and self.bad >= LOST_CYCLES:
                        locked, self.timer = False, 0
                else:
                    self.bad = 0
                    self.good = self.good if self.good >= LOCK_CYCLES else self.good + 2
                    if self.good >= LOCK_CYCLES:
                        locked = True
            if not locked:
                self.timer += 1
            if locked and not self.locked:
                self.restarts = 0
            fail = sensed["reflost"] or (read and (sensed["fl_fast"] or sensed["fl_slow"])) or \
                (not locked and self.timer - 1 >= self.timeout)
            self.locked = locked
            if fail:
                next_state, self.wait, self.locked = "Preset", 1, False
                if self.restarts == MAX_RESTARTS:
                    self.need_cal, self.restarts = True, 0
                else:
                    self.restarts += 1

        running = next_state == "Lock" and state == "Lock"
        clear = running and (self.first_cycle or not fld_rst)
        self.first_cycle = next_state == "Lock" and state != "Lock"
        self.state = next_state
        self.outputs = self._outputs(awake=True, preset=next_state == "Preset", lock=next_state == "Lock",
                                     running=running, fld_rst=clear)
        return self.outputs


def run(p, fref_hz, band, trims, vctrl, start="wake", clk8_cycles=400, settle=None, stop_after_lock=8, seed=1):
    """Run the logic and the plant from a wake (bias off, codes kept) or straight into Lock from a start code.

    Returns D - T per reference cycle, counted from the falling sleep for a wake.
    """
    plant_model = plant.Plant(p, fref_hz, seed=seed)
    plant_model.keep_history = True
    plant_model.engine.set_vctrl(0.0, vctrl)
    plant_model.engine.bias = vctrl
    logic = Logic(p, fref_hz, band, trims, settle=settle)
    period = 1 / fref_hz
    lead = 0
    if start == "wake":
        # div8 release, the first clk8 edge and the sleep synchroniser pass before bias_en rises
        lead = DIV8_RELEASE + FIRST_CLK8 + SYNC_CYCLES * plant.DIVIDE
        plant_model.engine.cycle = lead
        plant_model.time = lead * period
    elif start == "lock":
        logic.state, logic.wait = "Preset", logic.preset_count
        logic.outputs = logic._outputs(awake=True, preset=False, lock=False, running=False, fld_rst=False)
        plant_model.bias_on_since = -1.0
    else:
        raise ValueError(f"start is wake or lock, not {start!r}")

    if start == "lock":
        # straight into Lock with the start code's vctrl, as if preset had been skipped
        logic.state = "Lock"
        logic.first_cycle = True
        logic.outputs = logic._outputs(awake=True, preset=False, lock=True, running=False, fld_rst=False)

    inputs = logic.outputs
    locked_for = 0
    for _ in range(clk8_cycles):
        sensed = plant_model.clock8(inputs)
        inputs = logic.edge(sensed)
        if logic.locked:
            locked_for += 1
            if stop_after_lock and locked_for >= stop_after_lock:
                break
        else:
            locked_for = 0
    engine = plant_model.engine
    error = np.array([engine.line_delay(cycle) - period for cycle in range(engine.cycle)])
    return Outcome(engine.cycle, error, logic.locked, logic.restarts, logic.calibrations, logic.settle)


def settled_cycle(error, tolerance=LOCK_TOLERANCE):
    """First cycle from which every later measured D - T stays within tolerance (None if it never does)."""
    inside = np.abs(error) <= tolerance
    measured = np.isfinite(error)
    bad = np.nonzero(measured & ~inside)[0]
    good = np.nonzero(measured & inside)[0]
    if good.size == 0:
        return None
    start = bad[-1] + 1 if bad.size else good[0]
    if start > good[-1]:
        return None
    return int(good[good >= start][0])
