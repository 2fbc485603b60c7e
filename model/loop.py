"""Edge-by-edge model of the loop: line, PFD, pump, MIM, bias path and FLD."""

import dataclasses
import heapq
import math

import numpy as np

from . import params

STAGES = 14
LIN, T12, T13 = 0, 12, 13
STEP_CYCLES = 4000
FLD_DISCARD = 2
LOCK_TOLERANCE = 20e-12
PRESET_TOLERANCE = 0.005


class LoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    error: np.ndarray
    vctrl: np.ndarray
    pfd_error: np.ndarray
    lin: np.ndarray
    flags: dict


class Engine:
    """The line, PFD, pump, MIM and FLD, advanced one reference cycle at a time.

    Every lin edge is an edge of the reference, rising at cycle n's start and falling half a period later, and
    runs from cell0 through the twelve line cells to cell13. A cell's delay is set by the bias at the moment the
    edge enters it, and the bias follows vctrl through one pole.
    """

    def __init__(self, p, fref, band, trims, vctrl, cell_noise=0.0, seed=1):
        if not 300e6 <= fref <= 700e6:
            raise LoopError(f"a reference of {fref / 1e6:g} MHz is outside what the model is fitted for")
        if len(trims) != params.SECTIONS:
            raise LoopError(f"four trim codes are needed, not {len(trims)}")
        self.p = p
        self.period = 1 / fref
        self.band = int(band)
        self.trims = [int(code) for code in trims]
        self.table, self.grid = p.cell_table(self.band, self.trims)
        self.capacitance = p.capacitance(self.band)
        self.step = self.grid[1] - self.grid[0]
        self.tau = 1 / (2 * math.pi * p.bias_pole)
        self.vctrl = float(vctrl)
        self.bias = float(vctrl)
        self.bias_time = 0.0
        self.random = np.random.default_rng(seed)
        self.cell_noise = float(cell_noise)

        # enables as the logic drives them
        self.line_en = self.pfd_en = self.cp_en = self.fld_en = False
        self.preset = False
        self.reference = True
        self.stopped = False
        self.bias_ready = True
        self.guard_enable = False
        self.reflost = False
        self.lost_at = None
        self.last_reference = -self.period / 2
        self.watched = None

        self.cycle = 0
        self.shift = 0.0
        self.queue = []
        self.sequence = 0
        self.gate_open = False
        self.tap_origin = [None] * STAGES
        self.lin_times = {}
        self.t12_times = {}
        self._reset_pfd()
        self._reset_fld()

    # bias path and pump
    def bias_at(self, time):
        if time < self.bias_time:
            time = self.bias_time
        return self.vctrl + (self.bias - self.vctrl) * math.exp(-(time - self.bias_time) / self.tau)

    def set_vctrl(self, time, value):
        self.bias = self.bias_at(time)
        self.bias_time = max(time, self.bias_time)
        self.vctrl = min(max(value, 0.0), self.p.vdd)

    def delay(self, stage, edge, time):
        position = (self.bias_at(time) - self.grid[0]) / self.step
        index = min(max(int(position), 0), self.grid.size - 2)
        fraction = min(max(position - index, 0.0), 1.0)
        row = self.table[stage, edge]
        value = row[index] + fraction * (row[index + 1] - row[index])
        if self.cell_noise:
            value += self.cell_noise * self.random.standard_normal()
        return value

    # pfd
    def _reset_pfd(self):
        self.armed = False
        self.up_since = None
        self.down_since = None
        self.reset_until = -math.inf
        self.last_lin = None
        self.pending_t12 = []

    def set_guard(self, enable):
        """The missing-edge flop is held clear while its enable is low."""
        self.guard_enable = bool(enable)
        if not self.guard_enable:
            self.reflost = False

    def _pfd_edge(self, time, kind):
        if not self.pfd_en or self.reflost:
            return
        if kind == "lin" and not self.armed:
            self.armed = True
            return
        if not self.armed or time < self.reset_until:
            return
        if kind == "lin" and self.up_since is None:
            self.up_since = time
        elif kind == "t12" and self.down_since is None:
            self.down_since = time
        else:
            return
        if self.up_since is not None and self.down_since is not None:
            reset = max(self.up_since, self.down_since) + self.p.reset_pulse
            self._push(reset, "reset", (self.up_since, self.down_since))
            self.reset_until = reset
        elif self.p.guard_watch == "pulse":
            self._push(time + self.p.guard_delay, "guard", (self.up_since, self.down_since))

    def _pfd_reset(self, time, since):
        up_since, down_since = since
        if (self.up_since, self.down_since) != (up_since, down_since):
            return
        self.up_since = self.down_since = None
        if self.cp_en and not self.preset and not self.reflost:
            charge = (self.p.pump_up(self.vctrl, self.band) * (time - up_since)
                      - self.p.pump_down(self.vctrl, self.band) * (time - down_since))
            self.set_vctrl(time, self.vctrl + charge / self.capacitance)

    def _pfd_guard(self, time, since):
        # the flop takes the timer's trip edge only, so a trip that came before its enable is never seen
        if (self.up_since, self.down_since) == since and None in since and self.guard_enable:
            self._lose_reference(time)

    def _reference_guard(self, time, last):
        if last == self.last_reference and self.guard_enable:
            self._lose_reference(time)

    def _lose_reference(self, time):
        self.reflost = True
        self.lost_at = time
        self.up_since = self.down_since = None

    # fld
    def _reset_fld(self):
        self.fld_edges = 0
        self.fld_samples = None
        self.flags = {"fl_fast": 0, "fl_slow": 0, "early": 0, "late": 0}

    def _phase(self, stage):
        """Level of a phase at this moment: high when the last edge through its tap came from a rising lin."""
        return self.tap_origin[stage] is True

    def _fld_sample(self):
        if not self.fld_en:
            return
        self.fld_edges += 1
        if self.fld_samples is not None:
            for name, value in self.fld_samples.items():
                self.flags[name] |= value
        if self.fld_edges <= FLD_DISCARD:
            return
        p3, p6, p9, p11, t13 = (self._phase(stage) for stage in (3, 6, 9, 11, T13))
        slow = p3 or (p6 and not p9)
        self.fld_samples = {"fl_fast": int(not (p3 or p6 or p9)), "fl_slow": int(slow),
                            "late": int(not p11), "early": int(t13 and not slow)}

    def clear_flags(self):
        self.flags = {name: 0 for name in self.flags}

    # events
    def _push(self, time, kind, data):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, kind, data))

    def _arrive(self, time, data):
        origin, stage, rising = data
        self.tap_origin[stage] = rising
        if stage == LIN and rising:
            self.lin_times[origin] = time
            self._fld_sample()
            self._pfd_edge(time, "lin")
        elif stage == T12 and rising:
            self.t12_times[origin] = time
            self._pfd_edge(time, "t12")
        if stage < T13:
            edge = params.RISE if ((stage + 1) % 2 == 0) == rising else params.FALL
            self._push(time + self.delay(stage + 1, edge, time), "arrive", (origin, stage + 1, rising))

    def _launch(self, time, origin, rising):
        edge = params.RISE if rising else params.FALL
        self._push(time + self.delay(LIN, edge, time), "arrive", (origin, LIN, rising))

    def run_until(self, horizon):
        while self.queue and self.queue[0][0] < horizon:
            time, _, kind, data = heapq.heappop(self.queue)
            if kind == "arrive":
                self._arrive(time, data)
            elif kind == "reset":
                self._pfd_reset(time, data)
            elif kind == "guard":
                self._pfd_guard(time, data)
            elif kind == "watch":
                self._reference_guard(time, data)

    def advance(self):
        """One reference cycle: its rising and falling edges enter the line if refbuf passes them."""
        start = self.cycle * self.period + self.shift
        running = self.reference and not self.stopped and self.bias_ready
        # refbuf retimes line_en on a falling edge, so the line starts and stops on whole pulses
        if running and self.line_en:
            self.gate_open = True
        elif not self.line_en:
            self.gate_open = False
        if running and self.gate_open:
            self._launch(start, self.cycle, True)
            self._launch(start + self.period / 2, self.cycle, False)
        if self.reference and not self.stopped:
            self.last_reference = start + self.period / 2
        elif self.p.guard_watch == "reference" and self.watched != self.last_reference:
            self.watched = self.last_reference
            self._push(self.last_reference + self.p.guard_delay, "watch", self.last_reference)
        if self.preset:
            self._preset(start)
        self.run_until(start + self.period)
        self.cycle += 1

    def _preset(self, time):
        # vctrl approaches vcal with the settling measured from a rail
        tau = self.p.startup_preset / math.log(max(self.p.vcal, self.p.vdd - self.p.vcal) / PRESET_TOLERANCE)
        target = self.p.vcal + (self.vctrl - self.p.vcal) * math.exp(-self.period / tau)
        self.set_vctrl(time, target)

    def line_delay(self, cycle):
        if cycle in self.lin_times and cycle in self.t12_times:
            return self.t12_times[cycle] - self.lin_times[cycle]
        return math.nan

    def pfd_error(self, cycle):
        """t12 of the edge before less this lin edge, as the PFD compares them."""
        if cycle in self.lin_times and cycle - 1 in self.t12_times:
            return self.t12_times[cycle - 1] - self.lin_times[cycle]
        return math.nan

    def drop_before(self, cycle):
        for table in (self.lin_times, self.t12_times):
            for key in [key for key in table if key < cycle]:
                del table[key]


def simulate(p, fref_hz, band, trims, vctrl0, cycles, phase_steps=(), cp_on_cycle=0, pfd_on_cycle=0,
             vbias0=None, cell_noise=0.0, seed=1):
    """Loop released at cycle 0 from vctrl0 with the line quiet before it, as the logic starts it.

    line_en, pfd_en and fld_en rise at pfd_on_cycle, cp_en at cp_on_cycle, and each phase step moves every
    later reference edge by its seconds. error is D - T of each cycle's rising edge.
    """
    engine = Engine(p, fref_hz, band, trims, vctrl0, cell_noise=cell_noise, seed=seed)
    if vbias0 is not None:
        engine.bias = float(vbias0)
    steps = {}
    for cycle, seconds in phase_steps:
        steps[int(cycle)] = steps.get(int(cycle), 0.0) + float(seconds)
    vctrl = np.full(cycles, math.nan)
    extra = int(math.ceil(4 * p.line_delay(band, trims, min(vctrl0, p.vcal)) / engine.period)) + 4
    for cycle in range(cycles + extra):
        engine.shift += steps.get(cycle, 0.0)
        if cycle == pfd_on_cycle:
            engine.line_en = engine.pfd_en = engine.fld_en = True
            engine.set_guard(True)
        if cycle == cp_on_cycle:
            engine.cp_en = True
        if cycle < cycles:
            vctrl[cycle] = engine.vctrl
        engine.advance()
    error = np.array([engine.line_delay(cycle) - engine.period for cycle in range(cycles)])
    pfd = np.array([engine.pfd_error(cycle) for cycle in range(cycles)])
    lin = np.array([engine.lin_times.get(cycle, math.nan) for cycle in range(cycles)])
    return Run(error, vctrl, pfd, lin, dict(engine.flags))


def lock_vctrl(p, fref_hz, band, trims, low=0.0, high=None):
    """vctrl (V) at which the line delay equals the period, by bisection (raises if out of reach)."""
    period = 1 / fref_hz
    high = p.vdd if high is None else high
    slow, fast = p.line_delay(band, trims, low), p.line_delay(band, trims, high)
    if not fast <= period <= slow:
        raise LoopError(f"band {band} spans D = {fast * 1e9:.3f} to {slow * 1e9:.3f} ns between "
                        f"{low:.2f} and {high:.2f} V, which misses T = {period * 1e9:.3f} ns")
    for _ in range(60):
        middle = (low + high) / 2
        if p.line_delay(band, trims, middle) > period:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_gain(p, fref_hz, band, trims, vctrl):
    """Correction a cycle per unit error, Icp |K_D| / C, at this vctrl."""
    current = (p.pump_up(vctrl, band) + p.pump_down(vctrl, band)) / 2
    return current * abs(p.gain(band, trims, vctrl)) / p.capacitance(band)


def step_response(p, fref_hz, band, trims, step=5e-12, settle=16, cycles=None):
    """Change of D - T caused by a reference phase step at lock, from the cycle of the step.

    The same run without the step is subtracted, so the static error's own settling drops out.
    """
    vctrl = lock_vctrl(p, fref_hz, band, trims)
    gain = loop_gain(p, fref_hz, band, trims, vctrl)
    length = cycles or int(min(max(30 / max(gain, 1e-3), 64), 4000))
    stepped = simulate(p, fref_hz, band, trims, vctrl, settle + length, phase_steps=[(settle, step)])
    steady = simulate(p, fref_hz, band, trims, vctrl, settle + length)
    response = (stepped.error - steady.error)[settle:]
    if not np.all(np.isfinite(response)):
        raise LoopError("the step response lost an edge")
    return response


def transfer(p, fref_hz, band, trims, frequency, step=5e-12):
    """Closed-loop transfer from a timing error at the PFD to D, from the phase-step response (complex)."""
    vctrl = lock_vctrl(p, fref_hz, band, trims)
    length = int(min(max(30 / max(loop_gain(p, fref_hz, band, trims, vctrl), 1e-3), 64), STEP_CYCLES))
    while True:
        response = step_response(p, fref_hz, band, trims, step, cycles=length) / -step
        if abs(response[-8:]).max() <= 0.02 * abs(response).max():
            break
        # a loop that rings with the bias pole needs a longer run, one that never settles is unstable
        if length >= STEP_CYCLES:
            raise LoopError(f"the phase-step response has not settled within {length} cycles, so the loop rings on "
                            f"or is unstable")
        length = min(4 * length, STEP_CYCLES)
    cycles = np.arange(response.size)
    return np.exp(-2j * np.pi * np.outer(np.asarray(frequency) / fref_hz, cycles)) @ response


def bandwidth(p, fref_hz, band, trims, step=5e-12):
    """-3 dB frequency (Hz) of the error's response to a reference phase step, taken as an impulse response."""
    frequency = np.linspace(0, fref_hz / 2, 4001)
    gain = np.abs(transfer(p, fref_hz, band, trims, frequency, step))
    if gain[0] <= 0:
        raise LoopError("the phase-step response has the wrong sign")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise LoopError("the response stays above -3 dB up to half the reference")
    index = below[0]
    return float(np.interp(gain[0] / math.sqrt(2), [gain[index], gain[index - 1]],
                           [frequency[index], frequency[index - 1]]))


def widest_bandwidth(p, rates, log=None):
    """(Hz, rate, band) of the widest loop bandwidth over the rates and the bands that lock at mid trims."""
    widest = None
    for fref in rates:
        for band in range(params.BANDS):
            trims = [params.TRIM_MID] * params.SECTIONS
            try:
                vctrl = lock_vctrl(p, fref, band, trims)
            except LoopError:
                continue
            value = bandwidth(p, fref, band, trims)
            if log:
                log(f"bandwidth at {fref / 1e6:g} MHz, band {band}: {value / 1e6:.2f} MHz (lock at {vctrl:.3f} V, "
                    f"gain a cycle {loop_gain(p, fref, band, trims, vctrl):.3f})")
            if widest is None or value > widest[0]:
                widest = (value, fref, band)
    if widest is None:
        raise LoopError("no band locks at any rate, so no bandwidth can be measured")
    return widest


def pole_ratio(p, widest_hz):
    """The vctrl-to-bias pole over the widest loop bandwidth."""
    if not (math.isfinite(widest_hz) and widest_hz > 0):
        raise LoopError(f"a bandwidth of {widest_hz!r} Hz gives no pole ratio")
    return p.bias_pole / widest_hz


class ResponseError(ValueError):
    pass


@dataclasses.dataclass
class Response:
    gain: float
    ratio: float
    pole_hz: float
    bandwidth: float
    baseline: float
    course: np.ndarray
    response: np.ndarray
    rms: float
    spread: float
    pole_fitted: bool


RESPONSE_RESIDUAL = 0.05
RESPONSE_SIGNAL = 2
RESPONSE_RESOLUTION = 1e-12
RESPONSE_PRECISION = 0.2
RESPONSE_GAINS = np.geomspace(0.003, 0.9, 241)
RESPONSE_RATIOS = np.linspace(0.0, 0.96, 49)


def pole_ratio_of(pole_hz, fref_hz):
    """Share of the bias's step left after one reference cycle, for a pole at pole_hz."""
    return math.exp(-2 * math.pi * pole_hz / fref_hz) if pole_hz > 0 else 0.0


def dll_response(gain, ratio, cycles, steps=(), state=(0.0, 0.0)):
    """D - T of a DLL whose control reaches the line through one pole, per cycle, from cycle 0.

    The PFD sees e(n - 1) - s(n) in cycle n, where s(n) is the reference phase step made in that cycle, the
    integrator x takes gain times that, the bias y follows x with y(n) = ratio y(n - 1) + (1 - ratio) x(n),
    and e(n) = -y(n). state gives (x, y) before cycle 0. With ratio 0 this is e(n) = (1 - g) e(n - 1) + g s(n).
    gain may be an array, which gives one row a gain.
    """
    gain = np.asarray(gain, dtype=float)
    moves = np.zeros(cycles)
    for cycle, size in steps:
        if 0 <= cycle < cycles:
            moves[int(cycle)] += size
    x = np.full(gain.shape, float(state[0]))
    y = np.full(gain.shape, float(state[1]))
    error = -y
    out = np.empty(gain.shape + (cycles,))
    for n in range(cycles):
        x = x + gain * (error - moves[n])
        y = ratio * y + (1 - ratio) * x
        error = -y
        out[..., n] = error
    return out


def _response_bandwidth(gain, ratio, fref_hz):
    """-3 dB frequency (Hz) of the phase-step response, taken as an impulse response, as bandwidth() does."""
    length = 64
    while True:
        response = dll_response(gain, ratio, length, [(0, -1.0)])
        if abs(response[-8:]).max() <= 1e-4 * abs(response).max() or length >= 2 ** 16:
            break
        length *= 4
    frequency = np.linspace(0, fref_hz / 2, 2001)
    spectrum = np.abs(np.exp(-2j * np.pi * np.outer(frequency / fref_hz, np.arange(length))) @ response)
    below = np.nonzero(spectrum < spectrum[0] / math.sqrt(2))[0]
    if spectrum[0] <= 0 or below.size == 0:
        raise ResponseError("the fitted response has no -3 dB frequency below half the reference")
    index = below[0]
    return float(np.interp(spectrum[0] / math.sqrt(2), [spectrum[index], spectrum[index - 1]],
                           [frequency[index], frequency[index - 1]]))


def fit_response(errors, steps, fref_hz, pole_hz=None, skip=()):
    """Loop gain a cycle, bias pole and bandwidth of a DLL from D - T (s) per cycle of a run with phase steps.

    errors: D - T from the first cycle of the window on, with the loop closed throughout. steps: (cycle in the
    window, seconds) of each reference phase step. The run is fitted as b + c1 h1(n) + c2 h2(n) + r(n), with h1
    and h2 the loop's own two modes from any start and r the response to the steps at that gain and pole, so a
    start that has not settled costs no figure. The pole is held at pole_hz when given, else fitted. The fit is
    refused when its rms residual passes 5 % of the largest step, when the response is under 1 ps or two rms
    residuals, or when the gain is not pinned to 20 %.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 8 or not np.all(np.isfinite(errors)):
        raise ResponseError("the run needs at least eight finite cycles of D - T")
    steps = [(int(cycle), float(size)) for cycle, size in steps]
    if not steps or any(not 2 <= cycle <= errors.size - 4 or size == 0 or not math.isfinite(size)
                        for cycle, size in steps):
        raise ResponseError("each step must be a finite, non-zero size with two cycles before it and four after")
    if not (math.isfinite(fref_hz) and fref_hz > 0):
        raise ResponseError(f"the reference of {fref_hz!r} Hz is not a positive frequency")
    size = max(abs(value) for _, value in steps)
    cycles = errors.size
    value = errors / size
    weight = np.ones(cycles)
    for cycle in skip:
        if not 0 <= int(cycle) < cycles:
            raise ResponseError(f"cycle {cycle} to skip lies outside the window of {cycles} cycles")
        weight[int(cycle)] = 0.0
    kept = int(weight.sum())
    unit_steps = [(cycle, step / size) for cycle, step in steps]

    def costs(gains, ratio):
        """Residual of the best b, c1 and c2 for each gain, with the step response fixed by the gain."""
        columns = [dll_response(gains, ratio, cycles, state=(1.0, 0.0)),
                   dll_response(gains, ratio, cycles, state=(0.0, 1.0))]
        driven = dll_response(gains, ratio, cycles, unit_steps)
        found = []
        for row in range(np.size(gains)):
            basis = np.column_stack([np.ones(cycles)] + [column[row] for column in columns])
            target = value - driven[row]
            coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
            residual = (target - basis @ coefficients) * weight
            found.append((float(residual @ residual), coefficients, basis, driven[row]))
        return found

    fixed = pole_hz is not None
    ratios = [pole_ratio_of(pole_hz, fref_hz)] if fixed else RESPONSE_RATIOS
    best = None
    for ratio in ratios:
        for gain, (cost, *_) in zip(RESPONSE_GAINS, costs(RESPONSE_GAINS, ratio)):
            if best is None or cost < best[0]:
                best = (cost, gain, ratio)

    # refine about the best point
    _, gain, ratio = best
    for _ in range(3):
        gains = np.clip(gain * np.geomspace(0.97, 1.03, 13), RESPONSE_GAINS[0], RESPONSE_GAINS[-1])
        near = [ratio] if fixed else np.clip(ratio + np.linspace(-0.01, 0.01, 11), 0.0, 0.985)
        for trial_ratio in near:
            for trial_gain, (cost, *_) in zip(gains, costs(gains, trial_ratio)):
                if cost < best[0]:
                    best = (cost, trial_gain, trial_ratio)
        _, gain, ratio = best
    cost, coefficients, basis, driven = costs(np.array([gain]), ratio)[0]
    rms = math.sqrt(cost / kept) * size
    course = (basis @ coefficients) * size
    response = driven * size
    pole = -math.log(ratio) * fref_hz / (2 * math.pi) if ratio > 0 else math.inf

    # standard error of the gain from the cost's curvature in ln g
    freedom = kept - (4 if fixed else 5)
    if freedom < 1:
        raise ResponseError(f"{cycles} cycles leave no freedom for the fit")
    width = 0.02
    around = costs(np.array([gain * math.exp(width), gain * math.exp(-width)]), ratio)
    curvature = (around[0][0] - 2 * cost + around[1][0]) / width ** 2
    spread = gain * math.sqrt(2 * cost / freedom / curvature) if curvature > 0 else math.inf

    if rms > RESPONSE_RESIDUAL * size:
        raise ResponseError(f"the fit leaves {rms * 1e12:.2f} ps rms, more than {100 * RESPONSE_RESIDUAL:g} % of "
                            f"the {size * 1e12:.1f} ps step")
    peak = float(np.max(np.abs(response)))
    if peak < max(RESPONSE_RESOLUTION, RESPONSE_SIGNAL * rms):
        raise ResponseError(f"the response of {peak * 1e12:.2f} ps is too small to fit (at least "
                            f"{RESPONSE_RESOLUTION * 1e12:g} ps and {RESPONSE_SIGNAL} times the "
                            f"{rms * 1e12:.2f} ps rms residual)")
    if spread > RESPONSE_PRECISION * gain:
        raise ResponseError(f"the fit does not pin the gain ({gain:.3f} with a standard error of {spread:.3f}, "
                            f"more than {100 * RESPONSE_PRECISION:g} %)")
    bandwidth = _response_bandwidth(gain, ratio, fref_hz)
    return Response(float(gain), float(ratio), float(pole), bandwidth, float(coefficients[0] * size), course, response,
                    rms, float(spread), not fixed)
