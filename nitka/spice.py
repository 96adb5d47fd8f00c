"""ngspice runs for the command benches"""

import os
import re
import subprocess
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


def run(deck, folder, name):
    """Run one deck in batch mode and return its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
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
