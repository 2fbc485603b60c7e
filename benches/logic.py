#!/usr/bin/env python3
"""The logic against the model's plant, with its lint, synthesis and reset checks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("propel_lane.sv", "propel_cal.sv", "propel_logic.sv")]
TOP = "propel_logic"
TB = ROOT / "tb"
COLD_START_RATES = (400, 500, 600)


class Tally:
    def __init__(self):
        self.failures = 0
        self.cases = 0
        self.cold_starts = 0
        self.cold_start_failures = 0

    def check_failed(self, check, reason):
        self.failures += 1
        bench.note(bench.FOLDER, f"logic: {check} failed: {reason}")


def run_tool(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, text=True)
    return result.returncode, log.read_text(errors="replace")


def lint(tally, folder):
    if not shutil.which("verilator"):
        return tally.check_failed("lint", "verilator is not installed")
    code, text = run_tool(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)],
                          folder, "lint.log")
    if code != 0 or re.search(r"%(Warning|Error)", text):
        first = next((line for line in text.splitlines() if line.startswith("%")), f"exit code {code}")
        return tally.check_failed("lint", first)
    print("lint_warnings = 0")


def synthesis(tally, folder):
    if not shutil.which("yosys"):
        return tally.check_failed("synthesis", "yosys is not installed")
    script = (f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}; check -assert; "
              f"tee -o {folder / 'synth_stat.txt'} stat")
    code, text = run_tool(["yosys", "-q", "-l", "synth.log", "-p", script], folder, "synth_out.log")
    log = (folder / "synth.log").read_text(errors="replace") if (folder / "synth.log").exists() else text
    if code != 0:
        return tally.check_failed("synthesis", f"yosys exit code {code}, see synth.log")
    latches = len(re.findall(r"\$_?dlatch|\$_DLATCH|Latch inferred", log, flags=re.IGNORECASE))
    stat = (folder / "synth_stat.txt").read_text() if (folder / "synth_stat.txt").exists() else ""
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", stat, flags=re.MULTILINE)
    if not cells:
        return tally.check_failed("synthesis", "no cell count in the statistics")
    print(f"latches = {latches}")
    print(f"cells = {cells.group(1)}")
    if latches:
        tally.check_failed("synthesis", f"{latches} latch lines in the log")


def cocotb_cases(tally, folder, model_path, testcase):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        return tally.check_failed("cocotb", "cocotb is not installed (python3 -m pip install cocotb)")
    if not shutil.which("iverilog"):
        return tally.check_failed("cocotb", "iverilog is not installed")
    if not (Path(model_path) / "model" / "plant.py").exists():
        return tally.check_failed("cocotb", f"no model/plant.py under {model_path}")
    bench.note(folder, f"logic: plant from {Path(model_path) / 'model' / 'plant.py'}")
    build = folder / "sim_build"
    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     build_args=["-Wno-sensitivity-entire-array"], always=True, log_file=log)
        # the runner hands its own sys.path to the simulator's python
        for path in (str(model_path), str(TB)):
            if path not in sys.path:
                sys.path.insert(0, path)
        environment = {"PROPEL_MODEL_PATH": str(model_path)}
        results = runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                              results_xml=str(folder / "results.xml"), extra_env=environment, seed=1,
                              testcase=testcase, log_file=log)
    except Exception as error:  # the runner raises on a failed build or a crashed simulator
        return tally.check_failed("cocotb", f"{type(error).__name__}: {error}")
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        return tally.check_failed("cocotb", f"results unreadable: {error}")
    cases = list(tree.iter("testcase"))
    if not cases:
        return tally.check_failed("cocotb", "no case ran")
    for case in cases:
        tally.cases += 1
        failed = case.find("failure") is not None or case.find("error") is not None
        cold = (case.get("name") or "").startswith("cold_start_")
        tally.cold_starts += cold
        if failed:
            tally.failures += 1
            tally.cold_start_failures += cold
            detail = case.find("failure") if case.find("failure") is not None else case.find("error")
            message = (detail.get("message") or detail.text or "").strip().splitlines()
            bench.note(folder, f"logic: case {case.get('name')} failed: {message[0] if message else ''}")
        else:
            bench.note(folder, f"logic: case {case.get('name')} passed")


def reset_test(tally, folder):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        return tally.check_failed("reset test", "iverilog is not installed")
    image = folder / "reset.vvp"
    code, text = run_tool(["iverilog", "-g2012", "-Wno-sensitivity-entire-array", "-o", str(image), "-s",
                           "reset_tb", str(TB / "reset_tb.sv"), *map(str, RTL)], folder, "reset_build.log")
    if code != 0:
        return tally.check_failed("reset test", f"iverilog exit code {code}, see reset_build.log")
    code, text = run_tool(["vvp", "-n", str(image)], folder, "reset.log")
    errors = re.search(r"^reset_errors = (\d+)$", text, flags=re.MULTILINE)
    checks = re.search(r"^reset_checks = (\d+)$", text, flags=re.MULTILINE)
    tally.cases += 1
    if code != 0 or not errors or not checks or int(checks.group(1)) == 0:
        return tally.check_failed("reset test", f"no result (exit code {code}), see reset.log")
    if int(errors.group(1)):
        tally.failures += 1
        bench.note(folder, f"logic: case reset failed: {errors.group(1)} checks saw an unknown output")
    else:
        bench.note(folder, f"logic: case reset passed ({checks.group(1)} checks)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR, else build/logic/bench)")
    parser.add_argument("--model-path", default=str(ROOT), help="folder holding the model package")
    parser.add_argument("--case", action="append", help="run only this cocotb case (repeatable)")
    options = parser.parse_args()

    if options.workdir:
        folder = Path(options.workdir)
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic" / "bench"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench.FOLDER = folder

    tally = Tally()
    lint(tally, folder)
    synthesis(tally, folder)
    cocotb_cases(tally, folder, Path(options.model_path).resolve(), options.case)
    reset_test(tally, folder)

    bench.figure("failures", tally.failures)
    bench.figure("cases", tally.cases)

    # one cold start at each rate, so a missing one is a failure of this figure too
    if tally.cold_starts != len(COLD_START_RATES):
        bench.note(folder, f"logic: {tally.cold_starts} cold-start cases ran, not {len(COLD_START_RATES)}")
    bench.figure("cold_start_failures", tally.cold_start_failures + abs(len(COLD_START_RATES) - tally.cold_starts))
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("logic", main, figures=("failures", "cases"))
