import math
import os
import sys

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

model_path = os.environ.get("PROPEL_MODEL_PATH")
if model_path and model_path not in sys.path:
    sys.path.insert(0, model_path)

from model import calibrate, params, plant  # noqa: E402

ENABLES = ("bias_en", "obuf_en", "preset", "line_en", "pfd_en", "fld_en", "fld_rst", "cp_en",
           "cnt_en", "cnt_rst", "stop")
SLEEP_DROPS = ("pfd_en", "cp_en", "bias_en", "line_en", "obuf_en")
SLEEP_FIRST = ("pfd_en", "cp_en", "line_en", "fld_en", "obuf_en", "preset")
STATUS = ("locked", "cal_done", "cal_fail")
STATES = {0: "bias", 1: "preset", 2: "calibrate", 3: "lock", 4: "sleep", 5: "standby"}


def new_plant(fref_hz, seed=1):
    return plant.Plant(params.typical(), fref_hz, seed=seed)


def reference_codes(plant_model, fref_hz):
    """model.calibrate on the plant's own parameters, with sect_fail as a list of sections."""
    band, trims, fails = calibrate.calibrate(plant_model.p, fref_hz)
    return int(band), [int(t) for t in trims], [s for s in range(4) if fails[s]]


def lane_position(sele, selo, w):
    weight = bin(w).count("1")
    if weight == 0:
        return 16 * sele
    if weight == 8:
        return 16 * selo + 8
    if sele == selo:
        return 16 * sele + weight
    return 16 * selo + 16 - weight


class Harness:
    """Closes the logic's loops around a plant, one plant step per clk8 period."""

    def __init__(self, dut, plant_model, fref_hz):
        self.dut = dut
        self.plant = plant_model
        self.fref_hz = fref_hz
        self.period_ps = round(1e12 / fref_hz)
        self.step_ps = 8 * self.period_ps
        self.steps = 0
        self.edges = 0
        self.reference = True
        self.reference_back_ps = None
        self.stop_fall_ps = None
        self.stopped = False
        self.resume_ps = None
        self.last_fall_ps = None
        self.overrides = {}
        self.plant_overrides = {}
        self.windows = {}
        self.window_open = False
        self.hooks = []
        self.errors = []
        self.previous = None
        self.out = None
        self.line_rise_edge = None
        self.stop_rises = []
        self.stop_edges = []
        self.sleep_from = None
        self.last_state = None
        cocotb.start_soon(self._watch_stop())
        cocotb.start_soon(self._watch_stop_fall())

    # pins
    def outputs(self):
        dut = self.dut
        value = {name: int(getattr(dut, name).value) for name in ENABLES + STATUS}
        value["band"] = int(dut.band.value)
        value["trim"] = [int(getattr(dut, f"trim{s}").value) for s in range(4)]
        ring = int(dut.ring.value)
        value["ring"] = [(ring >> s) & 1 for s in range(4)]
        value["sect_fail"] = int(dut.sect_fail.value)
        value["lanes"] = [(int(getattr(dut, f"lane{k}_sele").value), int(getattr(dut, f"lane{k}_selo").value),
                           int(getattr(dut, f"lane{k}_w").value)) for k in range(4)]
        return value

    def plant_inputs(self, value):
        keys = ("band", "trim", "ring", "cnt_en", "cnt_rst", "line_en", "pfd_en", "fld_en", "fld_rst", "cp_en",
                "preset", "bias_en", "obuf_en", "stop")
        inputs = {key: value[key] for key in keys}
        inputs.update(self.plant_overrides)
        return inputs

    def drive(self, out):
        merged = dict(out)
        merged.update(self.overrides)
        self.dut.q.value = int(merged["q"]) & 0x1FF
        for name in ("ovf", "fl_fast", "fl_slow", "early", "late", "reflost", "vlow", "vhigh"):
            getattr(self.dut, name).value = int(bool(merged[name]))

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.sleep.value = 0
        dut.clk8.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        self.drive(dict(q=0, ovf=0, fl_fast=0, fl_slow=0, early=0, late=0, reflost=0, vlow=0, vhigh=0))
        await Timer(self.step_ps, unit="ps")
        for _ in range(2):
            dut.clk8.value = 1
            await Timer(self.step_ps // 2, unit="ps")
            dut.clk8.value = 0
            await Timer(self.step_ps - self.step_ps // 2, unit="ps")
        dut.rst_n.value = 1

    # reference and sleep
    def set_reference(self, running):
        self.reference = running
        self.plant.set_reference(running)
        if running:
            self.reference_back_ps = get_sim_time(unit="ps")

    def set_sleep(self, value):
        self.dut.sleep.value = value

    async def sleep_after(self, delay_ps, value):
        await Timer(delay_ps, unit="ps")
        self.dut.sleep.value = value

    async def _watch_stop(self):
        while True:
            await RisingEdge(self.dut.stop)
            now = get_sim_time(unit="ps")
            self.stop_rises.append(now)
            self.stop_edges.append(self.edges)
            if self.last_fall_ps != now or int(self.dut.clk8.value) != 0:
                self.error(f"stop rose at {now} ps, not on a falling clk8 edge")
            for name in SLEEP_DROPS:
                if int(getattr(self.dut, name).value):
                    self.error(f"stop rose with {name} still high")

    async def _watch_stop_fall(self):
        while True:
            await FallingEdge(self.dut.stop)
            self.stop_fall_ps = get_sim_time(unit="ps")

    def error(self, message):
        if len(self.errors) < 20:
            self.errors.append(f"step {self.steps}: {message}")

    def _clock_runs(self, now):
        stop = int(self.dut.stop.value)
        if stop or not self.reference:
            self.stopped = True
            self.resume_ps = None
            return False
        if self.stopped:
            # div8 leaves reset two reference edges after stop clears or the reference returns
            if self.resume_ps is None:
                back = max(t for t in (self.stop_fall_ps, self.reference_back_ps, now - self.step_ps) if t is not None)
                self.resume_ps = back + 2 * self.period_ps
            if now < self.resume_ps:
                return False
            self.stopped = False
        return True

    async def step(self):
        dut = self.dut
        now = get_sim_time(unit="ps")
        runs = self._clock_runs(now)
        if runs:
            dut.clk8.value = 1
            await Timer(1, unit="ps")
            self.edges += 1
        value = self.outputs()
        state = self.state()
        if runs:
            self._check(value, state)
            if state == "sleep" and self.last_state != "sleep":
                self.sleep_from = self.last_state
            self.last_state = state
        out = self.plant.clock8(self.plant_inputs(value))

        # counts as the logic reads them, at the end of the quiet cycle after each window
        rings = [s for s in range(4) if value["ring"][s]]
        if self.window_open and not value["cnt_en"] and not value["cnt_rst"] and len(rings) == 1:
            section = rings[0]
            self.windows[(section, value["band"], value["trim"][section])] = (int(out["q"]), int(out["ovf"]))
        self.window_open = bool(value["cnt_en"])
        self.out = out
        self.drive(out)
        for hook in list(self.hooks):
            hook(self, value, out)
        self.steps += 1
        if runs:
            self.previous = value
            await Timer(self.step_ps // 2 - 1, unit="ps")
            dut.clk8.value = 0
            self.last_fall_ps = get_sim_time(unit="ps")
            await Timer(self.step_ps - self.step_ps // 2, unit="ps")
        else:
            await Timer(self.step_ps, unit="ps")

    async def run(self, steps, until=None):
        for _ in range(steps):
            await self.step()
            if until is not None and until(self):
                return True
        return until is None

    async def write(self, addr, data):
        dut = self.dut
        dut.addr.value = addr
        dut.wdata.value = data
        dut.we.value = 1
        await self.step()
        dut.we.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        await Timer(1, unit="ps")
        return int(self.dut.rdata.value)

    # invariants, checked after every rising clk8 edge
    def _check(self, value, state):
        before = self.previous
        rings = sum(value["ring"])
        if rings > 1:
            self.error("more than one section rings")
        if rings or value["cnt_en"]:
            for name in ("line_en", "pfd_en", "cp_en"):
                if value[name]:
                    self.error(f"{name} high during a ring count")
            if not value["preset"] or not value["bias_en"]:
                self.error("ring count without preset and bias")
        if value["cp_en"] and not (value["pfd_en"] and value["line_en"]):
            self.error("cp_en without pfd_en and line_en")
        if not (value["line_en"] == value["pfd_en"] == value["fld_en"]):
            self.error("line_en, pfd_en and fld_en differ")
        if value["line_en"] and value["preset"]:
            self.error("preset high with line_en")
        if value["preset"] and not value["bias_en"]:
            self.error("preset without bias_en")
        if value["bias_en"] != value["obuf_en"] and not (state == "sleep" and value["bias_en"]):
            self.error("bias_en and obuf_en differ")
        for lane, (sele, selo, w) in enumerate(value["lanes"]):
            if w & (w + 1):
                self.error(f"lane {lane} weight {w:08b} is not a thermometer code")
            if sele > 5 or selo > 5:
                self.error(f"lane {lane} select out of range")
        if before is None:
            return

        # sleep order: line, pump and buffers first, bias_en one cycle later, then stop
        if state == "sleep" and self.last_state != "sleep":
            for name in SLEEP_FIRST:
                if value[name]:
                    self.error(f"{name} still high on the edge that took the sleep")
            if value["bias_en"] != before["bias_en"]:
                self.error("bias_en changed on the edge that took the sleep, not one cycle after it")
        if state == "standby" and self.last_state == "sleep" and value["bias_en"]:
            self.error("bias_en still high one cycle after the sleep was taken")
        if value["line_en"] and not before["line_en"]:
            self.line_rise_edge = self.edges
            if before["bias_en"] == 0 or before["preset"] == 0:
                self.error("line_en rose without a preset under bias")
        if value["cp_en"] and not before["cp_en"] and self.line_rise_edge != self.edges - 1:
            self.error("cp_en did not follow line_en by one clk8 cycle")
        if value["fld_rst"] and self.line_rise_edge == self.edges:
            self.error("fld_rst in the first cycle after line_en")
        if value["preset"] and not before["preset"] and not before["bias_en"]:
            self.error("preset rose without bias settling first")
        for lane in range(4):
            sele0, selo0, w0 = before["lanes"][lane]
            sele1, selo1, w1 = value["lanes"][lane]
            if bin(w0 ^ w1).count("1") > 1:
                self.error(f"lane {lane} moved more than one weight line")
            # the even tap has weight 8 - n, the odd tap n
            if sele1 != sele0 and (w0 != 0xFF or w1 != 0xFF):
                self.error(f"lane {lane} even select changed with weight on its tap ({w0:08b} to {w1:08b})")
            if selo1 != selo0 and (w0 != 0 or w1 != 0):
                self.error(f"lane {lane} odd select changed with weight on its tap ({w0:08b} to {w1:08b})")

    def now_ps(self):
        return get_sim_time(unit="ps")

    def edges_at_stop(self, index):
        return self.stop_edges[index]

    # conditions
    def error_ps(self):
        if self.out is None:
            return math.nan
        return float(self.out["error_s"]) * 1e12

    def state(self):
        return STATES.get(int(self.dut.state.value))
