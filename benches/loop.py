#!/usr/bin/env python3
"""Closed loop: settling run, transistor run and phase transfer"""

import json
import math
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nitka import characterise, measure, model, spice  # noqa: E402
import logic  # noqa: E402

N = 25
F_TARGET = 5.0e9
T_REF = 5e-9
FIRST_REF = 1e-9
RELEASE_EDGE = 1
STEP = 60e-12
ICP_CODE = 7
KICK = 0.05
# The tank is simulated at 4 ps in every deck that holds it, because trapezoidal integration at 50
# points a cycle runs it about 0.1% slow, and a preset found at another step would start the loop
# 5 MHz off.
STEP_MAX = 4e-12

# preset
VINT_SPREAD = 0.03
OPEN_START = 4e-9
PULL_WINDOW = (0.2e-9, 0.7e-9)

# runs
SETTLE_TIME_CONSTANTS = 5
SETTLE_LEAST = 300
# Between the edges nothing switches for about 3 ns a cycle, so the settling run's step may grow to 1 ns
# there. The run then takes the same steps every cycle, and the scatter that the step pattern put on the
# errors (0.34 ps a cycle at tt with 200 ps steps) falls below 0.02 ps, apart from an isolated step of 1 to
# 2 ps every 30 cycles or so.
SETTLE_STEP_MAX = 1e-9
TRANSISTOR_CYCLES = 20
LAST = 10
DRIFT_CYCLES = 20
# With 200 ps steps the errors scattered by 0.34 to 0.65 ps a cycle, a standard deviation of up to 0.48 ps
# in the drift of the last 20 cycles, and the corners drifted by 0.59, 0.12 and -0.25 ps. With 1 ns steps
# they drifted by 0.00, -0.24 and 0.00 ps, but one isolated 2 ps step can still move the drift by 0.54 ps.
# A drift beyond 1.5 ps, three deviations of the old scatter, means a slow mode of about 7 ps still to go
# at tt, so the run has not settled.
DRIFT_LIMIT = 1.5e-12
TAIL_START = 100
# The bias ladder's taps touch nothing but rppd terminals, which leave KLU no diagonal element to pin
# a .nodeset with.
LADDER = re.compile(r"\.xbias\.tap\d+$")
# KLU has dropped the .ic of vint without a warning (at 0.85 V in the settling sweep), so a run that does
# not start where its deck set vint fails.
START_TOLERANCE = 5e-3
# A tail whose time constant the fit holds only to more than 5% (one standard error) is not measured,
# because the settling run's cycle-to-cycle scatter of 0.5 to 1 ps is as large as its slow tail.
TAU_SPREAD = 0.05
SIGN_CYCLES = 3

# transfer runs
# The modulation's period is 40 reference cycles. It rises over the first period, the loop settles for
# half a period, and the fit takes the next whole one. At slow, fits over other windows of a 160-cycle
# run, 40 to 120 cycles long, moved the transfer by at most 0.1 dB.
TRANSFER_FREQUENCY = 5e6
TRANSFER_AMPLITUDE = 20e-12
TRANSFER_RAMP = 40
TRANSFER_SETTLE = 20
TRANSFER_FIT = 40
TRANSFER_CYCLES = TRANSFER_RAMP + TRANSFER_SETTLE + TRANSFER_FIT
TRANSFER_STDERR_DB = 0.2

PARENTS = """.include sg13g2_stdcell.spice
.include models/coil.sp
.include models/spine.sp
.include blocks/osc.sp
.include blocks/div.sp
.include blocks/nitka.sp
"""


# Measurements

def window_frequency(time, tank, start, stop):
    """Mean frequency over the whole tank periods between start and stop."""
    edges = measure.crossings(time, tank, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} tank edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tank_counts(time, tank, fb_edges):
    """Tank cycles between each pair of successive fb edges."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise measure.MeasureError("fewer than two fb edges to count between")
    tank_edges = measure.crossings(time, tank, 0.0)
    if len(tank_edges) == 0 or tank_edges[0] > fb_edges[0] or tank_edges[-1] < fb_edges[-1]:
        raise measure.MeasureError("the tank trace does not cover the fb edges")
    return np.diff(np.searchsorted(tank_edges, fb_edges))


def worst_count(counts, ratio=N):
    """The count farthest from ratio, so that a single wrong period shows."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise measure.MeasureError("no fb period was counted")
    return int(counts[np.argmax(np.abs(counts - ratio))])


def correction_sign(error, change):
    """+1 when the frequency change pulls the error in, else -1.

    A positive error is a lagging fb, which a higher frequency pulls in.
    """
    if not (np.isfinite(error) and np.isfinite(change)) or error == 0:
        raise measure.MeasureError("no error or no frequency change to judge the correction by")
    return 1 if error * change > 0 else -1


def drift(errors, count=DRIFT_CYCLES):
    """Change of the straight line through the last count errors, from its first cycle to its last."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < count or count < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"need {count} finite errors for the drift, got {len(errors)}")
    slope = np.polyfit(np.arange(count), errors[-count:], 1)[0]
    return float(slope * (count - 1))


def end_error(errors, limit=DRIFT_LIMIT):
    """Worst error of the last LAST cycles, from a run whose last DRIFT_CYCLES drift by no more than limit."""
    change = drift(errors)
    if abs(change) > limit:
        raise measure.MeasureError(f"the last {DRIFT_CYCLES} cycles drift by {change * 1e12:+.2f} ps, more than "
                                   f"the {limit * 1e12:.1f} ps of a settled run")
    return measure.worst(np.asarray(errors)[-LAST:])


def settle_length(tau):
    """Reference cycles that hold SETTLE_TIME_CONSTANTS of the loop's slowest time constant tau, and never
    fewer than SETTLE_LEAST."""
    if not (math.isfinite(tau) and tau > 0):
        raise measure.MeasureError(f"no time constant to size the settling run by ({tau:g} s)")
    return max(SETTLE_LEAST, math.ceil(round(SETTLE_TIME_CONSTANTS * tau / T_REF, 6)))


def tail_fit(times, values, shortest=10e-9, longest=10e-6):
    """Fit values = final + amplitude exp(-(t - t0) / tau) and return tau, final and amplitude.

    tau is searched on a log grid and refined by golden section, with final and amplitude solved
    exactly at each tau.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 10 or times.shape != values.shape:
        raise measure.MeasureError("too few points for the tail fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the tail holds a value that is not finite or a time out of order")
    elapsed = times - times[0]

    def residual(tau):
        basis = np.column_stack((np.ones_like(elapsed), np.exp(-elapsed / tau)))
        solution = np.linalg.lstsq(basis, values, rcond=None)[0]
        return float(np.sum((basis @ solution - values) ** 2)), solution

    grid = np.geomspace(shortest, longest, 121)
    best = int(np.argmin([residual(tau)[0] for tau in grid]))
    if best in (0, len(grid) - 1):
        raise measure.MeasureError("no time constant between the search limits fits the tail")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if residual(np.exp(left))[0] < residual(np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    final, amplitude = residual(tau)[1]
    if abs(amplitude) < 0.1 * np.ptp(values) or np.ptp(values) == 0:
        raise measure.MeasureError("the tail holds no exponential to fit")
    if tau > elapsed[-1]:
        raise measure.MeasureError(f"the tail's time constant ({tau * 1e9:.0f} ns) is longer than the tail "
                                   f"({elapsed[-1] * 1e9:.0f} ns), so it is not measured")
    spread = tau_spread(elapsed, values, tau, final, amplitude)
    if spread > TAU_SPREAD:
        raise measure.MeasureError(f"the tail's time constant ({tau * 1e9:.0f} ns) is held only to "
                                   f"{spread * 100:.0f}% by its scatter, so it is not measured")
    return tau, float(final), float(amplitude)


def tau_spread(elapsed, values, tau, final, amplitude):
    """Standard error of tau over tau, from the fit's Jacobian and the scatter about the fit."""
    decay = np.exp(-elapsed / tau)
    jacobian = np.column_stack((np.ones_like(elapsed), decay, amplitude * decay * elapsed / tau ** 2))
    scatter = np.sum((values - final - amplitude * decay) ** 2) / (len(values) - 3)
    try:
        covariance = scatter * np.linalg.inv(jacobian.T @ jacobian)
    except np.linalg.LinAlgError:
        raise measure.MeasureError("the tail fit is singular") from None
    return float(np.sqrt(max(covariance[2, 2], 0.0)) / tau)


def halving_time(times, errors):
    """Time from the first error until the error first falls to half of it."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or times.shape != errors.shape or errors[0] == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no step to halve")
    scaled = errors / errors[0]
    below = np.nonzero(scaled <= 0.5)[0]
    if len(below) == 0:
        raise measure.MeasureError("the error never fell to half of the step")
    index = below[0]
    fraction = (scaled[index - 1] - 0.5) / (scaled[index - 1] - scaled[index])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - times[0])


def agreement(measured, modelled):
    """Largest gap between two responses to the same step, as a share of the step (the first error)."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if len(measured) < 2 or measured.shape != modelled.shape:
        raise measure.MeasureError("the responses to compare differ in length or are empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))) or measured[0] == 0:
        raise measure.MeasureError("the responses to compare hold no step or a value that is not finite")
    return float(np.max(np.abs(measured - modelled)) / abs(measured[0]))


def modulation(count, amplitude=TRANSFER_AMPLITUDE, frequency=TRANSFER_FREQUENCY, ramp=TRANSFER_RAMP):
    """Shift of each of count ref edges (later if positive), a sine whose amplitude rises as a raised
    cosine over the first ramp edges."""
    index = np.arange(count)
    weight = np.where(index < ramp, 0.5 * (1 - np.cos(np.pi * index / ramp)), 1.0)
    return amplitude * weight * np.sin(2 * np.pi * frequency * T_REF * index)


def scheduled_phases(edges, schedule):
    """Each edge's time less its scheduled time, where exactly one edge lies within half a reference period
    of every scheduled edge."""
    edges = np.asarray(edges, dtype=float)
    schedule = np.asarray(schedule, dtype=float)
    if edges.ndim != 1 or schedule.ndim != 1 or len(schedule) < 2:
        raise measure.MeasureError("no edges or no schedule to compare them with")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(schedule))):
        raise measure.MeasureError("an edge or a scheduled time is not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(schedule) <= 0):
        raise measure.MeasureError("edges or scheduled times out of order")
    first = np.searchsorted(edges, schedule - T_REF / 2)
    count = np.searchsorted(edges, schedule + T_REF / 2) - first
    if np.any(count != 1):
        raise measure.MeasureError(f"{np.sum(count == 0)} scheduled edges have no edge near them and "
                                   f"{np.sum(count > 1)} have more than one")
    return edges[first] - schedule


def sine_fit(times, phases, frequency):
    """Least-squares fit of phases to a sine and a cosine at frequency, an offset and a slope.

    Returns the phasor (the sine's part real, the cosine's imaginary) and the covariance of its two parts
    from the scatter about the fit.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise measure.MeasureError("the times and phases to fit differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the phases to fit hold a value that is not finite or a time out of order")
    if len(times) < 8 or times[-1] - times[0] < 0.5 / frequency:
        raise measure.MeasureError(f"{len(times)} edges over {(times[-1] - times[0]) * frequency:.2f} "
                                   "periods are too few to fit a sine to")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(times), times - times.mean()))
    solution = np.linalg.lstsq(basis, phases, rcond=None)[0]
    scatter = np.sum((basis @ solution - phases) ** 2) / (len(times) - basis.shape[1])
    try:
        covariance = scatter * np.linalg.inv(basis.T @ basis)[:2, :2]
    except np.linalg.LinAlgError:
        raise measure.MeasureError("the sine fit is singular") from None
    return complex(solution[0], solution[1]), covariance


def magnitude_spread(phasor, covariance):
    """Standard error of the phasor's magnitude over its magnitude."""
    magnitude = abs(phasor)
    if magnitude == 0:
        return math.inf
    gradient = np.array([phasor.real, phasor.imag]) / magnitude
    return float(np.sqrt(max(gradient @ covariance @ gradient, 0.0)) / magnitude)


def transfer(times, ref_phases, fb_phases, frequency=TRANSFER_FREQUENCY, limit=TRANSFER_STDERR_DB):
    """fb's fitted sine over ref's at frequency, as gain (dB), phase (degrees, negative where fb lags) and
    the gain's standard error (dB), which must not exceed limit."""
    ref_phases = np.asarray(ref_phases, dtype=float)
    fb_phases = np.asarray(fb_phases, dtype=float)
    if ref_phases.shape != fb_phases.shape:
        raise measure.MeasureError("ref and fb hold different numbers of edges")
    ref, ref_covariance = sine_fit(times, ref_phases, frequency)
    fb, fb_covariance = sine_fit(times, fb_phases, frequency)
    spread = math.hypot(magnitude_spread(ref, ref_covariance), magnitude_spread(fb, fb_covariance))
    stderr = 20 / math.log(10) * spread
    if not math.isfinite(stderr) or stderr > limit:
        raise measure.MeasureError(f"the transfer's standard error is {stderr:.3g} dB, more than the "
                                   f"{limit:g} dB of a measured transfer")
    ratio = fb / ref
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio)), stderr


def worse_transfer(gains):
    """The higher of the transfers at every N, a dict of dB by N."""
    if set(gains) != set(model.N_VALUES):
        raise measure.MeasureError(f"transfers at N {sorted(gains)}, need {list(model.N_VALUES)}")
    values = [float(gains[n]) for n in model.N_VALUES]
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("a transfer is not finite")
    return max(values)


def iterations(log):
    """Newton iterations of the transients, from ngspice's rusage."""
    return run_usage(log)["iterations"]


def analysis_seconds(log):
    """CPU time of the analysis, from ngspice's rusage."""
    return run_usage(log)["analysis_s"]


def run_usage(log):
    try:
        return spice.usage(log)
    except spice.SimulationError as error:
        raise measure.MeasureError(str(error)) from None


# Decks

def bits(value, count, prefix, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd * ((value >> index) & 1)}"
                     for index in range(count))


def ref_pwl(edges, stop, vdd, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{time:.7e} {value:g}" for time, value in points if time < stop)


def controls(vdd, release, pumps, icp=ICP_CODE):
    """Static controls, with div_run and, if pumps, pump_en raised at release."""
    enable = f"PWL(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd})"
    return f"""{bits(icp, 4, 'icp', vdd)}
Vrst rst 0 0
Vnsel nsel 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vhold hold 0 0
Vbias_en bias_en 0 {vdd}
Vpump_en pump_en 0 {enable if pumps else 0}
Vdiv_run div_run 0 {enable}"""


def control_block(data, vectors):
    return f""".control
set wr_singlescale
set wr_vecnames
run
wrdata {data} {' '.join(vectors)}
{spice.USAGE}
.endc
.end
"""


START_CONTROL = f""".control
run
wrnodev {spice.START}
.endc
.end
"""


TRANSISTOR_VECTORS = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)", "i(vdd)", "v(xtop.xosc.outp)",
                      "v(xtop.xosc.outn)"]


def transistor_deck(vdd, band, vint, vcm, vprop, ref_edges, release, stop, pumps=True, start=None, record=False):
    """Every block on transistors; with pumps False only the divider is released.

    start holds .nodeset lines for the operating point, and record writes the node voltages at stop in
    place of the waveforms.
    """
    control = START_CONTROL if record else control_block('loop.txt', TRANSISTOR_VECTORS)
    start = f"{start}\n" if start else ""
    return f"""* closed loop on transistors
{spice.includes()}{PARENTS}
Vdd vdd 0 {vdd}
Vref ref_source 0 PWL({ref_pwl(ref_edges, stop, vdd)})
Rref ref_source ref 100
Xtop ref rst nsel b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 pre0 pre1 hold pump_en
+ vco_en div_run out_en bias_en vint vprop fb clk100 fb100 spine vdd 0 nitka
{bits(band, 5, 'b', vdd)}
{controls(vdd, release, pumps)}
Vvco_en vco_en 0 {vdd}
Vout_en out_en 0 {vdd}
.ic v(vint)={vint} v(vprop)={vprop} v(xtop.xosc.outp)={KICK} v(xtop.xosc.outn)={-KICK}
{start}* Drop breakpoints within 0.1 ps of a time point. At slow, ngspice cut the step to 5e-24 s at a ref
* breakpoint and stopped.
.options method=trap klu minbreak=1e-13
.tran {STEP_MAX:.0e} {stop:.4e} 0 {STEP_MAX:.0e}
.save {' '.join(TRANSISTOR_VECTORS)}
{control}"""


SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vint)", "v(vprop)"]


def settle_deck(vdd, vint, vcm, ref_edges, release, stop, oscillator, pumps=True, icp=ICP_CODE):
    parameters = " ".join(f"{name}={value:.10g}" for name, value in oscillator.items())
    return f"""* settling run with a behavioural oscillator and divider
{spice.includes()}.include sg13g2_stdcell.spice
.include models/oscdiv.sp
.include models/div2_load.sp
Vdd vdd 0 {vdd}
Vref ref_source 0 PWL({ref_pwl(ref_edges, stop, vdd)})
Rref ref_source ref 100
* the divider's release gates on ref, 2.5 um of gate width
Xw_ref ref 0 cparasitic c=6f

* bias, with the oscillator's mirror and OUTDIV's bias diode as its loads
Xbias bias_en ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
Xload_vco ivco ivco vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xload_out iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* oscillator and divider
Xosc vint vprop vvar mark 0 oscdiv {parameters}
{characterise.fb_driver("_model")}
Xw_fb fb 0 cparasitic c=8f

* PFD, pumps and filter, wired as in the analog top
Xpfd ref fb pump_en up upb dn dnb vdd 0 pfd
Xw_up up 0 cparasitic c=3f
Xw_upb upb 0 cparasitic c=3f
Xw_dn dn 0 cparasitic c=3f
Xw_dnb dnb 0 cparasitic c=3f
Xpumps up upb dn dnb pump_en icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi icpp icpi vprop vint vdd 0 pumps
Xlf vprop vint vcm 0 lf
Xw_vprop vprop 0 cparasitic c=20f
Xw_vint vint 0 cparasitic c=20f

* clocks for the logic, as loads of fb and ref
* Nothing here reads fb100 or clk100, so each DIV2 is left as the clock input stage of its flop, which
* loads fb and ref as the whole DIV2 does.
Xfb100 fb vdd 0 div2_load
Xclk100 ref vdd 0 div2_load

{controls(vdd, release, pumps, icp)}
.ic v(vint)={vint} v(vprop)={vcm}
.options method=trap klu minbreak=1e-13
.tran {STEP_MAX:.0e} {stop:.4e} 0 {SETTLE_STEP_MAX:.0e}
.save {' '.join(SETTLE_VECTORS)}
{control_block('settle.txt', SETTLE_VECTORS)}"""


# Preset

def own_lock_band(folder, vdd, levels):
    """The band that the oscillator alone puts nearest F_TARGET at vmid, a first guess of vint for
    F_TARGET in it, Kvp there, and the band runs, which serve the model's parameters too."""
    found = characterise.oscillator_part(folder, vdd, levels)
    band, vint = found["lock"][N]
    return band, vint, found["kvp_hz_per_v"][str(band)], found


def tuning_fit(folder, vdd, levels, band, centre):
    """Parabola through the oscillator's frequency at three vint points about centre, as
    (centre, square, linear, constant) in powers of vint less centre."""
    print(f"fitting the tuning curve of band {band} about {centre:.4f} V", flush=True)
    offsets = np.array([-VINT_SPREAD, 0.0, VINT_SPREAD])
    frequencies = characterise.oscillator_frequencies(
        folder, vdd, levels, [(band, centre + offset, None) for offset in offsets], f"tune_{centre:.4f}")
    return (centre, *np.polyfit(offsets, frequencies, 2))


def solve_fit(fit, target):
    """vint at which the parabola reaches target, and its slope there."""
    centre, square, linear, constant = fit
    roots = [root.real for root in np.roots([square, linear, constant - target]) if abs(root.imag) < 1e-12]
    if not roots:
        raise measure.MeasureError(f"the tuning curve about {centre:.3f} V does not reach {target / 1e9:.4f} GHz")
    offset = min(roots, key=abs)
    if abs(offset) > 4 * VINT_SPREAD:
        raise measure.MeasureError(f"{target / 1e9:.4f} GHz lies {offset * 1e3:.0f} mV from the fitted points")
    vint = centre + offset
    if not characterise.VINT_WINDOW[0] <= vint <= characterise.VINT_WINDOW[1]:
        raise measure.MeasureError(f"vint for {target / 1e9:.4f} GHz is {vint:.3f} V, outside the window")
    return float(vint), float(linear + 2 * square * offset)


def lock_point(folder, vdd, levels, band, fit, offset):
    """vint that puts the whole deck at F_TARGET, given the whole deck's offset from the oscillator
    alone, with the tuning curve refitted about it if it lies outside the fitted points."""
    target = F_TARGET - offset
    vint, kvi = solve_fit(fit, target)
    if abs(vint - fit[0]) > VINT_SPREAD:
        fit = tuning_fit(folder, vdd, levels, band, vint)
        vint, kvi = solve_fit(fit, target)
    return vint, kvi, fit[1]


def model_parameters(folder, corner, vdd, temp, use="step", oscillator=None):
    """The loop model's parameters for use, measured on the blocks at this corner, with the preset's
    band runs where they are given."""
    try:
        return characterise.measure(folder, corner, vdd, temp, use, oscillator)
    except (model.ModelError, spice.SimulationError) as error:
        raise measure.MeasureError(f"loop model parameters: {error}") from None


# Runs

class Run(threading.Thread):
    """One ngspice run in its own folder, beside the others."""

    def __init__(self, deck, folder, name):
        super().__init__(name=name)
        self.deck, self.folder = deck, Path(folder)
        self.log = self.error = None

    def run(self):
        try:
            self.log = spice.run_any_solver(self.deck, self.folder, self.name)
        except (spice.SimulationError, OSError) as error:
            self.error = error

    def result(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.log


def compared_edges(time, fb, vdd, after, cycles, scale=1.0, lead=STEP):
    """Ref edges lead ahead of the first fb edge after the PFD is enabled, that edge's time
    multiplied by scale."""
    edges = measure.crossings(time, fb, vdd / 2)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise measure.MeasureError("the divider gave no edge after its release")
    return [edges[0] * scale - lead + index * T_REF for index in range(cycles)]


def timing():
    nominal = [FIRST_REF + index * T_REF for index in range(RELEASE_EDGE + 1)]
    # raise div_run and pump_en 1 ns after the ref edge before the release edge, as the logic would
    release = nominal[RELEASE_EDGE - 1] + 1e-9
    # the PFD is enabled on the second falling edge of ref after that
    enabled = nominal[RELEASE_EDGE] + T_REF / 2
    return nominal, release, enabled


def errors_of(time, wave, vdd, first):
    """Compared edge times and errors (fb less ref) from the first compared edge on."""
    return measure.phase_errors(time, wave["v(ref)"], wave["v(fb)"], vdd / 2, start=first - T_REF / 4)


def model_time_constant(params, band):
    """Slow time constant of the model's step response at the settling run's step, fitted over
    SETTLE_LEAST cycles as the run's own tail is."""
    response = model.step_response(params, N, band, ICP_CODE, step_s=STEP, cycles=SETTLE_LEAST)
    times = np.arange(SETTLE_LEAST) * T_REF
    try:
        return tail_fit(times[TAIL_START:], response[TAIL_START:])[0]
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the model's slow time constant: {error}") from None


def settle_run(folder, vdd, vint, vcm, oscillator, cycles):
    """Open run for the fb phase, then the closed deck of cycles reference cycles, started beside the
    transistor run."""
    nominal, release, enabled = timing()
    stop = enabled + T_REF + 1.5e-9
    spice.run_any_solver(settle_deck(vdd, vint, vcm, nominal, release, stop, oscillator, pumps=False), folder, "settle_open")
    time, wave = measure.read_wrdata(folder / "settle.txt")
    compared = compared_edges(time, wave["v(fb)"], vdd, enabled + 1e-9, cycles)
    stop = compared[-1] + T_REF / 2
    print(f"settling run: {cycles} reference cycles, ref {STEP * 1e12:.0f} ps ahead", flush=True)
    run = Run(settle_deck(vdd, vint, vcm, nominal + compared, release, stop, oscillator), folder, "settle")
    run.start()
    return run, compared[0]


def start_run(folder, vdd, band, vint, vcm):
    """The whole deck 4 ps into the open run, as .nodeset lines for the transistor run.

    From there the transistor run's operating point takes a few Newton iterations on KLU at every
    corner, where gmin and source stepping took some 3600 at tt and KLU found none at fast, and it starts
    with the open run's flops. The open run keeps its own search, because a .nodeset moved its tank by
    3 ppm and the trimmed vint by 0.08 mV, which sent the settling run's operating point into ngspice's
    transient search at tt, where vint lost its .ic.
    """
    nominal, release, _ = timing()
    deck = transistor_deck(vdd, band, vint, vcm, vcm, nominal, release, STEP_MAX, pumps=False, record=True)
    spice.run_any_solver(deck, folder, "start")
    return spice.nodeset(Path(folder) / spice.START, deck, LADDER)


def open_run(folder, vdd, band, vint, vcm):
    """Every block with the pumps off: the frequency at vprop = vcm, vprop's start, and the ref edges
    to compare once vint is moved to the lock point.

    The tank's swing pulls vprop up as it starts, and the pull decays through Rp. The frequency is
    taken back to vprop = vcm with Kvp, and the closed run starts vprop that much below vcm so that
    it sits near vcm when the first edges are compared.
    """
    nominal, release, enabled = timing()
    stop = enabled + T_REF + 1.5e-9
    print("running every block with the pumps off", flush=True)
    log = spice.run_any_solver(transistor_deck(vdd, band, vint, vcm, vcm, nominal, release, stop, pumps=False),
                               folder, "open")
    time, wave = measure.read_wrdata(folder / "loop.txt")
    tank = wave["v(xtop.xosc.outp)"] - wave["v(xtop.xosc.outn)"]
    pull = measure.average(time, wave["v(vprop)"], *PULL_WINDOW) - vcm
    offset = measure.average(time, wave["v(vprop)"], OPEN_START, stop) - vcm
    frequency = window_frequency(time, tank, OPEN_START, stop)
    print(f"  {frequency / 1e9:.5f} GHz at vint {vint:.4f} V with vprop {offset * 1e3:+.1f} mV from vcm; "
          f"the tank's start pulled vprop up {pull * 1e3:.1f} mV ({analysis_seconds(log):.0f} CPU-s)", flush=True)

    # The tank runs from time 0, so a frequency moved to F_TARGET moves the fb edges in proportion to
    # their time.
    scale = window_frequency(time, tank, 0.0, stop) / F_TARGET
    compared = compared_edges(time, wave["v(fb)"], vdd, enabled + 1e-9, TRANSISTOR_CYCLES, scale)
    return frequency, offset, vcm - pull, compared


def transistor_run(folder, vdd, band, vint, vcm, vprop, compared, start=None):
    nominal, release, _ = timing()
    stop = compared[-1] + T_REF / 2
    print(f"transistor run: {TRANSISTOR_CYCLES} reference cycles, ref {STEP * 1e12:.0f} ps ahead", flush=True)
    run = Run(transistor_deck(vdd, band, vint, vcm, vprop, nominal + compared, release, stop, start=start),
              folder, "loop")
    run.start()
    return run


def calibration(params_path, folder):
    """Band and icp that CTRL's cold start keeps at each N, run against the model."""
    chosen = {}
    for n in model.N_VALUES:
        result = logic.coldstart(params_path, n, folder / f"coldstart_{n}")
        chosen[n] = (int(result["band"]), int(result["icp"]))
        print(f"cold start at N {n}: band {chosen[n][0]}, icp {chosen[n][1]}, locked after "
              f"{result['coldstart_us']:.1f} us", flush=True)
    return chosen


def transfer_oscillator(params, n, band, vdd, vcm):
    """The behavioural oscillator at the parameter set's lock point of band at N n."""
    vint = model.lock_vint(params, band, n)
    # The parameter set holds each band as straight segments between its points, so the curve has no
    # square term.
    return {"ratio": n, "f0": n * params["fref_hz"], "vi0": vint, "vp0": vcm,
            "ki1": model.kvi(params, band, vint), "ki2": 0.0, "kp1": model.kvp(params, band), "kp2": 0.0,
            "high": vdd}


def started_run(deck, folder, name, vint):
    """Run a settling deck and read its waves, once more on the default solver if vint does not start at
    its .ic.

    KLU's operating point put vint at 0.311 V in place of an .ic of 0.540 V in a transfer run at slow, with
    no warning, where the sweep found that the default solver holds it.
    """
    log = spice.run_any_solver(deck, folder, name)
    time, wave = measure.read_wrdata(Path(folder) / "settle.txt")
    try:
        check_start(wave["v(vint)"], vint)
    except measure.MeasureError as error:
        if not spice.KLU.search(deck):
            raise
        print(f"  {name}: {error}, so it runs again on the default solver", flush=True)
        log = spice.run(spice.KLU.sub(r"\1", deck, count=1), folder, name)
        time, wave = measure.read_wrdata(Path(folder) / "settle.txt")
        check_start(wave["v(vint)"], vint)
    return log, time, wave


def transfer_run(folder, vdd, vcm, params, n, band, icp):
    """Open run for the fb edges, then the settling run's deck with ref's edges on them and modulated,
    and the transfer fitted to both edges' phases."""
    folder = Path(folder)
    oscillator = transfer_oscillator(params, n, band, vdd, vcm)
    vint = oscillator["vi0"]
    nominal, release, enabled = timing()

    # find the fb edges with the pumps off
    stop = enabled + T_REF + 1.5e-9
    deck = settle_deck(vdd, vint, vcm, nominal, release, stop, oscillator, pumps=False, icp=icp)
    open_log, time, wave = started_run(deck, folder, "open", vint)
    schedule = np.array(compared_edges(time, wave["v(fb)"], vdd, enabled + 1e-9, TRANSFER_CYCLES, lead=0.0))

    # run the closed loop with ref modulated
    edges = schedule + modulation(TRANSFER_CYCLES)
    stop = schedule[-1] + T_REF / 2
    print(f"transfer run at N {n}, band {band}, icp {icp}: {TRANSFER_CYCLES} reference cycles, "
          f"{TRANSFER_RAMP} raising the modulation, {TRANSFER_SETTLE} settling, {TRANSFER_FIT} fitted", flush=True)
    deck = settle_deck(vdd, vint, vcm, nominal + list(edges), release, stop, oscillator, icp=icp)
    log, time, wave = started_run(deck, folder, "closed", vint)

    # fit both edges' phases against the schedule
    ref = scheduled_phases(measure.crossings(time, wave["v(ref)"], vdd / 2), schedule)
    fb = scheduled_phases(measure.crossings(time, wave["v(fb)"], vdd / 2), schedule)
    with open(folder / "transfer.csv", "w") as table:
        table.write("cycle,time_ns,ref_ps,fb_ps\n")
        for index, (time_s, ref_s, fb_s) in enumerate(zip(schedule, ref, fb)):
            table.write(f"{index},{time_s * 1e9:.4f},{ref_s * 1e12:.3f},{fb_s * 1e12:.3f}\n")
    fit = slice(TRANSFER_CYCLES - TRANSFER_FIT, None)
    gain, phase, stderr = transfer(schedule[fit], ref[fit], fb[fit])
    cpu = analysis_seconds(open_log) + analysis_seconds(log)
    modelled = model.closed_loop(params, n, band, icp, TRANSFER_FREQUENCY)
    print(f"transfer at N {n}: {gain:.3f} dB (standard error {stderr:.3f} dB), {phase:.1f} degrees; the model "
          f"gives {20 * math.log10(abs(modelled)):.3f} dB, {math.degrees(np.angle(modelled)):.1f} degrees "
          f"({cpu:.0f} CPU-s)", flush=True)
    return {f"transfer_5mhz_db_{n}": gain, f"transfer_5mhz_deg_{n}": phase,
            f"transfer_5mhz_stderr_db_{n}": stderr, f"transfer_cycles_{n}": len(fb), f"transfer_cpu_s_{n}": cpu}


class TransferRuns(threading.Thread):
    """The transfer runs at every N, one after another."""

    def __init__(self, folder, vdd, vcm, params, chosen):
        super().__init__(name="transfer")
        self.folder, self.vdd, self.vcm, self.params, self.chosen = Path(folder), vdd, vcm, params, chosen
        self.figures, self.errors = {}, {}

    def run(self):
        for n, (band, icp) in self.chosen.items():
            try:
                self.figures.update(transfer_run(self.folder / f"transfer_{n}", self.vdd, self.vcm, self.params,
                                                 n, band, icp))
            except (spice.SimulationError, ValueError, KeyError, OSError) as error:
                self.errors[n] = error
                print(f"transfer at N {n} not measured: {error}", flush=True)


def transfer_figures(chosen, runs):
    """Band, icp and the transfer runs' figures at every N, and the higher transfer; the reason for any
    figure not measured."""
    figures, lost = {}, []
    for n, (band, icp) in chosen.items():
        figures.update({f"transfer_band_{n}": band, f"transfer_icp_{n}": icp})
    figures.update(runs.figures)
    lost += [f"N {n}: {error}" for n, error in runs.errors.items()]
    gains = {n: figures[f"transfer_5mhz_db_{n}"] for n in model.N_VALUES if f"transfer_5mhz_db_{n}" in figures}
    try:
        figures["transfer_5mhz_db"] = worse_transfer(gains)
    except measure.MeasureError as error:
        lost.append(str(error))
    return figures, lost


# Figures

def check_start(vint, start, tolerance=START_TOLERANCE):
    """vint at the first point of a run, which must be the start that the deck set."""
    vint = np.asarray(vint, dtype=float)
    if vint.size == 0 or not math.isfinite(vint[0]):
        raise measure.MeasureError("no vint at the start of the run")
    if abs(vint[0] - start) > tolerance:
        raise measure.MeasureError(f"the run starts with vint at {vint[0]:.4f} V, not {start:.4f} V")
    return float(vint[0])


def settle_figures(folder, vdd, vint, first, log, cycles):
    time, wave = measure.read_wrdata(folder / "settle" / "settle.txt")
    check_start(wave["v(vint)"], vint)
    edges, errors = errors_of(time, wave, vdd, first)
    if len(errors) < cycles - 1:
        raise measure.MeasureError(f"only {len(errors)} compared edges in the settling run")
    try:
        tau, final, _ = tail_fit(edges[TAIL_START:], errors[TAIL_START:])
    except measure.MeasureError as error:
        print(f"settling run: {error}", flush=True)
        tau = final = None
    with open(folder / "lock.csv", "w") as table:
        table.write("cycle,time_ns,error_ps,vprop_v,vint_v\n")
        for index, (edge, error) in enumerate(zip(edges, errors)):
            table.write(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},"
                        f"{np.interp(edge, time, wave['v(vprop)']):.5f},{np.interp(edge, time, wave['v(vint)']):.5f}\n")
    figures = {"start_error_ps": abs(errors[0]) * 1e12, "drift_ps": drift(errors) * 1e12,
               "settle_cycles": len(errors), "settle_newton_iterations": iterations(log),
               "settle_cpu_s": analysis_seconds(log)}
    # A run still drifting leaves end_error_ps unprinted, so that the lock rows fail on it alone.
    try:
        figures["end_error_ps"] = end_error(errors) * 1e12
    except measure.MeasureError as error:
        print(f"end_error_ps not measured: {error}", flush=True)
    if tau is not None:
        figures.update({"tail_tau_ns": tau * 1e9, "tail_final_ps": final * 1e12})
    try:
        figures["settle_halving_ns"] = halving_time(edges, errors) * 1e9
    except measure.MeasureError as error:
        print(f"no halving time in the settling run: {error}", flush=True)
    return figures


def transistor_figures(folder, vdd, vcm, first, log):
    time, wave = measure.read_wrdata(folder / "transistor" / "loop.txt")
    edges, errors = errors_of(time, wave, vdd, first)
    if len(errors) < TRANSISTOR_CYCLES - 1:
        raise measure.MeasureError(f"only {len(errors)} compared edges in the transistor run")
    tank = wave["v(xtop.xosc.outp)"] - wave["v(xtop.xosc.outn)"]
    fb_edges = edges + errors
    open_frequency = window_frequency(time, tank, OPEN_START, edges[0])
    pulled = window_frequency(time, tank, edges[0], edges[SIGN_CYCLES])
    window = (edges[-LAST], edges[-1])
    power = -measure.average(time, wave["i(vdd)"], *window) * vdd
    figures = {"step_ps": errors[0] * 1e12,
               "preset_offset_mhz": (open_frequency - F_TARGET) / 1e6,
               "vprop_start_mv": (measure.average(time, wave["v(vprop)"], OPEN_START, edges[0]) - vcm) * 1e3,
               "fb_count": worst_count(tank_counts(time, tank, fb_edges)),
               "correction_sign": correction_sign(errors[0], pulled - open_frequency),
               "transistor_end_error_ps": measure.worst(errors[-3:]) * 1e12,
               "power_mw": power * 1e3,
               "newton_iterations": iterations(log),
               "cpu_s": analysis_seconds(log)}
    try:
        figures["halving_ns"] = halving_time(edges, errors) * 1e9
    except measure.MeasureError as error:
        print(f"no halving time: {error}", flush=True)
    rows = [(edge, error, np.interp(edge, time, wave["v(vprop)"]), np.interp(edge, time, wave["v(vint)"]))
            for edge, error in zip(edges, errors)]
    return figures, errors, rows


def write_transistor_table(folder, rows, modelled):
    with open(folder / "transistor.csv", "w") as table:
        table.write("cycle,time_ns,error_ps,model_ps,vprop_v,vint_v\n")
        for index, (edge, error, vprop, vint) in enumerate(rows):
            model_ps = f"{modelled[index] * 1e12:.3f}" if modelled is not None else ""
            table.write(f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},{model_ps},{vprop:.5f},{vint:.5f}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"closed loop at {corner}, vdd {vdd} V, {temp} C", flush=True)

    # find the preset with the oscillator alone
    levels = characterise.bias_levels(folder, vdd)
    band, guess, kvp, band_runs = own_lock_band(folder / "preset", vdd, levels)
    fit = tuning_fit(folder / "preset", vdd, levels, band, guess)
    vint, _ = solve_fit(fit, F_TARGET)

    # move the preset to the whole deck's lock point
    start = start_run(folder / "transistor", vdd, band, vint, levels.vcm)
    frequency, offset, vprop, compared = open_run(folder / "transistor", vdd, band, vint, levels.vcm)
    alone = np.polyval(fit[1:], vint - fit[0])
    deck_offset = frequency - kvp * offset - alone
    trimmed, kvi, square = lock_point(folder / "preset", vdd, levels, band, fit, deck_offset)
    oscillator = {"ratio": N, "f0": F_TARGET, "vi0": trimmed, "vp0": levels.vcm, "ki1": kvi, "ki2": square,
                  "kp1": kvp, "kp2": 0.0, "high": vdd}
    print(f"preset: band {band}, vint {trimmed:.4f} V, the whole deck {deck_offset / 1e6:+.2f} MHz from the "
          f"oscillator alone, Kvi {kvi / 1e6:.1f} MHz/V, Kvp {kvp / 1e6:.1f} MHz/V", flush=True)

    # start the transistor run first, since it takes longest
    transistor = transistor_run(folder / "transistor", vdd, band, trimmed, levels.vcm, vprop, compared, start)

    # measure the blocks for the loop model while it runs
    params, missing = None, None
    params_path = folder / "model" / "params.json"
    try:
        params = model_parameters(folder / "model", corner, vdd, temp, use="plant", oscillator=band_runs)
        params_path.write_text(json.dumps(params, indent=1))
        model_tau = model_time_constant(params, band)
    except measure.MeasureError as error:
        missing = error
        print(f"settling run not run: {error}", flush=True)

    # size the settling run from the model's slow time constant and run it beside the transistor run
    figures = {}
    if missing is None:
        cycles = settle_length(model_tau)
        figures["model_tau_ns"] = model_tau * 1e9
        print(f"the model's slow time constant is {model_tau * 1e9:.0f} ns, so the settling run lasts "
              f"{cycles} reference cycles", flush=True)
        settle, settle_first = settle_run(folder / "settle", vdd, trimmed, levels.vcm, oscillator, cycles)

    # calibrate by CTRL around the model while the runs go
    chosen, transfer_lost = None, []
    if params is not None:
        try:
            chosen = calibration(params_path, folder)
        except (logic.BenchError, OSError, ValueError, KeyError) as error:
            transfer_lost.append(f"no cold start: {error}")
            print(f"transfer runs not run: {error}", flush=True)
    else:
        transfer_lost.append("no parameter set")

    # The transfer runs follow the transistor run, one after another, so that no more than two runs share
    # the machine beside the settling run.
    transistor_log = transistor.result()
    print("transistor run done", flush=True)
    transfers = None
    if chosen is not None:
        transfers = TransferRuns(folder, vdd, levels.vcm, params, chosen)
        transfers.start()
    if missing is None:
        settle_log = settle.result()
        print("settling run done", flush=True)
        figures.update(settle_figures(folder, vdd, trimmed, settle_first, settle_log, cycles))
    more, errors, rows = transistor_figures(folder, vdd, levels.vcm, compared[0], transistor_log)
    figures.update(more)

    # compare with the model
    modelled = None
    if params is not None:
        modelled = model.step_response(params, N, band, ICP_CODE, step_s=errors[0], cycles=len(errors))
        figures["agreement_pct"] = agreement(errors, modelled) * 100
        if "tail_tau_ns" in figures:
            figures["tau_gap_pct"] = abs(figures["tail_tau_ns"] / figures["model_tau_ns"] - 1) * 100
    write_transistor_table(folder, rows, modelled)

    # transfer at 5 MHz
    if transfers is not None:
        transfers.join()
        print("transfer runs done", flush=True)
        more, lost = transfer_figures(chosen, transfers)
        figures.update(more)
        transfer_lost += lost

    figures.update({"band": band, "kvp_mhz_per_v": kvp / 1e6, "kvi_mhz_per_v": kvi / 1e6,
                    "deck_offset_mhz": deck_offset / 1e6, "vint_preset_v": vint, "vint_trimmed_v": trimmed,
                    "bench_cpu_s": spice.cpu_seconds()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    failures = []
    if missing is not None:
        lost = "the settling run" if params is not None else "the settling run and agreement_pct"
        failures.append(f"{lost} not measured: {missing}")
    # A settling run whose tail holds no time constant leaves tau_gap_pct unprinted, so that its row
    # fails while the lock rows keep the run's other figures.
    elif "tail_tau_ns" not in figures:
        print("tau_gap_pct not measured: the settling run's tail gave no slow time constant that it holds", flush=True)
    if transfer_lost:
        failures.append(f"the transfer at 5 MHz not measured: {'; '.join(transfer_lost)}")
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model.ModelError, logic.BenchError, KeyError,
            OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
