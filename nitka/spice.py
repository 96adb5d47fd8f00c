"""ngspice runs for the command benches"""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


def spiceinit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    cells = pdk / "libs.ref" / "sg13g2_stdcell" / "spice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} {cells} )")
    return "\n".join(lines) + "\n"


def includes():
    """The corner's models and the listed cells, as the sign-off tool hands them over."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{variable} is not set to a file")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# Every control section ends by printing the run's cost, which the cost record reads.
USAGE = "rusage all"
USAGE_FIELDS = {"analysis_s": "Total analysis time (seconds)", "points": "Transient timepoints",
                "rejected": "Rejected timepoints", "iterations": "Transient iterations"}
RECORD = "runs.csv"
RECORD_HEADER = "run,cpu_s,analysis_s,points,rejected,iterations\n"
record_lock = threading.Lock()


def with_usage(deck):
    """The deck with USAGE as the last command of its control section."""
    end = deck.rfind("\n.endc")
    if end < 0 or USAGE in deck[deck.rfind(".control"):end]:
        return deck
    return deck[:end] + f"\n{USAGE}" + deck[end:]


def usage(log):
    """Analysis CPU seconds, time points, rejected points and Newton iterations of the transients, from
    the last block that 'rusage all' printed."""
    starts = [match.start() for match in re.finditer(r"^Total iterations\s*=", log, re.M)]
    if not starts:
        raise SimulationError("the log holds no rusage block")
    block = log[starts[-1]:]
    values = {}
    for key, label in USAGE_FIELDS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", block, re.M)
        if len(found) != 1:
            raise SimulationError(f"{len(found)} lines of '{label}' in the rusage block, need exactly one")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise SimulationError(f"{label} = {found[0]} is not a number") from None
    for key in ("points", "rejected", "iterations"):
        if not values[key].is_integer() or values[key] < 0:
            raise SimulationError(f"{USAGE_FIELDS[key]} = {values[key]} is not a count")
        values[key] = int(values[key])
    return values


def record(folder, name, cpu, log):
    """Add the run's CPU seconds and counts to the cost record of the bench's folder."""
    top = Path(os.environ.get("SIGNOFF_DIR", folder))
    try:
        run_name = (Path(folder) / name).resolve().relative_to(top.resolve())
    except ValueError:
        run_name = Path(folder) / name
    try:
        counts = usage(log)
        row = [f"{counts['analysis_s']:.2f}", str(counts["points"]), str(counts["rejected"]),
               str(counts["iterations"])]
    except SimulationError:
        row = ["", "", "", ""]
    with record_lock:
        path = top / RECORD
        new = not path.exists()
        with open(path, "a") as table:
            if new:
                table.write(RECORD_HEADER)
            table.write(",".join([str(run_name), f"{cpu:.2f}"] + row) + "\n")


NGSPICE = "ngspice"


def run(deck, folder, name):
    """Run one deck in batch mode and return its log, the printed output and then the messages; any
    failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(with_usage(deck))
    path = folder / f"{name}.log"
    messages = folder / f"{name}.messages"

    # Keep ngspice's messages out of its printed output until it ends. They go out at once, and the
    # output in blocks, so in one file a message can land inside a printed number (at fast, within
    # a held pump current).
    # wait4 gives this ngspice's own CPU time, which threads running beside it don't share
    with open(path, "w") as output, open(messages, "w") as errors:
        process = subprocess.Popen([NGSPICE, "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=errors)
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(path, "a") as output:
        output.write(messages.read_text(errors="replace"))
    messages.unlink()
    log = path.read_text(errors="replace")
    record(folder, name, resources.ru_utime + resources.ru_stime, log)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "aborted" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
        if "timestep too small" in lowered or " failed!" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return log


KLU = re.compile(r"^(\.options\b[^\n]*?)\s+klu\b", re.M | re.I)


def run_any_solver(deck, folder, name):
    """Run a deck on KLU, and once more on ngspice's default solver where KLU finds no operating point.

    With the extracted pumps, KLU finds no operating point of the whole deck at fast, where gmin and
    source stepping on the default solver find one; a transient there takes about 1.8 times as long.
    """
    try:
        return run(deck, folder, name)
    except SimulationError:
        log = (Path(folder) / f"{name}.log").read_text().lower()
        if "operating point could not be simulated" not in log or not KLU.search(deck):
            raise
    print(f"  {name}: KLU found no operating point, so it runs again on the default solver", flush=True)
    return run(KLU.sub(r"\1", deck, count=1), folder, name)


def cpu_seconds():
    """CPU time of this process and of every ngspice it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
