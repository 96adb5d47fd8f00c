#!/usr/bin/env python3
"""Logic bench: CTRL in Icarus against the loop model"""

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import spice  # noqa: E402

TESTS = ROOT / "tests" / "logic"
SOURCES = [ROOT / "rtl" / "ctrl.sv"]
SEED = 1
CORNERS = ("tt", "slow", "fast")
PROGRESS = re.compile(r".*?\b(logic: .*|running \S+ \(\d+/\d+\)|\S+ (?:passed|failed)\b.*)$")


class BenchError(RuntimeError):
    pass


def runner(folder):
    """Icarus through cocotb's runner, with CTRL built in folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb cannot be imported: {error}") from None
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    simulator = get_runner("icarus")
    log = folder / "build.log"
    try:
        simulator.build(sources=SOURCES, hdl_toplevel="ctrl", build_dir=folder / "build",
                        build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=log)
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus could not build CTRL: {error}; see {log}") from None
    return simulator


def follow(log, stop):
    """Print the progress lines of a simulation log while it is written."""
    while not log.exists() and not stop.wait(0.2):
        pass
    if not log.exists():
        return
    with open(log, errors="replace") as stream:
        pending = ""
        while True:
            pending += stream.readline()

            # wait for the rest of a line that is still being written
            if not pending.endswith("\n"):
                if stop.wait(0.5):
                    for line in (pending + stream.read()).splitlines():
                        if match := PROGRESS.match(line):
                            print(match[1], flush=True)
                    return
                continue
            if match := PROGRESS.match(pending.rstrip()):
                print(match[1], flush=True)
            pending = ""


def run(simulator, folder, module, environment, cases=None, progress=False):
    """Run the cocotb module's cases (all, or those named) with the simulator log in folder."""
    results = folder / f"{module}.xml"
    log = folder / f"{module}.log"
    results.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    pattern = "|".join(re.escape(f".{name}") for name in cases) if cases else None
    stop = threading.Event()
    follower = threading.Thread(target=follow, args=(log, stop), daemon=True)
    if progress:
        follower.start()
    try:
        simulator.test(test_module=module, hdl_toplevel="ctrl", build_dir=folder / "build", test_dir=folder,
                       results_xml=str(results), extra_env=environment, seed=SEED, test_filter=pattern,
                       log_file=log)
    except SystemExit as error:
        raise BenchError(f"the simulation of {module} ended with code {error.code}; see {log}") from None
    except RuntimeError as error:
        raise BenchError(f"the simulation of {module} failed: {error}; see {log}") from None
    finally:
        stop.set()
        if progress:
            follower.join()
    return results


def read_results(path):
    """Names of the cases and of those that failed, from cocotb's results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    cases, misses = [], []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        cases.append(name)
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            misses.append(name)
    if not cases:
        raise BenchError(f"{path}: no case was run")
    return cases, misses


def summary(path):
    """Lines that the bench prints for a results file: each failed case, then its figures."""
    cases, misses = read_results(path)
    return [f"miss: {name}" for name in misses] + [f"failures = {len(misses)}", f"cases = {len(cases)}"]


def coldstart(params_path, n, folder):
    """Cold start of CTRL's RTL around the model with params_path at N: time (us), band, icp, vint."""
    if n not in (25, 26):
        raise BenchError(f"N = {n}, and CTRL runs at 25 or 26 only")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "coldstart.json"
    output.unlink(missing_ok=True)
    environment = {"LOGIC_PROBE_PARAMS": str(Path(params_path).resolve()), "LOGIC_PROBE_N": str(n),
                   "LOGIC_PROBE_OUT": str(output)}
    results = run(runner(folder), folder, "probe", environment)
    _, misses = read_results(results)
    if not output.is_file():
        raise BenchError("the cold start wrote no result")
    result = json.loads(output.read_text())
    if misses or not result.get("locked"):
        raise BenchError(f"the cold start at N = {n} did not lock")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", choices=["cases", "coldstart"], default="cases")
    parser.add_argument("arguments", nargs="*", help="coldstart: PARAMS_JSON N FOLDER")
    parser.add_argument("--params-dir", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of params_tt.json, params_slow.json and params_fast.json")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    options = parser.parse_args()

    if options.command == "coldstart":
        if len(options.arguments) != 3:
            parser.error("coldstart takes PARAMS_JSON N FOLDER")
        params, n, folder = options.arguments
        result = coldstart(params, int(n), folder)
        print(f"coldstart_us = {result['coldstart_us']:.2f}")
        print(f"band = {result['band']}")
        print(f"icp = {result['icp']}")
        print(f"vint_v = {result['vint_v']:.4f}")
        return

    # refuse to start without every corner's parameter set
    missing = [name for name in (f"params_{corner}.json" for corner in CORNERS)
               if not (options.params_dir / name).is_file()]
    if missing:
        raise BenchError(f"{options.params_dir} has no {', '.join(missing)}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-"))
    print(f"logic bench in {folder}, parameter sets from {options.params_dir}", flush=True)
    simulator = runner(folder)
    environment = {"LOGIC_PARAMS_DIR": str(options.params_dir.resolve())}
    results = run(simulator, folder, "test_ctrl", environment, options.case or None, progress=True)
    for line in summary(results):
        print(line)
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
