#!/usr/bin/env python3
"""CTRL's routed timing and violations"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import spice  # noqa: E402

FLOW = ROOT / "build" / "flow"
DONE = FLOW / "ctrl.done"
PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
VARIANT = "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"== (\w+)")
WORST = re.compile(rf"worst slack (max|min) ({NUMBER})")
POINT = re.compile(rf"({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)")
ARRIVAL = re.compile(rf"({NUMBER})\s+data arrival time")
UNROUTED = re.compile(r"unrouted nets (\d+) of (\d+)")
DRC_TYPE = re.compile(r"violation type: (.+)")
DRC_DETAIL = re.compile(r"(srcs|comment|bbox|layer)\b.*")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
AREA = re.compile(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.")
STEP_CPU = re.compile(rf"CPU time: user ({NUMBER}) sys ({NUMBER}) ")

# Each corner's session loads that corner's Liberty alone, with the SPEF that the flow's last step
# extracted from the routed layout, and the flow's final constraints, which carry its derate. The
# derate is measured as the ratio of one register pair's delays with it and with it removed.
TIMING_SCRIPT = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4

# count signal nets with two or more pins and no routed wire
set signal 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  incr signal
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "== routing"
puts "unrouted nets $unrouted of $signal"

# report the worst register pair of each kind with the derate
set registers_from [all_registers -clock_pins]
set registers_to [all_registers -data_pins]
foreach {{kind delay}} {{late max early min}} {{
  set ends [find_timing_paths -path_delay $delay -from $registers_from -to $registers_to]
  set start [get_property [lindex $ends 0] startpoint]
  set end [get_property [lindex $ends 0] endpoint]
  set pair($kind) [list [get_cells -of_objects $start] $end]
  puts "== ${{kind}}_derated"
  report_checks -path_delay $delay -from [lindex $pair($kind) 0] -to [lindex $pair($kind) 1] \\
    -endpoint_path_count 4 -digits 6
}}

# report the same pairs without it
unset_timing_derate
foreach {{kind delay}} {{late max early min}} {{
  puts "== ${{kind}}_plain"
  report_checks -path_delay $delay -from [lindex $pair($kind) 0] -to [lindex $pair($kind) 1] \\
    -endpoint_path_count 4 -digits 6
}}
"""


class ReportError(RuntimeError):
    pass


def read_text(path):
    """Text of a file that the bench needs; a missing one raises ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Lines of an openroad log, split at its '== NAME' lines."""
    blocks = {}
    name = None
    for line in text.splitlines():
        if match := SECTION.fullmatch(line.strip()):
            name = match[1]
            if name in blocks:
                raise ReportError(f"section {name} appears twice")
            blocks[name] = []
        elif name is not None:
            blocks[name].append(line)
    return blocks


def section(blocks, name):
    if name not in blocks:
        raise ReportError(f"section {name} is missing from the timing log")
    return blocks[name]


def worst_slack(lines, kind):
    """The one 'worst slack max|min X' line of a section, in ns."""
    found = [line.strip() for line in lines if line.strip().startswith("worst slack")]
    if len(found) != 1:
        raise ReportError(f"{len(found)} worst slack lines where one was expected")
    match = WORST.fullmatch(found[0])
    if match is None:
        raise ReportError(f"unread slack line: {found[0]}")
    if match[1] != kind:
        raise ReportError(f"expected a {kind} slack, found {match[1]}")
    return float(match[2])


def parse_paths(lines):
    """Paths of a report_checks listing, each with its (edge, pin) points on the data side, the time at its
    launching clock pin and its data arrival time."""
    paths = []
    current = None
    for line in lines:
        text = line.strip()
        if text.startswith("Startpoint:"):
            current = {"points": [], "launch": None, "arrival": None}
            paths.append(current)
        elif current is None or current["arrival"] is not None:
            continue
        elif match := ARRIVAL.fullmatch(text):
            current["arrival"] = float(match[1])
        elif match := POINT.fullmatch(text):
            if current["launch"] is None:
                current["launch"] = float(match[2])
            current["points"].append((match[3], match[4]))
    if not paths:
        raise ReportError("a path listing with no path")
    for path in paths:
        if path["launch"] is None or path["arrival"] is None or len(path["points"]) < 2:
            raise ReportError("a timing path without its launching pin or its data arrival time")
    return paths


def derate_ratio(derated_lines, plain_lines):
    """Ratio of each path's delay from its launching clock pin with the derate to the same path's without
    it. Every path that the two listings share must give the same ratio."""
    plain = {tuple(path["points"]): path for path in parse_paths(plain_lines)}
    ratios = []
    for path in parse_paths(derated_lines):
        match = plain.get(tuple(path["points"]))
        if match is None:
            continue
        base = match["arrival"] - match["launch"]
        if base <= 0:
            raise ReportError("a path with no delay after its launching pin")
        ratios.append((path["arrival"] - path["launch"]) / base)
    if not ratios:
        raise ReportError("no path appears both with and without the derate")
    if max(ratios) - min(ratios) > 1e-3:
        raise ReportError(f"the derate differs between paths, {min(ratios):.5f} to {max(ratios):.5f}")
    return sum(ratios) / len(ratios)


def parse_unrouted(lines):
    """Signal nets with no routed wire, as the timing session counted them."""
    found = [UNROUTED.fullmatch(line.strip()) for line in lines if line.strip()]
    if len(found) != 1 or found[0] is None:
        raise ReportError("no single count of unrouted nets in the timing log")
    if int(found[0][2]) == 0:
        raise ReportError("the timing session found no signal nets")
    return int(found[0][1])


def parse_timing(text):
    """Setup and hold slack, the late and early derate and the unrouted nets, from one corner's log."""
    blocks = sections(text)
    late = derate_ratio(section(blocks, "late_derated"), section(blocks, "late_plain"))
    early = derate_ratio(section(blocks, "early_derated"), section(blocks, "early_plain"))
    return {
        "setup": worst_slack(section(blocks, "setup"), "max"),
        "hold": worst_slack(section(blocks, "hold"), "min"),
        "late_pct": (late - 1) * 100,
        "early_pct": (1 - early) * 100,
        "unrouted": parse_unrouted(section(blocks, "routing")),
    }


def parse_drc(text):
    """Violations in the detailed router's DRC report; an empty report is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_TYPE.fullmatch(line.strip()):
            count += 1
        elif not (count and line[0].isspace() and DRC_DETAIL.fullmatch(line.strip())):
            raise ReportError(f"DRC report line {number} unread: {line.strip()}")
    return count


def parse_route_log(text):
    """The router's count after its last iteration, and the net antenna violations of the last antenna check."""
    if "Design has unrouted nets" in text:
        raise ReportError("the routing log reports unrouted nets")
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise ReportError("the routing log has no count of violations")
    antennas = ANTENNA.findall(text)
    if not antennas:
        raise ReportError("the routing log has no antenna check")
    return int(counts[-1]), int(antennas[-1])


def parse_area(text):
    """Standard cell area in um2, from the last report_design_area line of the final report's log."""
    found = AREA.findall(text)
    if not found:
        raise ReportError("the final report has no design area")
    return float(found[-1][0])


def combine(timing, drc, route_log, area):
    """The bench's figures from each corner's timing and the flow's reports."""
    router_count, antennas = route_log
    if router_count != drc:
        raise ReportError(f"the DRC report lists {drc} violations and the router's log {router_count}")
    if sorted(timing) != sorted(CORNERS):
        raise ReportError(f"timing for {sorted(timing)} where {sorted(CORNERS)} were expected")
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold"]
    unrouted = max(corner["unrouted"] for corner in timing.values())
    figures["violations"] = drc + antennas + unrouted

    # The reports give 6 digits, which leaves the ratio of the shortest paths within 0.001%.
    derate = min(min(corner["late_pct"], corner["early_pct"]) for corner in timing.values())
    figures["derate_pct"] = round(derate, 2)
    figures["area_um2"] = area
    return figures


def parse_step_cpu(text):
    """CPU seconds of one step of the flow, from the time line that the kit's flow ends each log with."""
    found = [STEP_CPU.search(line) for line in text.splitlines() if "CPU time:" in line]
    if len(found) != 1:
        raise ReportError(f"{len(found)} CPU time lines where one was expected")
    if found[0] is None:
        raise ReportError("unread CPU time line")
    return float(found[0][1]) + float(found[0][2])


def step_cpu(logs):
    """CPU seconds of every step of the flow, by the name of its log, in the order of the steps."""
    paths = sorted(Path(logs).glob("*.log"))
    if not paths:
        raise ReportError(f"no step logs in {logs}")
    steps = {}
    for path in paths:
        try:
            steps[path.stem] = parse_step_cpu(read_text(path))
        except ReportError as error:
            raise ReportError(f"{path.name}: {error}") from None
    return steps


def bench_cpu(own, steps, built):
    """The bench's CPU seconds with the flow's counted once: within its own where this run built the
    flow, or else from the flow's step logs."""
    return own if built else own + sum(steps.values())


def make_flow():
    """Build the flow through the project's make rule; True where this run built it rather than found it
    up to date."""
    before = DONE.stat().st_mtime_ns if DONE.is_file() else None
    print("making the flow", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT)
    if result.returncode != 0:
        raise ReportError(f"make flow stopped with {result.returncode}")
    if not DONE.is_file():
        raise ReportError(f"make flow left no {DONE}")
    return before is None or DONE.stat().st_mtime_ns != before


def flow_folders(flow):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return flow / "results" / tail, flow / "reports" / tail, flow / "logs" / tail


def time_corner(corner, results, folder):
    """One openroad session with one corner's Liberty; returns its log."""
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set, so the kit's Liberty can't be found")
    if shutil.which("openroad") is None:
        raise ReportError("openroad is not on the PATH")
    library = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    inputs = {"odb": results / "6_final.odb", "sdc": results / "6_final.sdc", "spef": results / "6_final.spef",
              "lib": library}
    for path in inputs.values():
        if not path.is_file():
            raise ReportError(f"missing {path}")

    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(**inputs))
    print(f"timing the {corner} corner with {library.name} and the flow's extracted SPEF", flush=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True)
    log = folder / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"openroad stopped with {result.returncode} at the {corner} corner, see {log}")
    return result.stdout


def area_um2(flow):
    """CTRL's standard cell area from the finished flow."""
    return parse_area(read_text(flow_folders(Path(flow))[2] / "6_report.log"))


def measure(flow, folder):
    results, reports, logs = flow_folders(flow)

    # time each corner alone
    timing = {}
    for corner in CORNERS:
        timing[corner] = parse_timing(time_corner(corner, results, folder))
        print(f"  setup {timing[corner]['setup']:.4f} ns, hold {timing[corner]['hold']:.4f} ns, derate late "
              f"{timing[corner]['late_pct']:.3f}% and early {timing[corner]['early_pct']:.3f}%, "
              f"{timing[corner]['unrouted']} unrouted nets", flush=True)

    # read the flow's reports
    print("reading the router's DRC report, the routing log and the final report", flush=True)
    drc = parse_drc(read_text(reports / "5_route_drc.rpt"))
    route_log = parse_route_log(read_text(logs / "5_2_route.log"))
    area = area_um2(flow)
    print(f"  {drc} DRC and {route_log[1]} antenna violations, {area:.0f} um2 of cells", flush=True)
    return combine(timing, drc, route_log, area)


def report_steps(flow):
    """The flow's CPU by step, printed as the steps' logs give it."""
    steps = step_cpu(flow_folders(flow)[2])
    print("flow CPU by step:", flush=True)
    for name, seconds in steps.items():
        print(f"  {name:28s} {seconds:7.1f} s")
    print(f"  {'all':28s} {sum(steps.values()):7.1f} s", flush=True)
    return steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow-dir", type=Path,
                        help="WORK_HOME of a finished flow to read, in place of making build/flow")
    arguments = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="nitka-flow-"))
    try:
        built = arguments.flow_dir is None and make_flow()
        flow = (arguments.flow_dir or FLOW).resolve()
        print(f"reading the flow under {flow}, working in {folder}", flush=True)
        figures = measure(flow, folder)
        steps = report_steps(flow)
    except (ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    if not built:
        print("the flow was built before this run, so its CPU is taken from its step logs")
    figures["flow_cpu_s"] = round(sum(steps.values()), 1)
    figures["bench_cpu_s"] = round(bench_cpu(spice.cpu_seconds(), steps, built), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
