#!/usr/bin/env python3
"""Closed loop on transistors"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nitka import measure, spice  # noqa: E402

N = 25
F_TARGET = 5.0e9
T_REF = 5e-9
FIRST_REF = 1e-9
RELEASE_EDGE = 2
STEP = 60e-12
CYCLES = 60
LAST = 10
ICP_CODE = 7
KICK = 0.05
TRIMS = 3
# The preset is measured with the loop's own time step, because trapezoidal integration at 50 points a
# cycle runs the tank about 0.1% slow, and the loop would start 5 MHz off.
STEP_MAX = 4e-12

PARENTS = """.include sg13g2_stdcell.spice
.include models/coil.sp
.include models/spine.sp
.include blocks/osc.sp
.include blocks/div.sp
.include blocks/nitka.sp
"""


def bits(value, count, prefix, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd * ((value >> index) & 1)}"
                     for index in range(count))


def oscillator_deck(vdd, band, vint):
    return f"""* oscillator at the corner
{spice.includes()}.include models/coil.sp
.include blocks/osc.sp
Vdd vdd 0 {vdd}
Xbias vdd ivco vdd vdd vdd vcm vvar vmid vlo vhi vdd 0 bias
Xosc vint vcm b0 b1 b2 b3 b4 vdd ivco vvar ckd ckp ckn vdd 0 osc
Xw_ckd ckd 0 cparasitic c=6f
Xw_ckp ckp 0 cparasitic c=4f
Xw_ckn ckn 0 cparasitic c=4f
Vvint vint 0 {vint}
{bits(band, 5, 'b', vdd)}
.ic v(xosc.outp)={KICK} v(xosc.outn)={-KICK}
.options method=trap klu
.tran {STEP_MAX:.0e} 8n 0 {STEP_MAX:.0e}
.save v(xosc.outp) v(xosc.outn) v(vcm)
.control
set wr_singlescale
set wr_vecnames
run
wrdata tank.txt v(xosc.outp) v(xosc.outn) v(vcm)
.endc
.end
"""


def oscillator_frequency(folder, vdd, band, vint):
    name = f"osc_b{band}_v{vint:.4f}"
    spice.run(oscillator_deck(vdd, band, vint), folder, name)
    time, wave = measure.read_wrdata(folder / "tank.txt")
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    frequency = measure.frequency(time, tank, 0.0, start=4e-9)
    print(f"  band {band:2d} vint {vint:.4f} V: {frequency / 1e9:.4f} GHz", flush=True)
    return frequency, wave["v(vcm)"][-1]


def find_preset(folder, vdd):
    """Band, vint and the gain in that band that put the oscillator at F_TARGET, vprop at vcm."""
    print("searching the band for 5.0 GHz", flush=True)
    low, high = 0, 31
    measured = {}
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle], vcm = oscillator_frequency(folder, vdd, middle, 0.6)
        if measured[middle] > F_TARGET:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in measured:
            measured[band], vcm = oscillator_frequency(folder, vdd, band, 0.6)
    band = min((low, high), key=lambda code: abs(measured[code] - F_TARGET))

    print(f"fitting vint in band {band}", flush=True)
    points = [(0.6, measured[band])]
    vint = 0.5 if measured[band] > F_TARGET else 0.7
    for _ in range(3):
        points.append((vint, oscillator_frequency(folder, vdd, band, vint)[0]))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise measure.MeasureError("oscillator frequency does not move with vint")
        gain = (f1 - f0) / (v1 - v0)
        vint = v1 + (F_TARGET - f1) / gain
        if abs(F_TARGET - f1) < 0.5e6:
            vint = v1
            break
    if not 0.2 <= vint <= 1.0:
        raise measure.MeasureError(f"vint for 5.0 GHz is {vint:.3f} V, outside the pump's range")
    return band, vint, gain, vcm


def ref_pwl(edges, stop, vdd, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    points = [point for point in points if point[0] < stop]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def loop_deck(vdd, band, vint, vcm, ref_edges, release, stop):
    enable = f"PWL(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})"
    return f"""* closed loop
{spice.includes()}{PARENTS}
Vdd vdd 0 {vdd}
Vref ref_source 0 PWL({ref_pwl(ref_edges, stop, vdd)})
Rref ref_source ref 100
Xtop ref rst nsel b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 pre0 pre1 hold pump_en
+ vco_en div_run out_en bias_en vint vprop fb clk100 fb100 spine vdd 0 nitka
{bits(band, 5, 'b', vdd)}
{bits(ICP_CODE, 4, 'icp', vdd)}
Vrst rst 0 0
Vnsel nsel 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vhold hold 0 0
Vvco_en vco_en 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vout_en out_en 0 {vdd}
Vpump_en pump_en 0 {enable}
Vdiv_run div_run 0 {enable}
.ic v(vint)={vint} v(vprop)={vcm} v(xtop.xosc.outp)={KICK} v(xtop.xosc.outn)={-KICK}
* Drop breakpoints within 0.1 ps of a time point. At slow, ngspice cut the step to 5e-24 s at a ref
* breakpoint and stopped.
.options method=trap klu minbreak=1e-13
.tran {STEP_MAX:.0e} {stop:.4e} 0 {STEP_MAX:.0e}
.save v(ref) v(fb) v(vint) v(vprop) i(vdd) v(xtop.xosc.outp) v(xtop.xosc.outn)
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(fb) v(vint) v(vprop) i(vdd) v(xtop.xosc.outp) v(xtop.xosc.outn)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"closed loop at {corner}, vdd {vdd} V", flush=True)

    band, vint, gain, vcm = find_preset(folder, vdd)
    print(f"preset: band {band}, vint {vint:.4f} V, vcm {vcm:.4f} V", flush=True)

    nominal = [FIRST_REF + index * T_REF for index in range(RELEASE_EDGE + 2)]
    release_edge = nominal[RELEASE_EDGE]
    # Raise div_run and pump_en 1 ns after the ref edge before the release edge, as the logic on clk100 would.
    release = nominal[RELEASE_EDGE - 1] + 1e-9

    # Trim vint in the whole deck, whose loads and time steps move the tank by a few MHz, with the
    # pumps still off. The same open run gives the divider's first edge.
    print("running the loop open to trim vint and find the divider's first edge", flush=True)
    stop = release_edge + T_REF + 1.5e-9
    for _ in range(TRIMS):
        spice.run(loop_deck(vdd, band, vint, vcm, nominal, release, stop), folder, "open")
        time, wave = measure.read_wrdata(folder / "loop.txt")
        tank = wave["v(xtop.xosc.outp)"] - wave["v(xtop.xosc.outn)"]
        before = time < release_edge + T_REF / 2
        preset = measure.frequency(time[before], tank[before], 0.0, start=4e-9)
        print(f"  vint {vint:.4f} V: {preset / 1e9:.4f} GHz with the pumps off", flush=True)
        if abs(preset - F_TARGET) < 0.5e6:
            break
        vint += (F_TARGET - preset) / gain
    else:
        raise measure.MeasureError(f"vint not trimmed to 5.0 GHz in {TRIMS} open runs")
    fb_edges = measure.crossings(time, wave["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > release_edge]
    if len(fb_edges) == 0:
        raise measure.MeasureError("the divider gave no edge after its release")
    first_fb = fb_edges[0]
    latency = first_fb - release_edge - N / preset
    print(f"first fb edge at {first_fb * 1e9:.4f} ns, latency {latency * 1e12:.1f} ps", flush=True)

    print(f"closing the loop for {CYCLES} reference cycles, phase step {STEP * 1e12:.0f} ps", flush=True)
    compared = [first_fb - STEP + index * T_REF for index in range(CYCLES + 1)]
    edges = nominal[:RELEASE_EDGE + 1] + compared
    stop = compared[CYCLES - 1] + T_REF / 2
    spice.run(loop_deck(vdd, band, vint, vcm, edges, release, stop), folder, "loop")
    time, wave = measure.read_wrdata(folder / "loop.txt")
    ref_times, errors = measure.phase_errors(time, wave["v(ref)"], wave["v(fb)"], vdd / 2,
                                             start=release_edge + T_REF / 2)
    if len(errors) < CYCLES - 1:
        raise measure.MeasureError(f"only {len(errors)} compared edges in {CYCLES} cycles")
    start_error = abs(errors[0])
    end_error = measure.worst(errors[-LAST:])
    window = (ref_times[-LAST], ref_times[-1])
    supply = measure.average(time, wave["i(vdd)"], *window)
    power = -supply * vdd

    with open(folder / "lock.csv", "w") as table:
        table.write("cycle,time_ns,error_ps,vprop_v,vint_v\n")
        for index, (edge, error) in enumerate(zip(ref_times, errors)):
            vprop = np.interp(edge, time, wave["v(vprop)"])
            vint_now = np.interp(edge, time, wave["v(vint)"])
            table.write(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},{vprop:.5f},{vint_now:.5f}\n")

    print(f"band = {band}")
    print(f"vint_preset_v = {vint:.4f}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"cycles = {len(errors)}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"end_error_ps = {end_error * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
