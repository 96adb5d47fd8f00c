#!/usr/bin/env python3
"""Wake from standby on transistors"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nitka import characterise, measure, model, pumps, spice  # noqa: E402
import drift  # noqa: E402
import logic  # noqa: E402
import loop  # noqa: E402

N = loop.N
T_REF = loop.T_REF
# The late run counts 146 cycles back to the wake, so it takes clk100's period from the reference,
# because a period read from the bridged edges is 1 ps off and would move the wake by 150 ps.
CLOCK_PERIOD = 2 * T_REF
FIRST_REF = 1e-9
STANDBY_FALL = 0.5e-9
HOT = 125
COMPARED = 10

# CTRL's own counts
SYNC_EDGES = 2
WAKE_CYCLES = 16
WAKE_CLOCK_CYCLES = 150
STATES = {"LOCKING": 6, "LOCKED": 7, "STANDBY": 8, "WAKE": 9}

# The wake run covers the synchroniser, WAKE, the release and the compared cycles, with one ref cycle
# to spare for the phase of clk100 against ref, which DIV2's operating point sets.
WAKE_RUN_CYCLES = 2 * (SYNC_EDGES + 1 + WAKE_CYCLES) + COMPARED
# The late run starts in LOCKING 4 clk100 edges before out_en is due, so that the oscillator has
# settled when it rises, and runs 2 ref cycles past it.
LATE_TIMER = WAKE_CLOCK_CYCLES - 4
LATE_RUN_CYCLES = 2 * (WAKE_CLOCK_CYCLES - LATE_TIMER) + 2

# Kick the tank by 0.05 fC every nanosecond, about its own thermal noise, as the start-up
# measurement of the model does, so that it starts from its balanced operating point.
KICKS = 50
# CTRL's clock to output, and the bridges' edges
CTRL_DELAY = 100e-12
BRIDGE_DELAY = 1e-12
DAC_EDGE = 50e-12
RUNT_SHARE = 0.9
# Keep trtol at its default of 7. ngspice lowers it to 1 for a deck with XSPICE devices, which doubled
# the time points of the tank and the CPU of the late run, for the same pulse widths within 0.2 ps.
XTRTOL = "set xtrtol=7"

# CTRL's output vector, most significant bit first, as the analog top names the nets
CONTROLS = ["b4", "b3", "b2", "b1", "b0", "icp3", "icp2", "icp1", "icp0", "nsel", "pre1", "pre0",
            "pump_en", "hold", "vco_en", "div_run", "out_en", "bias_en"]

TRACE = re.compile(r"wake_wrap (start|edge) (\d+) state (\d+) wake_timer (\d+) outputs ([01]{18})")


# Measurements

def read_trace(log):
    """The wrapper's lines of a run's log as (kind, time, state, wake timer, {control: bit}).

    A line that names the wrapper but does not match in full raises, and so does a log without them.
    """
    lines = []
    for number, line in enumerate(log.splitlines(), 1):
        if "wake_wrap" not in line:
            continue
        match = TRACE.fullmatch(line[line.index("wake_wrap"):].strip())
        if not match:
            raise measure.MeasureError(f"log line {number} is not a line of the wrapper: {line.strip()!r}")
        bits = {name: int(bit) for name, bit in zip(CONTROLS, match[5])}
        lines.append((match[1], int(match[2]) * 1e-12, int(match[3]), int(match[4]), bits))
    if not lines or lines[0][0] != "start":
        raise measure.MeasureError("the log holds no start line of the wrapper")
    if len(lines) < 3 or any(kind != "edge" for kind, *_ in lines[1:]):
        raise measure.MeasureError("the wrapper reported fewer than two clk100 edges after its start")
    times = [time for _, time, *_ in lines[1:]]
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the wrapper's edges do not ascend in time")
    return lines


def clock_period(trace):
    """Median spacing of the clk100 edges that the wrapper reported."""
    times = np.array([time for kind, time, *_ in trace if kind == "edge"])
    if len(times) < 2:
        raise measure.MeasureError("fewer than two clk100 edges")
    return float(np.median(np.diff(times)))


def wake_time(trace, period=None):
    """The clk100 edge at which the synchronised standby_req fell, in CTRL's own count.

    An edge that leaves the wake timer at k lies k cycles after that edge, so the first such edge of a
    state after the wake gives it. The period is the edges' own unless given.
    """
    period = clock_period(trace) if period is None else period
    after = [(time, timer) for kind, time, state, timer, _ in trace
             if kind == "edge" and timer > 0 and state in (STATES["WAKE"], STATES["LOCKING"], STATES["LOCKED"])]
    if not after:
        raise measure.MeasureError("CTRL never counted a cycle after a wake")
    time, timer = after[0]
    return time - timer * period


def check_start(trace, expected):
    """Raise unless CTRL started with the outputs that the deck's kit cells assume."""
    kind, _, _, _, bits = trace[0]
    wrong = [name for name in CONTROLS if bits[name] != expected[name]]
    if kind != "start" or wrong:
        raise measure.MeasureError(f"CTRL started with {', '.join(wrong) or 'no start line'} unlike the deck")


def first_change(trace, control, level=1):
    """Time of the first clk100 edge after which control reads level, later than the start."""
    if control not in CONTROLS:
        raise measure.MeasureError(f"CTRL has no output {control}")
    for kind, time, _, _, bits in trace:
        if kind == "edge" and bits[control] == level:
            return time
    raise measure.MeasureError(f"{control} never went to {level}")


def release_edge(ref_rises, ref_falls, run_rise):
    """The rising ref edge that releases the divider: the first after the falling edge that follows
    div_run's rise, on which DIV arms."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    ref_falls = np.asarray(ref_falls, dtype=float)
    arming = ref_falls[ref_falls > run_rise]
    if len(arming) == 0:
        raise measure.MeasureError("no falling ref edge after div_run rose")
    release = ref_rises[ref_rises > arming[0]]
    if len(release) == 0:
        raise measure.MeasureError("no rising ref edge after the divider armed")
    return float(release[0])


def release_phase(release, clock_edges, frequency):
    """Share of an oscillator cycle from the release edge to the divider's first clock edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    after = clock_edges[clock_edges > release]
    if len(after) == 0 or not frequency > 0:
        raise measure.MeasureError("no divider clock edge after the release, or no frequency")
    phase = (after[0] - release) * frequency
    if phase > 1.05:
        raise measure.MeasureError(f"the divider clock paused {phase:.2f} cycles after the release")
    return float(min(phase, 1.0))


def compared_errors(time, ref, fb, vdd, release, count=COMPARED):
    """The first count phase errors (fb less ref) from the first fb edge after the release."""
    _, errors = measure.phase_errors(time, ref, fb, vdd / 2, start=release)
    if len(errors) < count:
        raise measure.MeasureError(f"only {len(errors)} compared edges after the release, need {count}")
    return errors[:count]


def pulses(time, wave, vdd, after):
    """High pulses of a clock that begin after a time, as (start, width, least top, most bottom of
    the low gap before it)."""
    time, wave = measure.check_trace(time, wave)
    rises = measure.crossings(time, wave, vdd / 2)
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    found = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        inside = (time >= rise) & (time <= later[0])
        top = float(np.max(wave[inside])) if np.any(inside) else float(np.interp(rise, time, wave))
        found.append((float(rise), float(later[0] - rise), top))
    return found


def core_pulses(time, wave, vdd, after, share=RUNT_SHARE):
    """Width of the first whole pulse after a time, the half-period, and the runts among the pulses.

    The half-period is half the median spacing of the rising edges. A pulse is a runt when it is
    narrower than share of the half-period or does not reach 80% of vdd.
    """
    found = pulses(time, wave, vdd, after)
    if len(found) < 4:
        raise measure.MeasureError(f"only {len(found)} whole pulses after {after * 1e9:.2f} ns")
    starts = np.array([start for start, _, _ in found])
    half = float(np.median(np.diff(starts))) / 2
    runts = sum(1 for _, width, top in found if width < share * half or top < 0.8 * vdd)
    return found[0][1], half, runts, len(found)


# Deck

def start_bits(band, icp, nsel, late):
    """CTRL's outputs as the wrapper starts it: in STANDBY, or late in LOCKING with the oscillator on."""
    values = {f"b{index}": (band >> index) & 1 for index in range(5)}
    values.update({f"icp{index}": (icp >> index) & 1 for index in range(4)})
    values.update({"nsel": nsel, "pre1": 0, "pre0": 0, "pump_en": 0, "hold": int(not late),
                   "vco_en": int(late), "div_run": 0, "out_en": 0, "bias_en": 1})
    return values


def compile_wrapper(folder, band, icp, nsel, late):
    """Icarus build of the wrapper and CTRL into the run folder, for d_cosim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timer = LATE_TIMER if late else 0
    command = ["iverilog", "-g2012", "-o", str(folder / "wake_wrap"), f"-Pwake_wrap.BAND={band}",
               f"-Pwake_wrap.ICP={icp}", f"-Pwake_wrap.NSEL={nsel}", f"-Pwake_wrap.WAKE_TIMER={timer}",
               str(ROOT / "tests" / "rtl" / "wake_wrap.sv"), str(ROOT / "rtl" / "ctrl.sv")]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise spice.SimulationError(f"iverilog did not run: {error}") from None
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")


def kick_pwl(count=KICKS):
    points = ["0 0"]
    for index in range(count):
        start = STANDBY_FALL + index * 1e-9
        points.append(f"{start:.4e} 0 {start + 1e-12:.4e} 10u {start + 6e-12:.4e} 10u {start + 7e-12:.4e} 0")
    return " ".join(points)


def ctrl_block(vdd, start):
    """CTRL in d_cosim, fed from clk100 and fb100 through kit buffers and adc_bridge, and driving the
    analog top through dac_bridge and kit cells.

    d_cosim's outputs read 0 in the operating point, so each output that starts high leaves the wrapper
    inverted and passes a kit inverter, and the analog top starts in CTRL's own state.
    """
    names = " ".join(f"c_{name}" for name in CONTROLS)
    cells = "\n".join(f"Xc_{name} {name} c_{name}_a vdd 0 {'sg13g2_inv_1' if start[name] else 'sg13g2_buf_1'}"
                      for name in CONTROLS)
    return f"""* CTRL
Vstandby standby_source 0 PWL(0 {vdd} {STANDBY_FALL - 50e-12:.4e} {vdd} {STANDBY_FALL:.4e} 0)
Xs_clk100 clk100_ctrl clk100 vdd 0 sg13g2_buf_1
Xs_fb100 fb100_ctrl fb100 vdd 0 sg13g2_buf_1
Asense [standby_source fb100_ctrl clk100_ctrl] [d_standby d_fb100 d_clk100] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e}
Actrl [d_standby d_fb100 d_clk100] [{names}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["wake_wrap"] delay={CTRL_DELAY:.1e}
Adrive [{names}] [{' '.join(f'c_{name}_a' for name in CONTROLS)}] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={DAC_EDGE:.1e} t_fall={DAC_EDGE:.1e}
{cells}"""


WAKE_VECTORS = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)", "v(vco_en)", "v(div_run)", "v(xtop.ckd)",
                "v(xtop.xosc.outp)", "v(xtop.xosc.outn)"]
LATE_VECTORS = ["v(ref)", "v(fb)", "v(out_en)", "v(spine)", "v(xtop.xosc.outp)", "v(xtop.xosc.outn)"]


def control_block(vectors):
    block = loop.control_block("wake.txt", vectors)
    if not block.startswith(".control\n"):
        raise spice.SimulationError("the loop bench's control block does not open with .control")
    return block.replace(".control\n", f".control\n{XTRTOL}\n", 1)


def wake_deck(vdd, band, icp, vint, stop, late=False):
    """Every block on transistors under CTRL, from STANDBY or late in LOCKING."""
    start = start_bits(band, icp, 0, late)
    edges = [FIRST_REF + index * T_REF for index in range(int(stop / T_REF) + 2)]
    vectors = LATE_VECTORS if late else WAKE_VECTORS
    oscillator = (f".ic v(vint)={vint:.6f} v(xtop.xosc.outp)={loop.KICK} v(xtop.xosc.outn)={-loop.KICK}" if late
                  else f".ic v(vint)={vint:.6f}\nIkick 0 xtop.xosc.outp PWL({kick_pwl()})")
    return f"""* wake on transistors
{spice.includes()}{loop.PARENTS}
Vdd vdd 0 {vdd}
Vref ref_source 0 PWL({loop.ref_pwl(edges, stop, vdd)})
Rref ref_source ref 100
Vrst rst 0 0
Xtop ref rst nsel b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 pre0 pre1 hold pump_en
+ vco_en div_run out_en bias_en vint vprop fb clk100 fb100 spine vdd 0 nitka
{ctrl_block(vdd, start)}
{oscillator}
* Go straight to source stepping for the operating point. Gmin stepping fails here after 2400 to 3400
* iterations, and source stepping then finds the same point in under 350.
.options method=trap klu minbreak=1e-13 gminsteps=0
.tran {loop.STEP_MAX:.0e} {stop:.4e} 0 {loop.STEP_MAX:.0e}
.save {' '.join(vectors)}
{control_block(vectors)}"""


# Model

def model_wake(params, band, icp, vint, phase, cycles=COMPARED):
    """Errors of the model's first compared edges after a wake from vint, released at phase."""
    edges = model.wake_run(params, N, band, icp, vint, phase, cycles + 2)
    errors = np.array([error for _, error in edges[:cycles]])
    if len(errors) < cycles:
        raise model.ModelError(f"the model gave {len(errors)} fb edges after its release, need {cycles}")
    return errors


def vint_at(params, band, frequency):
    """vint at which the model's band runs at frequency with vprop at vcm."""
    vint_points, freq_points = model.band_curve(params, band)
    if np.any(np.diff(freq_points) <= 0) or not freq_points[0] <= frequency <= freq_points[-1]:
        raise model.ModelError(f"band {band} does not reach {frequency / 1e9:.4f} GHz over its measured vint")
    return float(np.interp(frequency, freq_points, vint_points))


# Measuring

def hot_leakage(folder, vdd, temperature=HOT):
    """Current into vint in hold at the standby temperature, as the relock row's model bench measures it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner_header = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(drift.header(folder, temperature))
    try:
        print(f"hold leakage at {temperature} C", flush=True)
        levels = characterise.bias_levels(folder, vdd)
        return pumps.hold_leakage(folder, vdd, levels)
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header


def preset(folder, vdd, levels, params, band):
    """vint at the whole deck's lock point in the band, found as the loop bench finds its own."""
    fit = loop.tuning_fit(folder / "preset", vdd, levels, band, model.lock_vint(params, band, N))
    vint, _ = loop.solve_fit(fit, loop.F_TARGET)
    frequency, offset, _, _ = loop.open_run(folder / "open", vdd, band, vint, levels.vcm)
    kvp = model.kvp(params, band)
    deck_offset = frequency - kvp * offset - np.polyval(fit[1:], vint - fit[0])
    trimmed, kvi, _ = loop.lock_point(folder / "preset", vdd, levels, band, fit, deck_offset)
    print(f"lock point: band {band}, vint {trimmed:.4f} V, the whole deck {deck_offset / 1e6:+.2f} MHz from "
          f"the oscillator alone, Kvi {kvi / 1e6:.1f} MHz/V", flush=True)
    return trimmed, deck_offset


# Figures

def wake_figures(folder, vdd, log, start):
    time, wave = measure.read_wrdata(folder / "wake.txt")
    trace = read_trace(log)
    check_start(trace, start)
    wake = wake_time(trace, CLOCK_PERIOD)
    tank = wave["v(xtop.xosc.outp)"] - wave["v(xtop.xosc.outn)"]
    level = vdd / 2

    # oscillator start and its frequency before the release
    enable = measure.crossings(time, wave["v(vco_en)"], level)
    if len(enable) == 0:
        raise measure.MeasureError("vco_en never rose")
    start = characterise.startup_time(time, tank, wave["v(vco_en)"], level)
    runs = measure.crossings(time, wave["v(div_run)"], level)
    if len(runs) == 0:
        raise measure.MeasureError("div_run never rose")
    release = release_edge(measure.crossings(time, wave["v(ref)"], level),
                           measure.crossings(time, wave["v(ref)"], level, "fall"), runs[0])
    frequency = loop.window_frequency(time, tank, enable[0] + 40e-9, release)
    phase = release_phase(release, measure.crossings(time, wave["v(xtop.ckd)"], level), frequency)

    errors = compared_errors(time, wave["v(ref)"], wave["v(fb)"], vdd, release)
    vint_release = float(np.interp(release, time, wave["v(vint)"]))
    return {"wake_s": wake, "enable_s": float(enable[0]), "startup_s": start, "release_s": release,
            "frequency_hz": frequency, "phase": phase, "errors": errors, "vint_release_v": vint_release}


def late_figures(folder, vdd, log, start):
    time, wave = measure.read_wrdata(folder / "wake.txt")
    trace = read_trace(log)
    check_start(trace, start)
    wake = wake_time(trace, CLOCK_PERIOD)
    rises = measure.crossings(time, wave["v(out_en)"], vdd / 2)
    if len(rises) == 0:
        raise measure.MeasureError("out_en never rose")
    first, half, runts, checked = core_pulses(time, wave["v(spine)"], vdd, rises[0])
    return {"out_en_rise_ns": (rises[0] - wake) * 1e9, "out_en_edge_ns": (first_change(trace, "out_en") - wake) * 1e9,
            "first_pulse_ps": first * 1e12, "half_period_ps": half * 1e12, "runt_pulses": runts,
            "pulses_checked": checked}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"wake at {corner}, vdd {vdd} V, {temp} C", flush=True)

    # measure the blocks for the model, and calibrate at N = 25 around it
    params = loop.model_parameters(folder / "model", corner, vdd, temp, "plant")
    params_path = folder / "model" / "params.json"
    params_path.write_text(json.dumps(params, indent=1))
    calibration = logic.coldstart(params_path, N, folder / "coldstart")
    band, icp = int(calibration["band"]), int(calibration["icp"])
    print(f"calibration at N {N}: band {band}, icp {icp}, {spice.cpu_seconds():.0f} CPU-s so far", flush=True)

    # find the lock point, and the droop of 1 ms in hold at 125 C
    levels = characterise.bias_levels(folder, vdd)
    lock, deck_offset = preset(folder, vdd, levels, params, band)
    leak = hot_leakage(folder / "hot", vdd)
    droop = leak * model.STANDBY / params["ci_f"]
    vint = lock + droop
    print(f"standby: {leak * 1e12:+.1f} pA at {HOT} C for {model.STANDBY * 1e3:g} ms moves vint "
          f"{droop * 1e3:+.2f} mV to {vint:.4f} V", flush=True)

    # run the wake and the late start side by side
    runs = {}
    for name, late, cycles in (("wake", False, WAKE_RUN_CYCLES), ("late", True, LATE_RUN_CYCLES)):
        compile_wrapper(folder / name, band, icp, 0, late)
        stop = FIRST_REF + (cycles + 0.5) * T_REF
        print(f"{name} run: {cycles} reference cycles, {stop * 1e9:.1f} ns", flush=True)
        runs[name] = loop.Run(wake_deck(vdd, band, icp, vint, stop, late), folder / name, name)
        runs[name].start()
    wake_log = runs["wake"].result()
    print("wake run done", flush=True)
    late_log = runs["late"].result()
    print("late run done", flush=True)

    # compare the wake with the model, started from the same state and release phase
    found = wake_figures(folder / "wake", vdd, wake_log, start_bits(band, icp, 0, False))
    model_vint = model.lock_vint(params, band, N) + droop
    modelled = model_wake(params, band, icp, model_vint, found["phase"])
    errors = found["errors"]
    with open(folder / "wake.csv", "w") as table:
        table.write("cycle,transistors_ps,model_ps\n")
        for index, (measured, predicted) in enumerate(zip(errors, modelled)):
            table.write(f"{index},{measured * 1e12:.3f},{predicted * 1e12:.3f}\n")
        print(f"errors after the release, transistors and model (ps): " + ", ".join(
            f"{measured * 1e12:.1f}/{predicted * 1e12:.1f}" for measured, predicted in zip(errors, modelled)),
            flush=True)

    # The model started at the frequency that the transistors show before the release tells a gap in the
    # loop's response from one in the oscillator's wake.
    same_frequency = model_wake(params, band, icp, vint_at(params, band, found["frequency_hz"]), found["phase"])
    figures = {"agreement_pct": loop.agreement(errors, modelled) * 100,
               "agreement_at_wake_frequency_pct": loop.agreement(errors, same_frequency) * 100,
               "first_error_ps": errors[0] * 1e12,
               "model_first_error_ps": modelled[0] * 1e12,
               "release_ns": (found["release_s"] - found["wake_s"]) * 1e9,
               "oscillator_start_ns": found["startup_s"] * 1e9,
               "model_start_ns": params["osc_startup_s"] * 1e9,
               "release_phase": found["phase"],
               "wake_offset_mhz": (found["frequency_hz"] - loop.F_TARGET) / 1e6,
               "model_offset_mhz": (model.band_frequency(params, band, model_vint) - loop.F_TARGET) / 1e6,
               "droop_mv": droop * 1e3, "hold_leak_hot_pa": leak * 1e12,
               "vint_start_v": vint, "vint_release_v": found["vint_release_v"],
               "band": band, "icp": icp, "deck_offset_mhz": deck_offset / 1e6,
               "wake_cpu_s": loop.analysis_seconds(wake_log), "wake_newton_iterations": loop.iterations(wake_log)}
    figures.update(late_figures(folder / "late", vdd, late_log, start_bits(band, icp, 0, True)))
    figures.update({"late_cpu_s": loop.analysis_seconds(late_log), "bench_cpu_s": spice.cpu_seconds()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model.ModelError, logic.BenchError, KeyError,
            OSError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
