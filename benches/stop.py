#!/usr/bin/env python3
"""Core clock when a reset stops the oscillator"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nitka import measure, spice  # noqa: E402
import vco  # noqa: E402
import wake  # noqa: E402

BAND = 16
VCO_ON = 1e-9
OUT_ON = 20e-9
STOP = 27e-9
# Three stops a third of a core period apart, about 130 ps at 2.55 GHz.
OFFSETS = (0.0, 130e-12, 260e-12)
AFTER = 4e-9
# Run once to 0.1 ns before the first stop and carry that run on for each stop in a child process forked
# from its state, because the three runs are the same for 26.9 of their 31 ns.
SHARED_MARGIN = 0.1e-9
EDGE = 50e-12
RUNNING_LEAST = 4
VECTORS = ["v(spine)", "v(vco_en)", "v(out_en)"]


def pwl(vdd, rise, fall=None):
    """An enable that rises at rise and, where fall is given, falls there."""
    points = f"0 0 {rise:.4e} 0 {rise + EDGE:.4e} {vdd}"
    if fall is not None:
        points += f" {fall:.4e} {vdd} {fall + EDGE:.4e} 0"
    return points


def deck(vdd):
    """Oscillator, OUTDIV, OUTDRV and the spine with both enables held high, for alter to drop them."""
    bits = "\n".join(f"Vb{index} b{index} 0 {vdd if (BAND >> index) & 1 else 0}" for index in range(5))
    return f"""* oscillator stopped by a reset with the core clock running
{spice.includes()}.include sg13g2_stdcell.spice
.include models/coil.sp
.include models/spine.sp
.include blocks/osc.sp
.options klu method=trap
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* bias, with the pumps' reference diodes as loads
Xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
Xload_cpp icpp icpp vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
Xload_cpi icpi icpi vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* tuning held as in lock
Vvint vint 0 {vdd / 2}
Xlf vprop vint vcm 0 lf
Xw_vprop vprop 0 cparasitic c=20f
{bits}

* enables from CTRL's output flops, both cleared by the same reset
Vvco_en vco_drive 0 PWL({pwl(vdd, VCO_ON)})
Rvco_en vco_drive vco_in 200
Xvco_en vco_en vco_in vdd 0 sg13g2_buf_1
Vout_en out_drive 0 PWL({pwl(vdd, OUT_ON)})
Rout_en out_drive out_in 200
Xout_en out_en out_in vdd 0 sg13g2_buf_1
Xw_en out_en 0 cparasitic c=5f

* oscillator, kicked about as hard as its own noise
Xosc vint vprop b0 b1 b2 b3 b4 vco_en ivco vvar ckd ckp ckn vdd 0 osc
Ikick 0 xosc.outp PULSE(0 10u {VCO_ON:.4e} 1p 1p 5p 1n)
Xw_ckd ckd 0 cparasitic c=6f
XLdp ckd_load ckd aux aux sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XLdn ckd_load ckd 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xw_ckp ckp 0 cparasitic c=4f
Xw_ckn ckn 0 cparasitic c=4f

* core clock
Xoutdiv ckp ckn out_en iout core vdd 0 outdiv
Xw_core core 0 cparasitic c=4f
Xoutdrv core spine_near vdd 0 outdrv
Xspine spine_near spine 0 spine
.end
"""


def stop_lines(vdd, stop, folder, name):
    """Control lines that drop both enables at stop, carry the run on to AFTER past it, and write the spine."""
    return ["delete all",
            f"alter @vvco_en[pwl] = [ {pwl(vdd, VCO_ON, stop)} ]",
            f"alter @vout_en[pwl] = [ {pwl(vdd, OUT_ON, stop)} ]",
            f"stop when time > {stop + AFTER:.4e}",
            "resume",
            f"wrdata {Path(folder) / name}.txt {' '.join(VECTORS)}"]


def stop_pulses(time, wave, vdd, stop, share=wake.RUNT_SHARE):
    """Half-period while running, the pulses that end after the stop, and the runts among them.

    A pulse that is cut short, or does not reach 80% of vdd, is a runt. After the last edge the
    spine must stay below 20% or above 80% of vdd, or its swing stopped part way and counts as one
    more runt.
    """
    time, wave = measure.check_trace(time, wave)
    running = [pulse for pulse in wake.pulses(time, wave, vdd, 0.0) if pulse[0] + pulse[1] < stop]
    if len(running) < RUNNING_LEAST:
        raise measure.MeasureError(f"only {len(running)} core-clock pulses before the stop")
    half = float(np.median(np.diff([start for start, _, _ in running]))) / 2
    ending = [pulse for pulse in wake.pulses(time, wave, vdd, stop - 2 * half) if pulse[0] + pulse[1] >= stop]
    runts = sum(1 for _, width, top in ending if width < share * half or top < 0.8 * vdd)

    edges = np.concatenate([measure.crossings(time, wave, vdd / 2, edge) for edge in ("rise", "fall")])
    last = max(float(np.max(edges)), stop) + half / 2
    tail = wave[time > last]
    if len(tail) == 0:
        raise measure.MeasureError("the run ends within half a period of the spine's last edge")
    level = np.median(tail)
    settled = np.all(tail < 0.2 * vdd) if level < vdd / 2 else np.all(tail > 0.8 * vdd)
    return half, len(ending), runts + (0 if settled else 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"stop bench at {corner}, vdd {vdd} V", flush=True)

    # run to just before the first stop once, then stop at three phases of the core clock from there
    session = spice.Session(folder)
    session.commands("init", ["set wr_singlescale", "set wr_vecnames"])
    session.load(deck(vdd), "stop")
    last = STOP + max(OFFSETS) + AFTER
    log = session.run("running", [f"save {' '.join(VECTORS)}", f"stop when time > {STOP - SHARED_MARGIN:.4e}",
                                  vco.transient(last)], paused=True)
    if spice.PAUSED not in log:
        raise spice.SimulationError("the run did not pause before the first stop")
    pulses, runts, halves = 0, 0, []
    for index, offset in enumerate(OFFSETS):
        stop = STOP + offset
        name = f"stop_{index}"
        session.fork(name, stop_lines(vdd, stop, folder, name), paused=True)
        time, wave = measure.read_wrdata(folder / f"{name}.txt")
        if time[-1] < stop + AFTER - 1e-12:
            raise measure.MeasureError(f"{name} ends {(time[-1] - stop) * 1e9:.3f} ns after the stop")
        half, ending, found = stop_pulses(time, wave["v(spine)"], vdd, stop)
        print(f"  stop at {stop * 1e9:.3f} ns: half-period {half * 1e12:.1f} ps, {ending} pulses end after it,"
              f" {found} runts", flush=True)
        pulses, runts = pulses + ending, runts + found
        halves.append(half)

    figures = {"stops": len(OFFSETS), "pulses_after_stop": pulses, "runt_pulses": runts,
               "half_period_ps": float(np.median(halves)) * 1e12, "bench_cpu_s": spice.cpu_seconds()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"stop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
