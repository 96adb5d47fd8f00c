#!/usr/bin/env python3
"""Loop model bench"""

import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nitka import characterise, model, spice  # noqa: E402
from nitka.measure import MeasureError  # noqa: E402
import logic  # noqa: E402

PN_OFFSET = 1e6
PN_CARRIER = 5.2e9
RELOCK_CYCLES = 1000
LIMITS = ROOT / "signoff" / "nitka.limits.toml"
RELOCK_FIGURE = "model.relock_us"


def relock_run(folder, corner, temp, limits=LIMITS):
    """Whether this run is the one that the relock row's own temperature adds at the corner.

    The sign-off tool runs the bench once more at every corner for the row's `at` point, in a folder
    named after the corner and that point (tt_temp_125). The corner's own temperature can't tell the two
    runs apart at slow, which is at 125 C already, so the folder's name decides, and the run's
    temperature must be the row's too. Any doubt (a limits file or row that can't be read, an `at` of
    more than one temperature, another folder) runs the whole bench. Note that `signoff sim --at
    temp=125` puts every row's run in such a folder, and the jitter and phase noise rows then fail as not
    measured.
    """
    try:
        with open(limits, "rb") as handle:
            rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("figure") == RELOCK_FIGURE]
    except (OSError, tomllib.TOMLDecodeError, AttributeError):
        return False
    if len(rows) != 1 or not isinstance(rows[0].get("at"), dict) or set(rows[0]["at"]) != {"temp"}:
        return False
    point = rows[0]["at"]["temp"]
    if isinstance(point, bool) or not isinstance(point, (int, float)) or not math.isfinite(point):
        return False
    name = re.sub(r"[^\w.+-]", "_", f"{corner} temp={point}")
    return Path(folder).name == name and math.isclose(float(temp), float(point), abs_tol=1e-9)


def vco_phase_noise(params, offset=PN_OFFSET, carrier=PN_CARRIER):
    """Free-running oscillator noise (dBc/Hz) at offset from carrier, every part summed."""
    vco = params["noise"]["vco"]
    offsets = np.log10(vco["offset_hz"])
    if not offsets[0] <= math.log10(offset) <= offsets[-1]:
        raise model.ModelError(f"the oscillator noise does not reach {offset:g} Hz")
    shift = 20 * math.log10(carrier / vco["carrier_hz"])
    total = sum(10 ** (np.interp(math.log10(offset), offsets, values) / 10)
                for values in vco["parts"].values())
    return 10 * math.log10(total) + shift


def figures(params, chosen, relock_phases=9, noise=True):
    """Every printed figure from the parameter set and the band and icp that calibration chose at each N,
    the jitter only where noise is set."""
    result = {"bw_mhz": {}, "peaking_db": {}, "relock_us": {}, **({"jitter_ps": {}} if noise else {})}
    for n, (band, icp) in chosen.items():
        bandwidth, peaking = model.bandwidth(params, n, band, icp)
        result["bw_mhz"][n] = bandwidth / 1e6
        result["peaking_db"][n] = peaking
        if noise:
            result["jitter_ps"][n] = model.jitter(params, n, band, icp)["total_s"] * 1e12
        try:
            result["relock_us"][n] = model.relock(params, n, band, icp, phases=relock_phases,
                                                  cycles=RELOCK_CYCLES)["time_s"] * 1e6
        except model.NotSettled as error:
            # a loop that never settles is judged by the run's length, which lies beyond the limit
            result["relock_us"][n] = RELOCK_CYCLES / params["fref_hz"] * 1e6
            print(f"at N {n}: {error}; relock taken as the run's {result['relock_us'][n]:.1f} us", flush=True)
        jitter = f", jitter {result['jitter_ps'][n]:.3f} ps" if noise else ""
        print(f"at N {n}, band {band}, icp {icp}: bandwidth {result['bw_mhz'][n]:.3f} MHz, peaking "
              f"{peaking:.3f} dB{jitter}, relock {result['relock_us'][n]:.3f} us", flush=True)
    return result


def summary(found, coldstart, noise=True):
    """The printed figures: the worst over N of each, and each N's own lock point and codes."""
    for key in ("bw_mhz", "peaking_db", "relock_us") + (("jitter_ps",) if noise else ()):
        if set(found[key]) != set(model.N_VALUES):
            raise model.ModelError(f"{key} lacks an N")
    if set(coldstart) != set(model.N_VALUES):
        raise model.ModelError("a cold start is missing")
    printed = {"bw_min_mhz": min(found["bw_mhz"].values()), "bw_max_mhz": max(found["bw_mhz"].values()),
               "peaking_db": max(found["peaking_db"].values())}
    for n in model.N_VALUES:
        printed[f"vint_lock_{n}_v"] = coldstart[n]["vint_v"]
        printed[f"icp_{n}"] = coldstart[n]["icp"]
        printed[f"band_{n}"] = coldstart[n]["band"]
    if noise:
        printed["jitter_ps"] = max(found["jitter_ps"].values())
    printed["relock_us"] = max(found["relock_us"].values())
    printed["coldstart_us"] = max(result["coldstart_us"] for result in coldstart.values())
    return printed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"model bench at {corner}, {vdd} V, {temp:g} C", flush=True)

    # The relock row's run measures what calibration and relock read, and leaves the noise out.
    relock_only = relock_run(folder, corner, temp)
    use = "plant" if relock_only else "model"
    if relock_only:
        print(f"{folder.name} is the relock row's run: no noise runs, no jitter or phase noise", flush=True)

    # measure the blocks
    params = characterise.measure(folder / "blocks", corner, vdd, temp, use)
    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"parameter set written to {path}, {spice.cpu_seconds():.0f} CPU-s so far", flush=True)

    # calibrate and lock by the RTL around the model
    chosen, coldstart = {}, {}
    for n in model.N_VALUES:
        print(f"cold start of CTRL at N {n}", flush=True)
        result = logic.coldstart(path, n, folder / f"coldstart_{n}")
        chosen[n] = (int(result["band"]), int(result["icp"]))
        coldstart[n] = result
        print(f"  locked after {result['coldstart_us']:.1f} us in band {chosen[n][0]} at icp {chosen[n][1]}, "
              f"vint {result['vint_v']:.4f} V", flush=True)

    # judge the loop at what calibration chose
    found = figures(params, chosen, noise=not relock_only)
    record = {"corner": corner, "vdd_v": vdd, "temp_c": temp, "use": use,
               "chosen": {str(n): {"band": band, "icp": icp} for n, (band, icp) in chosen.items()},
               "coldstart": {str(n): result for n, result in coldstart.items()},
               **{key: {str(n): value for n, value in values.items()} for key, values in found.items()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    printed = summary(found, coldstart, noise=not relock_only)
    if not relock_only:
        print("vco_pn_1mhz_dbc and jitter_ps are estimates from simulated sensitivities and device noise")
        printed["vco_pn_1mhz_dbc"] = vco_phase_noise(params)
    for name, value in printed.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, MeasureError, model.ModelError, spice.SimulationError,
            logic.BenchError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
