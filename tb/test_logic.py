import random

import cocotb

from harness import Harness, calibrate, lane_position, new_plant, reference_codes

LOCK_LIMIT_PS = 20.0
RELOCK_CYCLES = 200
CAL_STEPS = 900
LOCK_STEPS = 400
SETTLE_STEPS = 40


def codes(value):
    return value["band"], list(value["trim"]), [tuple(lane) for lane in value["lanes"]]


def locked(h):
    return bool(int(h.dut.locked.value))


def cal_done(h):
    return bool(int(h.dut.cal_done.value))


def in_state(name):
    return lambda h: h.state() == name


def finish(h, *problems):
    problems = [p for p in problems if p] + h.errors
    assert not problems, "; ".join(problems)


async def lock_from_cold(dut, fref_mhz, plant_model=None):
    fref = fref_mhz * 1e6
    h = Harness(dut, plant_model or new_plant(fref), fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    assert await h.run(LOCK_STEPS, locked), "no lock after calibration"
    await h.run(SETTLE_STEPS)
    return h


def lock_problems(h):
    problems = []
    if not locked(h):
        problems.append("locked is low at the end")
    error = h.error_ps()
    if not abs(error) < LOCK_LIMIT_PS:
        problems.append(f"D - T = {error:.1f} ps at the end")
    return problems


def codes_problems(h, fref, direct=False):
    """The logic's codes against model.calibrate on the counts the logic read, and every count read against
    floor(64 T / P), which it may pass by the one edge that the window's start phase can add. With `direct`
    the codes must also equal model.calibrate on the model's own counts."""
    problems = []
    expected = calibrate.model_counter(h.plant.p, fref)
    for key, (count, ovf) in sorted(h.windows.items()):
        model_count, model_ovf = expected(*key)
        if (ovf, count) != (model_ovf, model_count) and (ovf, count) != (model_ovf, model_count + 1):
            problems.append(f"count {count} (ovf {ovf}) of section, band, trim {key}, the model gives {model_count}")
            break

    def read(section, band, trim):
        if (section, band, trim) not in h.windows:
            raise KeyError((section, band, trim))
        return h.windows[(section, band, trim)]

    try:
        replayed = calibrate.calibrate(h.plant.p, fref, count=read)
    except KeyError as missing:
        replayed = None
        problems.append(f"model.calibrate on the logic's counts asks for {missing}, which the logic never counted")
    value = h.outputs()
    sect_fail = [s for s in range(4) if value["sect_fail"] >> s & 1]
    if replayed is not None:
        band, trims, fails = replayed[0], list(replayed[1]), [s for s in range(4) if replayed[2][s]]
        if (value["band"], value["trim"], sect_fail) != (band, trims, fails):
            problems.append(f"band {value['band']} trims {value['trim']} sect_fail {sect_fail}, model.calibrate on "
                            f"the same counts gives {band} {trims} {fails}")
    if not direct:
        return problems
    band, trims, fails = reference_codes(h.plant, fref)
    if value["band"] != band or value["trim"] != trims:
        problems.append(f"band {value['band']} trims {value['trim']}, model.calibrate gives {band} {trims}")
    if sect_fail != fails:
        problems.append(f"sect_fail {sect_fail}, model.calibrate gives {fails}")
    return problems


# cold start
async def cold_start(dut, fref_mhz):
    h = await lock_from_cold(dut, fref_mhz)
    finish(h, *lock_problems(h), *codes_problems(h, fref_mhz * 1e6, direct=True),
           "cal_fail set" if int(dut.cal_fail.value) else "")


@cocotb.test()
async def cold_start_400(dut):
    await cold_start(dut, 400)


@cocotb.test()
async def cold_start_500(dut):
    await cold_start(dut, 500)


@cocotb.test()
async def cold_start_600(dut):
    await cold_start(dut, 600)


# section outside the trim range
async def skewed_section(dut, fraction):
    fref = 500e6
    plant_model = new_plant(fref)
    plant_model.skew_section(2, fraction)
    h = Harness(dut, plant_model, fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    value = h.outputs()
    problems = []
    if not value["sect_fail"] >> 2 & 1:
        problems.append(f"sect_fail {value['sect_fail']:04b} does not flag section 2")
    if not value["cal_fail"]:
        problems.append("cal_fail low")
    finish(h, *problems, *codes_problems(h, fref))


@cocotb.test()
async def section_out_of_range(dut):
    await skewed_section(dut, 0.12)


@cocotb.test()
async def section_far_out_of_range(dut):
    await skewed_section(dut, 0.25)


# false lock
def fast_start_hook(times):
    """At each of the next `times` rises of line_en the plant gets band 3 and vctrl at the top rail until
    line_en falls, a line far too fast that the FLD must flag as fl_fast."""
    state = {"left": times, "line": 0, "starts": 0}

    def hook(h, value, out):
        if value["line_en"] and not state["line"] and state["left"] > 0:
            h.plant_overrides["band"] = 3
            h.plant.force_vctrl(h.plant.p.vdd)
            state["left"] -= 1
            state["starts"] += 1
        if not value["line_en"]:
            h.plant_overrides.pop("band", None)
        state["line"] = value["line_en"]

    return hook, state


class Counter:
    def __init__(self):
        self.cal_windows = 0
        self.line_starts = 0
        self.line = 0
        self.cnt = 0

    def __call__(self, h, value, out):
        if value["cnt_en"] and not self.cnt:
            self.cal_windows += 1
        if value["line_en"] and not self.line:
            self.line_starts += 1
        self.cnt = value["cnt_en"]
        self.line = value["line_en"]


@cocotb.test()
async def false_lock_restart(dut):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    hook, state = fast_start_hook(1)
    count = Counter()
    h.hooks += [hook, count]
    await h.run(1)
    assert await h.run(LOCK_STEPS, locked), "no lock after the false start"
    await h.run(SETTLE_STEPS)
    problems = lock_problems(h)
    if count.line_starts < 2:
        problems.append("the false start was not restarted")
    if count.cal_windows:
        problems.append("a restart ran calibration")
    finish(h, *problems, *codes_problems(h, fref))


@cocotb.test()
async def false_lock_recalibrates(dut):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    hook, state = fast_start_hook(4)
    count = Counter()
    h.hooks += [hook, count]
    await h.run(1)
    assert await h.run(3 * LOCK_STEPS + CAL_STEPS, locked), "no lock after four false starts"
    await h.run(SETTLE_STEPS)
    problems = lock_problems(h)
    if state["starts"] != 4:
        problems.append(f"{state['starts']} false starts made, 4 wanted")
    if count.cal_windows == 0:
        problems.append("calibration did not run again after three restarts")
    finish(h, *problems, *codes_problems(h, fref))


@cocotb.test()
async def lock_timeout(dut):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    count = Counter()
    h.hooks.append(count)
    h.overrides["late"] = 1
    await h.run(200)
    problems = []
    if locked(h):
        problems.append("locked with late held high")
    if count.line_starts < 2:
        problems.append("no restart after the lock time-out")
    del h.overrides["late"]
    assert await h.run(LOCK_STEPS, locked), "no lock once late was released"
    await h.run(SETTLE_STEPS)
    finish(h, *problems, *lock_problems(h))


# vctrl window
class Window:
    """Bands the line ran in, window flags the plant raised and drops of locked."""

    def __init__(self):
        self.bands = []
        self.vlow = self.vhigh = 0
        self.lock_drops = 0
        self.locked = 0

    def __call__(self, h, value, out):
        if value["line_en"] and (not self.bands or self.bands[-1] != value["band"]):
            self.bands.append(value["band"])
        self.vlow += int(out["vlow"])
        self.vhigh += int(out["vhigh"])
        if self.locked and not value["locked"]:
            self.lock_drops += 1
        self.locked = value["locked"]


async def wrong_band(dut, step):
    """Calibrate at 600 MHz, then start the loop one band off the kept one, where no vctrl reaches T."""
    fref = 600e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    kept = h.outputs()["band"]
    assert 0 <= kept + step <= 3, f"calibration kept band {kept}, which has no neighbour {step:+d}"
    dut.calibration.band.value = kept + step
    count, window = Counter(), Window()
    h.hooks += [count, window]
    assert await h.run(LOCK_STEPS, locked), "no lock after the start in the wrong band"
    await h.run(SETTLE_STEPS)
    problems = lock_problems(h)
    flag = "vhigh" if step < 0 else "vlow"
    if getattr(window, flag) == 0:
        problems.append(f"the plant never raised {flag}")
    if window.bands != [kept + step, kept]:
        problems.append(f"the line ran in bands {window.bands}, {[kept + step, kept]} wanted")
    if h.outputs()["band"] != kept:
        problems.append(f"band {h.outputs()['band']} at the end, {kept} wanted")
    if count.cal_windows:
        problems.append("a band move ran calibration")
    moves = (await h.read(13)) >> 4 & 15
    if moves != 1:
        problems.append(f"window register counts {moves} band moves, one wanted")
    finish(h, *problems)


@cocotb.test()
async def window_railed_high(dut):
    await wrong_band(dut, -1)


@cocotb.test()
async def window_railed_low(dut):
    await wrong_band(dut, +1)


@cocotb.test()
async def window_flag_short(dut):
    """A window flag for 7 clk8 cycles in true lock neither moves the band nor drops locked."""
    h = await lock_from_cold(dut, 500)
    before = codes(h.outputs())
    count, window = Counter(), Window()
    count.line = window.locked = 1
    h.hooks += [count, window]
    for name in ("vhigh", "vlow"):
        await flag(h, name, 7)
        await h.run(24)
    problems = lock_problems(h)
    if window.lock_drops:
        problems.append("locked fell under a short window flag")
    if count.line_starts:
        problems.append("a short window flag restarted the loop")
    if codes(h.outputs())[:2] != before[:2]:
        problems.append("band or trims changed under a short window flag")
    finish(h, *problems)


@cocotb.test()
async def window_flag_moves_band(dut):
    """vhigh for 8 clk8 cycles in lock moves the band up by one with the trims kept."""
    h = await lock_from_cold(dut, 500)
    band, trims, _ = codes(h.outputs())
    assert band < 3, "calibration kept the fastest band"
    count = Counter()
    count.line = 1
    h.hooks.append(count)
    await flag(h, "vhigh", 8)
    assert await h.run(LOCK_STEPS, locked), "no lock after the band move"
    await h.run(SETTLE_STEPS)
    problems = lock_problems(h)
    value = h.outputs()
    if (value["band"], value["trim"]) != (band + 1, trims):
        problems.append(f"band {value['band']} trims {value['trim']}, {band + 1} {trims} wanted")
    if count.line_starts != 1:
        problems.append(f"{count.line_starts} line starts after the flag, one wanted")
    if count.cal_windows:
        problems.append("a band move ran calibration")
    finish(h, *problems)


@cocotb.test()
async def window_flag_last_band(dut):
    """vlow held in the slowest band runs calibration again instead of a band move."""
    fref = 500e6
    h = await lock_from_cold(dut, 500)
    assert h.outputs()["band"] == 0, "calibration did not keep band 0 at 500 MHz"
    count = Counter()
    h.hooks.append(count)
    h.overrides["vlow"] = 1
    started = await h.run(40, lambda x: x.state() == "calibrate")
    del h.overrides["vlow"]
    problems = [] if started else ["calibration did not start under vlow in band 0"]
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    assert await h.run(LOCK_STEPS, locked), "no lock after calibration"
    await h.run(SETTLE_STEPS)
    if count.cal_windows < 32:
        problems.append(f"only {count.cal_windows} ring windows after the flag")
    finish(h, *problems, *lock_problems(h), *codes_problems(h, fref))


# recovery that cannot end
def recovery_stopped(h):
    value = h.outputs()
    return value["cal_fail"] and value["cp_en"] and h.state() == "lock" and int(h.dut.recovery_stopped.value)


async def stopped_problems(h, band, quiet_steps=600):
    """Once recovery stops, the loop must hold its band with the pump on and nothing restarted."""
    count = Counter()
    count.line = 1
    h.hooks.append(count)
    await h.run(quiet_steps)
    problems = []
    value = h.outputs()
    status = await h.read(6)
    if value["band"] != band:
        problems.append(f"band {value['band']} at the end, {band} wanted")
    if not value["cal_fail"] or not status >> 2 & 1 or not status >> 3 & 1:
        problems.append(f"cal_fail {value['cal_fail']}, status {status:04x} lacks bits 2 and 3")
    if locked(h) or not value["cp_en"]:
        problems.append(f"locked {int(locked(h))} and cp_en {value['cp_en']}, 0 and 1 wanted")
    if count.cal_windows or count.line_starts:
        problems.append(f"{count.cal_windows} ring windows and {count.line_starts} line starts after the "
                        f"recovery stopped")
    return problems


async def beyond_last_band(dut, fref_mhz, fraction, band, flag_name):
    """Every section skewed so that T lies just outside the last band's reach with D still inside the FLD's
    window. Recovery calibrates once, which keeps the same band, and then stops instead of calibrating again."""
    fref = fref_mhz * 1e6
    plant_model = new_plant(fref)
    for section in range(4):
        plant_model.skew_section(section, fraction)
    h = Harness(dut, plant_model, fref)
    await h.reset()
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    assert h.outputs()["band"] == band, f"calibration kept band {h.outputs()['band']}, not {band}"
    count, window = Counter(), Window()
    h.hooks += [count, window]
    assert await h.run(CAL_STEPS + LOCK_STEPS, recovery_stopped), "recovery never stopped"
    problems = []
    if getattr(window, flag_name) == 0:
        problems.append(f"the plant never raised {flag_name}")
    # one calibration counts 16 band windows and 4 to 6 trim windows a section
    if not 32 <= count.cal_windows <= 40:
        problems.append(f"{count.cal_windows} ring windows before recovery stopped, one calibration wanted")
    finish(h, *problems, *await stopped_problems(h, band))


@cocotb.test()
async def window_beyond_fastest_band(dut):
    await beyond_last_band(dut, 600, 0.45, 3, "vhigh")


@cocotb.test()
async def window_below_slowest_band(dut):
    await beyond_last_band(dut, 400, -0.26, 0, "vlow")


@cocotb.test()
async def window_move_back(dut):
    """vhigh moves the band up, then vlow before any lock would move it back, so the moves stop there."""
    h = await lock_from_cold(dut, 500)
    band, trims, _ = codes(h.outputs())
    assert band < 3, "calibration kept the fastest band"
    h.overrides["vhigh"] = 1
    moved = await h.run(20, lambda x: x.outputs()["band"] == band + 1)
    del h.overrides["vhigh"]
    assert moved, "vhigh did not move the band"
    h.overrides["vlow"] = 1
    assert await h.run(40, recovery_stopped), "the move back was not stopped"
    problems = await stopped_problems(h, band + 1, quiet_steps=300)
    del h.overrides["vlow"]
    if h.outputs()["trim"] != trims:
        problems.append(f"trims {h.outputs()['trim']}, {trims} wanted")
    assert await h.run(LOCK_STEPS, locked), "no lock once the flag cleared"
    status = await h.read(6)
    if status >> 3 & 1:
        problems.append("the stop of recovery outlived the lock")
    finish(h, *problems)


@cocotb.test()
async def sleep_during_flag_count(dut):
    """A sleep raised while vhigh is being counted is served after the move, and the wake runs the new band."""
    h = await lock_from_cold(dut, 500)
    band, trims, _ = codes(h.outputs())
    assert band < 3, "calibration kept the fastest band"
    problems = []
    for delay in range(3, 9):
        stops = len(h.stop_rises)
        h.overrides["vhigh"] = 1
        await h.run(delay)
        h.set_sleep(1)
        stopped = await h.run(30, lambda x: len(x.stop_rises) > stops)
        del h.overrides["vhigh"]
        value = h.outputs()
        if not stopped:
            problems.append(f"delay {delay}: stop never rose")
            break
        if (value["band"], value["trim"]) != (band + 1, trims):
            problems.append(f"delay {delay}: band {value['band']} trims {value['trim']} in standby, "
                            f"{band + 1} {trims} wanted")
        if h.sleep_from != "preset":
            problems.append(f"delay {delay}: sleep was taken in {h.sleep_from}, not in the move's preset")
        await h.run(4)
        h.set_sleep(0)
        if not await h.run(LOCK_STEPS, locked):
            problems.append(f"delay {delay}: no lock after wake")
            break
        await h.run(SETTLE_STEPS)
        problems += lock_problems(h)
        if h.outputs()["band"] != band + 1:
            problems.append(f"delay {delay}: band {h.outputs()['band']} after wake, {band + 1} wanted")

        # back to the kept band for the next delay
        dut.calibration.band.value = band
        assert await h.run(LOCK_STEPS, lambda x: locked(x) and x.outputs()["band"] == band), \
            "no lock back in the kept band"
        await h.run(SETTLE_STEPS)
    finish(h, *problems)


# lock detector
async def flag(h, name, steps):
    h.overrides[name] = 1
    await h.run(steps)
    del h.overrides[name]


@cocotb.test()
async def lock_detector(dut):
    """Flags injected into a settled loop: one read of late is tolerated, two in a row lose lock, and lock
    needs 32 clean clk8 cycles in a row."""
    h = await lock_from_cold(dut, 500)
    problems = []

    # two steps hold exactly one read, because reads come every second cycle
    await flag(h, "late", 2)
    for _ in range(12):
        await h.step()
        if not locked(h):
            problems.append("one read of late lost lock")
            break

    await flag(h, "early", 4)
    if locked(h):
        problems.append("two reads of early in a row did not lose lock")
    start = h.edges
    if not await h.run(80, locked):
        problems.append("no relock after the flags cleared")
    else:
        cycles = h.edges - start
        if not 31 <= cycles <= 35:
            problems.append(f"relock took {cycles} clk8 cycles after the last flag, 32 expected")

    # a flagged read every 24 cycles never leaves 32 clean ones
    await flag(h, "late", 4)
    for _ in range(6):
        await flag(h, "late", 2)
        await h.run(22, locked)
        if locked(h):
            problems.append("locked with a late read every 24 cycles")
            break
    assert await h.run(LOCK_STEPS, locked), "no lock after the flags stopped"
    finish(h, *problems)


# reference loss
@cocotb.test()
async def reference_loss_in_lock(dut):
    fref = 500e6
    h = await lock_from_cold(dut, 500)
    count = Counter()
    h.hooks.append(count)
    h.set_reference(False)
    await h.run(round(1e-6 * fref / 8))
    h.set_reference(True)
    problems = []
    await h.run(6)
    if locked(h):
        problems.append("locked stayed high after the reference came back")
    assert await h.run(LOCK_STEPS, locked), "no relock after the reference came back"
    await h.run(SETTLE_STEPS)
    if count.line_starts < 1:
        problems.append("the loop was not restarted")
    if count.cal_windows:
        problems.append("calibration ran again after a loss in lock")
    finish(h, *problems, *lock_problems(h), *codes_problems(h, fref))


@cocotb.test()
async def reference_loss_restarts_bias(dut):
    """reflost holds until bias_en falls, so the logic drops bias_en for one cycle and settles again."""
    h = await lock_from_cold(dut, 500)
    trace = {}

    def record(h, value, out):
        trace.setdefault(h.edges, (value["bias_en"], value["obuf_en"], value["preset"], out["reflost"]))

    h.hooks.append(record)
    h.set_reference(False)
    await h.run(20)
    h.set_reference(True)
    assert await h.run(12, lambda x: not locked(x)), "locked stayed high after the reference came back"
    assert await h.run(LOCK_STEPS, locked), "no relock after the reference came back"
    problems = []
    low = [edge for edge, (bias, obuf, _, _) in sorted(trace.items()) if not bias or not obuf]
    if len(low) != 1:
        problems.append(f"bias_en or obuf_en low at {len(low)} clk8 edges, one wanted")
    else:
        after = trace.get(low[0] + 1)
        if after is None or after[3]:
            problems.append("reflost still high after bias_en fell")
        presets = [edge for edge, (_, _, preset, _) in sorted(trace.items()) if preset and edge > low[0]]
        if not presets or presets[0] - low[0] != 10:
            problems.append(f"preset rose {presets[0] - low[0] if presets else None} edges after bias_en fell, "
                            f"10 wanted (one low, then the settling count of 9)")
    finish(h, *problems, *lock_problems(h))


async def reference_loss_in_calibration(dut, after_steps):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    await h.run(after_steps)
    assert h.state() == "calibrate", f"not calibrating {after_steps} steps after reset"
    h.set_reference(False)
    await h.run(round(1e-6 * fref / 8))
    h.set_reference(True)
    h.windows.clear()
    count = Counter()
    h.hooks.append(count)
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    problems = []
    if count.cal_windows < 32:
        problems.append(f"only {count.cal_windows} ring windows after the loss, calibration was not restarted")
    assert await h.run(LOCK_STEPS, locked), "no lock after calibration"
    await h.run(SETTLE_STEPS)
    finish(h, *problems, *lock_problems(h), *codes_problems(h, fref))


@cocotb.test()
async def reference_loss_in_band_search(dut):
    await reference_loss_in_calibration(dut, 60)


@cocotb.test()
async def reference_loss_in_trim_search(dut):
    await reference_loss_in_calibration(dut, 260)


# counter clear
def clear_watch(problems):
    def hook(h, value, out):
        if not any(value["ring"]) and not value["cnt_rst"] and len(problems) < 5:
            problems.append(f"step {h.steps} in {h.state()}: no ring selected and cnt_rst low")
    return hook


@cocotb.test()
async def counter_held_clear(dut):
    """With no ring selected the counter is held clear: from reset, through a sleep before the first calibration,
    after a count that a reference loss cuts, and through a sleep in the bias restart that follows."""
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    problems = []
    h.hooks.append(clear_watch(problems))
    await h.reset()
    problems += await bounce(h)

    assert await h.run(CAL_STEPS, lambda x: x.outputs()["cnt_en"]), "no count window after the wake"
    await h.run(3)
    h.set_reference(False)
    await h.run(round(1e-6 * fref / 8))
    h.set_reference(True)
    assert await h.run(40, in_state("bias")), "the bias did not restart after the reference loss"
    problems += await bounce(h)
    finish(h, *problems)


# sleep
async def sleep_once(h, phase, relock=True):
    """Raises sleep at reference phase `phase` of clk8, checks standby, wakes and checks the relock."""
    problems = []
    before = codes(h.outputs())
    was_calibrating = h.state() == "calibrate"
    stops = len(h.stop_rises)
    cocotb.start_soon(h.sleep_after(phase * h.period_ps + h.period_ps // 4, 1))
    stopped = await h.run(CAL_STEPS if was_calibrating else 12, lambda x: len(x.stop_rises) > stops)
    if not stopped:
        return [f"phase {phase}: stop never rose"]
    value = h.outputs()
    if was_calibrating:
        if not value["cal_done"]:
            problems.append(f"phase {phase}: stop rose before calibration ended")
        before = codes(value)
    await h.run(6)
    if h.edges != h.edges_at_stop(stops):
        problems.append(f"phase {phase}: clk8 ran on after stop")
    if codes(h.outputs()) != before:
        problems.append(f"phase {phase}: codes changed in standby")
    wake_ps = h.now_ps()
    h.set_sleep(0)
    if relock:
        settled = None
        for _ in range(RELOCK_CYCLES // 8 + 12):
            await h.step()
            error = h.error_ps()
            if abs(error) < LOCK_LIMIT_PS:
                settled = settled if settled is not None else h.now_ps()
            else:
                settled = None
        cycles = None if settled is None else (settled - wake_ps) / h.period_ps
        h.dut._log.info(f"phase {phase}: within {LOCK_LIMIT_PS:g} ps {cycles} T after wake")
        if cycles is None or cycles > RELOCK_CYCLES:
            problems.append(f"phase {phase}: not within {LOCK_LIMIT_PS} ps {RELOCK_CYCLES} T after wake "
                            f"(D - T = {h.error_ps():.1f} ps)")
    if not await h.run(LOCK_STEPS, locked):
        problems.append(f"phase {phase}: no lock after wake")
    if codes(h.outputs())[:2] != before[:2]:
        problems.append(f"phase {phase}: band or trims changed through sleep")
    return problems


async def bounce(h):
    """Sleep and wake at once, so that Start follows."""
    stops = len(h.stop_rises)
    h.set_sleep(1)
    if not await h.run(12, lambda x: len(x.stop_rises) > stops):
        return [f"stop never rose on a sleep in {h.state()}"]
    await h.run(2)
    h.set_sleep(0)
    return []


async def sleep_in_state(dut, state, reach, after_wake=True, recal=False, timing=None):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    if timing is not None:
        await h.run(3)
        await h.write(1, timing)
    problems = []
    assert await h.run(CAL_STEPS + LOCK_STEPS, locked), "no first lock"
    for lane, position in enumerate((17, 40, 63, 90)):
        await h.write(2 + lane, position)
    await h.run(60)
    for phase in range(8):
        if recal:
            await h.write(0, 1)
        if after_wake:
            problems += await bounce(h)
        if not await h.run(CAL_STEPS + LOCK_STEPS, reach):
            problems.append(f"phase {phase}: state not reached")
            break
        problems += await sleep_once(h, phase)
        if h.sleep_from != state:
            problems.append(f"phase {phase}: sleep was taken in {h.sleep_from}, not in {state}")
    finish(h, *problems)


@cocotb.test()
async def sleep_in_start(dut):
    await sleep_in_state(dut, "bias", in_state("bias"))


@cocotb.test()
async def sleep_in_preset(dut):
    # a longer preset (4 cycles) lets the synchronised sleep arrive inside it
    await sleep_in_state(dut, "preset", in_state("preset"), timing=0x8085)


@cocotb.test()
async def sleep_in_calibration(dut):
    await sleep_in_state(dut, "calibrate", lambda h: h.state() == "calibrate" and h.steps % 7 == 0,
                         after_wake=False, recal=True)


@cocotb.test()
async def sleep_in_acquisition(dut):
    await sleep_in_state(dut, "lock", lambda h: h.state() == "lock" and not locked(h))


@cocotb.test()
async def sleep_in_lock(dut):
    await sleep_in_state(dut, "lock", locked, after_wake=False)


@cocotb.test()
async def sleep_in_restart(dut):
    """Sleep while the loop restarts from preset after a false start."""
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    await h.run(3)
    await h.write(1, 0x8085)
    problems = []
    assert await h.run(CAL_STEPS, cal_done), "calibration did not end"
    for phase in range(8):
        hook, state = fast_start_hook(1)
        h.hooks.append(hook)
        if not await h.run(LOCK_STEPS, lambda x: state["starts"] and x.state() == "preset"):
            problems.append(f"phase {phase}: no restart")
            break
        h.hooks.remove(hook)
        problems += await sleep_once(h, phase)
        if h.sleep_from != "preset":
            problems.append(f"phase {phase}: sleep was taken in {h.sleep_from}, not in the restart's preset")
    finish(h, *problems)


@cocotb.test()
async def sleep_order(dut):
    """A sleep from lock drops the line, pump and buffers on one clk8 edge, bias_en on the next, then stop."""
    h = await lock_from_cold(dut, 500)
    names = ("pfd_en", "cp_en", "line_en", "fld_en", "obuf_en", "bias_en")
    trace = {h.edges: {name: h.outputs()[name] for name in names}}
    stops = len(h.stop_rises)
    h.set_sleep(1)
    for _ in range(12):
        await h.step()
        trace[h.edges] = {name: h.outputs()[name] for name in names}
        if len(h.stop_rises) > stops:
            break
    else:
        finish(h, "stop never rose")

    first = next((edge for edge in sorted(trace) if not trace[edge]["line_en"]), None)
    problems = []
    if first is None or first - 1 not in trace or not trace[first - 1]["cp_en"]:
        problems.append("the loop was not running when the sleep was taken")
    else:
        falls = [edge for edge in sorted(trace) if edge >= first and not trace[edge]["bias_en"]]
        still_high = [name for name in names[:-1] if trace[first][name]]
        if still_high:
            problems.append(f"{', '.join(still_high)} still high on the edge that dropped line_en")
        if not falls or falls[0] != first + 1:
            problems.append(f"bias_en fell {falls[0] - first if falls else 'never'} cycles after line_en, not 1")
        if h.stop_edges[stops] != first + 1:
            problems.append(f"stop rose after edge {h.stop_edges[stops] - first} from line_en's fall, not edge 1")
    finish(h, *problems)


# lanes
@cocotb.test()
async def lane_steps(dut):
    fref = 500e6
    h = Harness(dut, new_plant(fref), fref)
    await h.reset()
    await h.run(3)
    rng = random.Random(7)
    problems = []
    sequence = [(0, 40), (1, 95), (2, 47), (3, 90)]
    for lane, target in sequence:
        await h.write(2 + lane, target)
    await h.run(140)
    for lane, target in [(1, 3), (3, 10), (0, 12), (2, 55)]:
        await h.write(2 + lane, target)
    await h.run(8)
    for _ in range(40):
        await h.write(2 + rng.randrange(4), rng.randrange(96))
        await h.run(rng.randrange(1, 12))
    targets = [rng.randrange(96) for _ in range(4)]
    for lane, target in enumerate(targets):
        await h.write(2 + lane, target)
    await h.write(2, 100)
    await h.run(120)
    value = h.outputs()
    for lane, target in enumerate(targets):
        position = lane_position(*value["lanes"][lane])
        readback = (await h.read(2 + lane)) >> 8 & 0x7F
        if position != target or readback != target:
            problems.append(f"lane {lane} at {position} (register {readback}), {target} requested")
    finish(h, *problems)


# registers
@cocotb.test()
async def registers(dut):
    fref = 500e6
    h = await lock_from_cold(dut, 500)
    value = h.outputs()
    problems = []
    status = await h.read(6)
    expected = value["locked"] | value["cal_done"] << 1 | value["cal_fail"] << 2 | value["sect_fail"] << 4 | \
        value["band"] << 8
    if status & 0x3F7 != expected:
        problems.append(f"status {status:04x} against pins {expected:04x}")
    trims = await h.read(7)
    if [trims >> 4 * s & 15 for s in range(4)] != value["trim"]:
        problems.append(f"trims register {trims:04x} against pins {value['trim']}")
    counts = [await h.read(8 + s) for s in range(4)]
    total = await h.read(12)
    if any(abs(4 * c - total) > 8 for c in counts):
        problems.append(f"counts {counts} are not within two of the target sum {total} / 4")
    await h.write(1, 0x4027)
    if await h.read(1) != 0x4027:
        problems.append("timing register did not read back")
    finish(h, *problems, *codes_problems(h, fref))
