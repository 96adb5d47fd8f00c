#!/usr/bin/env python3
"""Reset test of CTRL in Icarus"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import spice  # noqa: E402

SOURCES = ("tests/rtl/reset_tb.sv", "tests/rtl/plant.sv", "rtl/ctrl.sv")
STATES = ("RESET", "BIAS", "START", "SEARCH", "GAIN", "CLOSE", "LOCKING", "LOCKED", "STANDBY", "WAKE", "FAIL")

REACHED = re.compile(r"reached (\w+) at (\d+) ns, (\d+) ns after release")
NEVER = re.compile(r"never reached (\w+)")
CHECK = re.compile(r"check (\w+) (asserted|held|released|read_[0-9a-f]{2}): bits (\d+) unknown (\d+) wrong (\d+)")
FLAGGED = re.compile(r"(unknown|wrong) (\w+(?:\[\d+\])?) in (\w+) (\S+)")


class LogError(RuntimeError):
    pass


def state_of(name, number):
    if name not in STATES:
        raise LogError(f"line {number}: unknown state {name}")
    return name


def parse_log(text):
    """Figures of the testbench's log. Any line of another form, or a log cut short, raises LogError."""
    reached = {}
    never = set()
    resets = set()
    unknown_bits = set()
    wrong_bits = set()
    widths = set()
    flagged = {"unknown": 0, "wrong": 0}
    checks = 0
    done = False

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise LogError(f"line {number}: output after the end of the test")

        if match := REACHED.fullmatch(line):
            reached.setdefault(state_of(match[1], number), int(match[3]) * 1e-9)
        elif match := NEVER.fullmatch(line):
            never.add(state_of(match[1], number))
        elif match := FLAGGED.fullmatch(line):
            state_of(match[3], number)
            (unknown_bits if match[1] == "unknown" else wrong_bits).add(match[2])
            flagged[match[1]] += 1
        elif match := CHECK.fullmatch(line):
            state = state_of(match[1], number)
            bits, unknown, wrong = int(match[3]), int(match[4]), int(match[5])

            # the flagged bits listed above a check must add up to its counts
            if (unknown, wrong) != (flagged["unknown"], flagged["wrong"]):
                raise LogError(f"line {number}: {unknown} unknown and {wrong} wrong counted, "
                               f"{flagged['unknown']} and {flagged['wrong']} listed")
            flagged = {"unknown": 0, "wrong": 0}
            widths.add(bits)
            checks += 1
            if match[2] == "asserted":
                resets.add(state)
        elif line == "done":
            done = True
        else:
            raise LogError(f"line {number}: cannot read '{line}'")

    if not done:
        raise LogError("the log ends before the test did")
    if any(flagged.values()):
        raise LogError("flagged bits after the last check")
    if checks == 0:
        raise LogError("the log holds no check")
    if len(widths) != 1:
        raise LogError(f"checks of different widths: {sorted(widths)}")

    return {
        "unknown_outputs": len(unknown_bits),
        "wrong_outputs": len(wrong_bits),
        "outputs_checked": widths.pop(),
        "states_reset": len(resets),
        "checks": checks,
        "reached": reached,
        "missing": [state for state in STATES if state not in reached or state not in resets],
    }


def run(folder):
    """Compile and run the testbench, echoing its progress, and return its log."""
    print("compiling CTRL, the plant and the reset testbench", flush=True)
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr}")

    print("running the reset testbench", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as simulation:
        for line in simulation.stdout:
            lines.append(line)
            if line.startswith(("reached", "never", "unknown", "wrong")) or " asserted:" in line:
                print("  " + line.rstrip(), flush=True)
    log = "".join(lines)
    (folder / "reset_tb.log").write_text(log)
    if simulation.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulation.returncode}")
    return log


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="nitka-reset-"))
    print(f"working in {folder}", flush=True)

    try:
        figures = parse_log(run(folder))
    except (OSError, RuntimeError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    lock_time = figures["reached"].get("LOCKED")
    if lock_time is not None:
        print(f"LOCKED reached {lock_time * 1e6:.1f} us after the release of reset")
    print(f"{figures['checks']} checks of every output bit")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"wrong_outputs = {figures['wrong_outputs']}")
    print(f"outputs_checked = {figures['outputs_checked']}")
    print(f"states_reset = {figures['states_reset']}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")

    if figures["missing"]:
        print(f"reset test failed: never reached or reset in {', '.join(figures['missing'])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
