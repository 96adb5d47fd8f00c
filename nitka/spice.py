"""ngspice runs for the command benches"""

import ctypes
import os
import re
import resource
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
    try:
        counts = usage(log)
    except SimulationError:
        counts = None
    record_counts(folder, name, cpu, counts)


def record_counts(folder, name, cpu, counts):
    """Add a row of CPU seconds and counts, or of CPU seconds alone where counts is None."""
    top = Path(os.environ.get("SIGNOFF_DIR", folder))
    try:
        run_name = (Path(folder) / name).resolve().relative_to(top.resolve())
    except ValueError:
        run_name = Path(folder) / name
    row = ["", "", "", ""]
    if counts is not None:
        row = [f"{counts['analysis_s']:.2f}", str(counts["points"]), str(counts["rejected"]),
               str(counts["iterations"])]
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
    problem = failure(log)
    if problem:
        raise SimulationError(f"{name}: {problem}")
    return log


KLU = re.compile(r"^(\.options\b[^\n]*?)\s+klu\b", re.M | re.I)
SOURCE_STEPPING = re.compile(r"^(\.options\b[^\n]*?)\s+gminsteps=0\b", re.M | re.I)


def run_any_solver(deck, folder, name):
    """Run a deck, and once more wherever it finds no operating point: with gmin stepping if the deck
    skips it, then on ngspice's default solver if it is on KLU.

    With the extracted pumps, KLU finds no operating point of the whole deck at fast, where gmin and
    source stepping on the default solver find one; a transient there takes about 1.8 times as long.
    """
    attempts = [(deck, None)]
    if SOURCE_STEPPING.search(deck):
        attempts.append((SOURCE_STEPPING.sub(r"\1", deck, count=1),
                         "source stepping found no operating point, so it runs again with gmin stepping"))
    if KLU.search(attempts[-1][0]):
        attempts.append((KLU.sub(r"\1", attempts[-1][0], count=1),
                         "KLU found no operating point, so it runs again on the default solver"))
    for index, (attempt, _) in enumerate(attempts):
        try:
            return run(attempt, folder, name)
        except SimulationError:
            log = (Path(folder) / f"{name}.log").read_text().lower()
            if index == len(attempts) - 1 or "operating point could not be simulated" not in log:
                raise
        print(f"  {name}: {attempts[index + 1][1]}", flush=True)


# Node voltages that 'wrnodev' writes at the end of a run, for the .nodeset of a later run of the
# same circuit
START = "start.ic"
START_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$", re.I)


def nodeset(path, deck, skip=None):
    """.nodeset lines from the node voltages in path, for the nodes that deck leaves free.

    Nodes that a voltage source or an .ic of the deck fixes are left out, and so are those whose names
    skip matches. The .ic holds its own nodes, and KLU has no diagonal element to pin a source's node.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no node voltages to start from")
    fixed = {"0", "gnd"}
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0] in "Vv":
            fixed.update(field.lower() for field in fields[1:3])
        elif fields and fields[0].lower() == ".ic":
            fixed.update(node.lower() for node in re.findall(r"v\(([^()\s]+)\)", line, re.I))
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = START_LINE.match(line.strip())
        if not found:
            raise SimulationError(f"{path}:{number}: not a node voltage: {line.strip()!r}")
        node, text = found.group(1).lower(), found.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{path}:{number}: {text} is not a number") from None
        if node not in fixed and not (skip and skip.search(node)):
            values.append(f"v({node})={value:.6g}")
    if not values:
        raise SimulationError(f"{path}: no free node to start from")
    return "\n".join(".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8))


def cpu_seconds():
    """CPU time of this process and of every ngspice it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# ngspice as a library in this process

LIBRARY = "libngspice.so.0"
PAUSED = "condition met: stop"
_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def failure(text, paused=False):
    """The first line of ngspice's output that voids a run, or None. A pause at a breakpoint prints
    'simulation interrupted', which a run that asked for the pause accepts."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered:
            return line.strip()
        if "timestep too small" in lowered or " failed!" in lowered:
            return line.strip()
        if "simulation interrupted" in lowered and not (paused and PAUSED in text):
            return line.strip()
    return None


def usage_delta(before, after):
    """Counts of the runs between two rusage blocks of one circuit, whose counts add up."""
    delta = {key: after[key] - before.get(key, 0) for key in USAGE_FIELDS}
    if any(value < 0 for value in delta.values()):
        raise SimulationError("a count of the rusage block went down within one circuit")
    return delta


def own_cpu():
    times = resource.getrusage(resource.RUSAGE_SELF)
    return times.ru_utime + times.ru_stime


class Session:
    """ngspice's shared library in this process, for runs that keep a circuit loaded between analyses,
    or pause one and carry it on in forked children, each from the same state.

    The library holds one simulator a process, so a process opens one session.
    """

    opened = False

    def __init__(self, folder):
        if Session.opened:
            raise SimulationError("ngspice's library is already open in this process")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"ngspice's shared library: {error}") from None
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.output = []
        self.exited = None
        self.counts = {}
        self.titles = {}
        self.circuit = None
        self.callbacks = (_PRINT(self._print), _PRINT(self._status), _EXIT(self._exit))
        if self.library.ngSpice_Init(*self.callbacks, None, None, None, None) != 0:
            raise SimulationError("ngspice's library did not start")
        Session.opened = True
        self.commands("init", spiceinit().splitlines())

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, leave, ident, user):
        self.exited = status
        return 0

    def commands(self, name, lines, paused=False):
        """Run control lines, append them and their output to name.log, and return the output."""
        self.output = []
        for line in lines:
            self.output.append(f"-> {line}")
            status = self.library.ngSpice_Command(line.encode())
            if status != 0 or self.exited is not None:
                self.output.append(f"error: '{line}' returned {status}")
                break
        text = "\n".join(self.output) + "\n"
        with open(self.folder / f"{name}.log", "a") as log:
            log.write(text)
        problem = failure(text, paused)
        if problem:
            raise SimulationError(f"{name}: {problem}")
        return text

    def load(self, deck, name):
        """Load a deck with no control section, which becomes the current circuit."""
        if re.search(r"^\s*\.control\b", deck, re.M | re.I):
            raise SimulationError(f"{name}: a deck loaded into a session has no control section")
        if name in self.titles:
            raise SimulationError(f"{name} is loaded already")
        (self.folder / f"{name}.sp").write_text(deck)
        self.commands(name, [f"source {self.folder / f'{name}.sp'}"])
        self.titles[name] = deck.splitlines()[0].strip()
        self.circuit = name
        self.counts[name] = {}

    def select(self, name):
        """Make a loaded circuit current, and check its title."""
        if name == self.circuit:
            return
        if name not in self.titles:
            raise SimulationError(f"{name} is not loaded")
        # ngspice numbers its circuits from the last one loaded
        names = list(self.titles)
        number = len(names) - names.index(name)
        text = self.commands(name, [f"setcirc {number}"])
        if self.titles[name].lower() not in [line.strip().lower() for line in text.splitlines()]:
            raise SimulationError(f"circuit {number} is not {name}")
        self.circuit = name

    def run(self, name, lines, paused=False):
        """Run control lines on the current circuit and record their cost under name."""
        start = own_cpu()
        text = self.commands(name, list(lines) + [USAGE], paused)
        counts = usage(text)
        delta = usage_delta(self.counts[self.circuit], counts)
        self.counts[self.circuit] = counts
        record_counts(self.folder, name, own_cpu() - start, delta)
        return text

    def fork(self, name, lines, paused=False):
        """Run control lines in a child that starts from this session's state, and wait for it."""
        pid = os.fork()
        if pid == 0:
            status = 0
            try:
                self.run(name, lines, paused)
            except (SimulationError, OSError) as error:
                with open(self.folder / f"{name}.log", "a") as log:
                    log.write(f"{error}\n")
                status = 1
            os._exit(status)
        _, status, resources = os.wait4(pid, 0)
        if os.waitstatus_to_exitcode(status) != 0:
            raise SimulationError(f"{name}: the forked run failed, see {name}.log")
        return (self.folder / f"{name}.log").read_text(errors="replace")
