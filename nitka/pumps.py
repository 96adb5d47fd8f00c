"""PFD and charge-pump measurements"""

import math
import re
from pathlib import Path

import numpy as np

from nitka import measure, spice

FREF = 200e6
T_REF = 1 / FREF
CODES = 16
NOMINAL_ICP = 7


# clock sources
EDGE = 50e-12
SOURCE_OHMS = 1e3
PFD_EN = 0.1e-9
FIRST_FALL = 0.5e-9
PRE_PULSE = 0.5e-9
# The first compared edges come this soon after the PFD is released, so that a warm-up cycle costs
# little; the measured cycles keep the reference period.
LEAD = 1e-9
PUMP_STEP = 100e-12
# Start the pump transient from a 1 ps print step. From 4 ps, its first step stopped at 40 fs (time step
# too small) in some mismatch samples at slow.
PRINT_STEP = 1e-12
# The pump bench's runs give the PFD its two pulses sooner, because they and the warm-up edge cost
# ngspice as much as a measured cycle. The warm-up cycle keeps the reference period ahead of the
# measured ones, and the figures moved by under 0.1 ps.
RUN_FIRST_FALL = 0.35e-9
RUN_PRE_PULSE = 0.3e-9
RUN_LEAD = 0.8e-9
# Let the step of the pump bench's runs grow to 1 ns. The cap binds only in the quiet half-periods,
# since trtol=1 holds the step to 5 to 20 ps wherever a block switches.
RUN_MAX_STEP = 1e-9

# Go straight to source stepping for the operating point. Gmin stepping fails on these decks after some
# 2000 iterations and source stepping then converges anyway, in under 500. KLU is left out: with it,
# source stepping failed in some mismatch samples where the default solver converges, for 10% more time.
OPTIONS = ".options method=trap gminsteps=0"
# Hold the truncation error tight. At the default trtol the PFD's pulses came out 24 ps longer and the
# integral pump's charge 1 fC off; with trtol=1 the charge agrees within 0.02 fC with reltol=1e-4.
TRAN_OPTIONS = OPTIONS + " minbreak=1e-13 trtol=1"
# Skip plain Newton in the pump bench's runs as well. On the samples tried it added 50 to 200 iterations
# to each operating point, which source stepping found in any case.
RUN_OPTIONS = TRAN_OPTIONS + " noopiter"

# largest distance of vint from its setting in a pump run
VINT_TOLERANCE = 2e-3

# The time both pumps are on runs from the later edge, so it holds within 1 ps for ref and fb this far apart.
ALIGNED = 20e-12

# largest gap between code 15 and the sum of its bits' legs
SUPERPOSITION_TOLERANCE = 0.02

# Pump noise is given as the white density with the same power from 10 kHz to 5 MHz, the top of the loop
# bandwidth row, because the pumps' flicker noise reaches well into the loop's bandwidth.
NOISE_BAND = (10e3, 5e6)

# edge jitter of a kit inverter at its switching point
JITTER_LOAD = 4
# Stages that a compared edge passes, each taken as a kit inverter with a fan-out of four: the divider's
# retiming flop and output driver (4), the PFD's clock shaper (2), its phase flop (2) and output driver (1).
JITTER_STAGES = 9


# Measurements

def window_charges(time, current, starts):
    """Charge of the current between each pair of consecutive start times."""
    time, current = measure.check_trace(time, current)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or len(starts) < 2 or np.any(np.diff(starts) <= 0):
        raise measure.MeasureError("charge windows must be at least two rising times")
    if starts[0] < time[0] or starts[-1] > time[-1]:
        raise measure.MeasureError("a charge window lies outside the trace")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(starts, time, cumulative))


def fourier(time, values, start, period):
    """Complex amplitude at 1/period over one period from start, with the drift removed.

    The straight line between the window's ends is taken off first, so that a trace still
    settling does not leak into the fundamental. The phase is referred to start.
    """
    time, values = measure.check_trace(time, values)
    stop = start + period
    if not period > 0 or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the trace")
    grid = start + np.arange(8192) * period / 8192
    samples = np.interp(grid, time, values)
    first, last = samples[0], float(np.interp(stop, time, values))
    samples = samples - (first + (last - first) * (grid - start) / period)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * (grid - start) / period))


def single_edge(edges, start, stop, label):
    """The one edge between start and stop."""
    found = np.asarray(edges)[(np.asarray(edges) > start) & (np.asarray(edges) < stop)]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} {label} edges between {start:g} and {stop:g} s")
    return float(found[0])


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that both pulses are high."""
    if not (up_fall > up_rise and dn_fall > dn_rise):
        raise measure.MeasureError("a pulse ends before it starts")
    both = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if both <= 0:
        raise measure.MeasureError("UP and DN are never on together")
    return both


def zero_offset(offsets, charges, slope=None):
    """Offset at which the charge line crosses zero, and the line's slope.

    Two or more points give the least-squares line. A single point needs the slope.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    charges = np.atleast_1d(np.asarray(charges, dtype=float))
    if offsets.shape != charges.shape or offsets.size == 0:
        raise measure.MeasureError("need one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("an offset or a charge is not finite")
    if offsets.size == 1:
        if slope is None:
            raise measure.MeasureError("a single offset needs the slope of the line")
        intercept = charges[0] - slope * offsets[0]
    else:
        if np.ptp(offsets) <= 0:
            raise measure.MeasureError("the offsets are all equal")
        slope, intercept = np.polyfit(offsets, charges, 1)
    # A later fb must lengthen UP and add charge, so a falling line means swapped UP and DN.
    if not slope > 0:
        raise measure.MeasureError(f"charge does not rise as fb lags ({slope:.3g} C/s)")
    return -intercept / slope, slope


def printed(log, name):
    """The last value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise measure.MeasureError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def density_at(frequency, densities, at):
    """Noise density at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequency.ndim != 1 or frequency.shape != densities.shape or len(frequency) < 2:
        raise measure.MeasureError("a noise spectrum needs two points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise measure.MeasureError("a noise spectrum must rise in frequency and be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the noise spectrum")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(densities))))


def band_density(frequency, densities, low, high):
    """Mean noise density from low to high, the white density with the same power there."""
    if not 0 < low < high:
        raise measure.MeasureError("the noise band must be positive and rising")
    grid = np.geomspace(low, high, 400)
    values = np.array([density_at(frequency, densities, point) for point in grid])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (high - low))


def switching_jitter(current_density, transition, current):
    """rms time noise of one edge: white current noise integrated over the transition, over the edge's current.

    current_density is the one-sided short-circuit noise density at the output (A^2/Hz), transition the time
    the output takes through its swing and current the charging current at the threshold.
    """
    if not (current_density > 0 and transition > 0 and current > 0):
        raise measure.MeasureError("jitter needs a positive noise density, transition and current")
    return math.sqrt(current_density * transition / 2) / current


# Deck parts

def includes():
    return f"{spice.includes()}.include sg13g2_stdcell.spice\n"


def bits(value, count, prefix, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd * ((value >> index) & 1):g}"
                     for index in range(count))


# Place the bias and both pumps first in every deck, in the same order. ngspice draws the mismatch of each
# instance as it expands it, so these blocks then carry the same sample in every deck of a run.
PUMPS = """Xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
Xpumps up upb dn dnb pump_en icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi icpp icpi vprop_pump vint_pump vdd 0 pumps
"""

BIAS_LOADS = """* load ivco and iout with the diodes of the oscillator and OUTDIV
XLivco ivco ivco vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XLiout iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
"""

# Both varactor pairs as the oscillator holds them, with the tank side returned to ground. The
# tank is a few ohms through its coils at 200 MHz, so this is the load that the pumps see there.
VARACTORS = """* load vint and vprop with the oscillator's varactor pairs
XCvi_p 0 vi_p cap_cmim w=14.49u l=14.49u
XCvi_n 0 vi_n cap_cmim w=14.49u l=14.49u
XMvi_p vint vi_p vint 0 sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u
XMvi_n vint vi_n vint 0 sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u
XRvi_p vi_p vvar 0 rppd w=0.5u l=19u
XRvi_n vi_n vvar 0 rppd w=0.5u l=19u
XCvp_p 0 vp_p cap_cmim w=13.42u l=13.42u
XCvp_n 0 vp_n cap_cmim w=13.42u l=13.42u
XMvp_p vprop vp_p vprop 0 sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u
XMvp_n vprop vp_n vprop 0 sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u
XRvp_p vp_p vvar 0 rppd w=0.5u l=19u
XRvp_n vp_n vvar 0 rppd w=0.5u l=19u
XCvvar vvar 0 cap_cmim w=89.4u l=89.4u
"""


def driver(name, vdd, transitions):
    """A clock with real edges from a source resistance through a kit buffer."""
    points = [(0.0, vdd)]
    for time, high in transitions:
        before, after = (0.0, vdd) if high else (vdd, 0.0)
        points += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    wave = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return (f"V{name}_source {name}_source 0 PWL({wave})\n"
            f"R{name}_source {name}_source {name}_drive {SOURCE_OHMS:g}\n"
            f"X{name}_buffer {name} {name}_drive vdd 0 sg13g2_buf_2\n")


def schedule(offsets, first_fall=FIRST_FALL, pre_pulse=PRE_PULSE, lead=LEAD):
    """Edges of ref and fb for one fb offset a cycle, and the rising ref edge of each cycle.

    Two short pulses before the first cycle let the PFD retime its enable on their falling
    edges, so that the first compared edges come one cycle earlier than at the reference rate.
    """
    if len(offsets) == 0:
        raise measure.MeasureError("no cycle to schedule")
    if not (first_fall > 0 and pre_pulse > 0 and lead > 0):
        raise measure.MeasureError("the pulses before the first cycle need positive times")
    pre = [(first_fall, False), (first_fall + pre_pulse, True), (first_fall + 2 * pre_pulse, False)]
    rises = [first_fall + 2 * pre_pulse + lead + index * T_REF for index in range(len(offsets))]
    ref = pre[:]
    fb = [(time + offsets[0], high) for time, high in pre]
    for index, (rise, offset) in enumerate(zip(rises, offsets)):
        ref.append((rise, True))
        fb.append((rise + offset, True))
        if index < len(rises) - 1:
            ref.append((rise + T_REF / 2, False))
            fb.append((rise + T_REF / 2 + offset, False))
    return ref, fb, rises


def pump_deck(vdd, vints, ref_edges, fb_edges, stop, icp=NOMINAL_ICP):
    """PFD, both pumps, the filter and the bias on transistors, with ref and fb from kit buffers.

    One transient runs at each of vints, each from its own operating point, into pump_<index>.txt.
    """
    runs = []
    for index, vint in enumerate(vints):
        runs += [f"alter vint_set dc={vint:.5f}", f"tran {PRINT_STEP:.0e} {stop:.4e} 0 {RUN_MAX_STEP:.0e}",
                 f"wrdata pump_{index}.txt v(ref) v(fb) v(up) v(dn) i(vprop_meter) i(vint_meter) v(vprop) v(vint)",
                 "destroy all"]
    control = "\n".join(runs)
    return f"""* PFD and pumps
{includes()}
{PUMPS}Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
{BIAS_LOADS}{VARACTORS}
* ref and fb, each loaded by its DIV2
{driver("ref", vdd, ref_edges)}{driver("fb", vdd, fb_edges)}Xw_fb fb 0 cparasitic c=8f
Xclk100 ref 0 clk100 vdd 0 div2
Xfb100 fb 0 fb100 vdd 0 div2
* the divider's ref gates
XLrefn1 0 ref 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XLrefp1 vdd ref vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* PFD
* The pumps are enabled from the operating point and the PFD at the start, because the pumps'
* bias loops take about 100 ns to settle after an enable, far longer than the run.
Vpfd_drive pfd_drive 0 PWL(0 {vdd} {PFD_EN:.4e} {vdd} {PFD_EN + EDGE:.4e} 0)
Xpfd_en pfd_en pfd_drive vdd 0 sg13g2_inv_1
Vpump_en pump_en 0 {vdd}
{bits(icp, 4, 'icp', vdd)}
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xw_up up 0 cparasitic c=3f
Xw_upb upb 0 cparasitic c=3f
Xw_dn dn 0 cparasitic c=3f
Xw_dnb dnb 0 cparasitic c=3f
Vprop_meter vprop_pump vprop 0
Vint_meter vint_pump vint 0

* loop filter, 50 um from the pumps and 150 um from the oscillator
Xlf vprop vint vcm 0 lf
Xw_vprop vprop 0 cparasitic c=20f
Xw_vint vint 0 cparasitic c=20f

* Set vint through a resistor, not by .ic, because the transient's operating point often failed with
* vint forced. The idle integral pump pulls vint by up to 85 nA at ff, 125 C and 1.14 V, so at 10 kohm
* vint sits within 0.9 mV, and the 0.4 us time constant on Ci still leaves the cycles alone.
Vint_set vint_set 0 {vints[0]:.4f}
Rint_set vint_set vint 1e4
{RUN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def static_deck(vdd, levels, states, control):
    """The bias and both pumps with their inputs held, CPP into vcm and CPI into vmid.

    Each pump output reaches its source through a meter whose current a 1 ohm transresistance copies
    to a node, so that .noise can read the output current.
    """
    up, dn = states
    return f"""* pumps held
{includes()}
{PUMPS}Vdd vdd 0 {vdd}
{BIAS_LOADS}{bits(NOMINAL_ICP, 4, 'icp', vdd)}
Vup up 0 {vdd * up:g}
Vupb upb 0 {vdd * (1 - up):g}
Vdn dn 0 {vdd * dn:g}
Vdnb dnb 0 {vdd * (1 - dn):g}
Vpump_en pump_en 0 {vdd}
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vprop_meter vprop_pump vprop_out 0
Vprop_out vprop_out 0 {levels.vcm:.5f}
Hprop prop_current 0 Vprop_meter 1
Vint_meter vint_pump vint_out 0
Vint_out vint_out 0 {levels.vmid:.5f}
Hint int_current 0 Vint_meter 1
Vnoise_input noise_input 0 dc 0 ac 1
{OPTIONS}
.control
{control}
.endc
.end
"""


def run(deck, folder, name):
    """Run a deck, and once more with gmin stepping if source stepping alone fails."""
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as error:
        print(f"  {name}: {error}; retrying with gmin stepping", flush=True)
        return spice.run(deck.replace(" gminsteps=0", ""), folder, name)


def reaches(path, stop):
    """Whether a written transient holds its whole run; a failed run may leave a short one."""
    if not Path(path).is_file():
        return False
    try:
        time, _ = measure.read_wrdata(path)
    except measure.MeasureError:
        return False
    return time[-1] >= stop


def pump_runs(folder, vdd, vints, offsets, warm=1, icp=NOMINAL_ICP, name=None):
    """One transient at each of vints, one cycle at each fb offset after warm cycles at the first.

    Returns, for each vint, one dict a measured cycle: the ref-to-fb offset at the PFD's inputs, the
    integral and proportional pumps' charge, the UP and DN widths, the time both are on, and the
    ripple phasors of vprop and vint at the reference frequency.
    """
    cycles = [offsets[0]] * warm + list(offsets)
    ref_edges, fb_edges, rises = schedule(cycles, RUN_FIRST_FALL, RUN_PRE_PULSE, RUN_LEAD)
    stop = rises[-1] + T_REF / 2
    if name is None:
        name = "pump_" + "_".join(f"{vint:.2f}" for vint in vints)
    print(f"  vint {', '.join(f'{vint:.3f}' for vint in vints)} V, fb at "
          + ", ".join(f"{offset * 1e12:+.1f}" for offset in offsets) + " ps from its source", flush=True)
    # Run again, with gmin stepping, only the vints whose transient did not reach its end.
    deck = pump_deck(vdd, vints, ref_edges, fb_edges, stop + EDGE, icp)
    paths = [Path(folder) / f"pump_{index}.txt" for index in range(len(vints))]
    for path in paths:
        path.unlink(missing_ok=True)
    try:
        spice.run(deck, folder, name)
    except spice.SimulationError as error:
        print(f"  {name}: {error}", flush=True)
        for index, path in enumerate(paths):
            if reaches(path, stop):
                continue
            print(f"  running vint {vints[index]:.3f} V again with gmin stepping", flush=True)
            # Run it in a folder of its own, because its single vint writes pump_0.txt, which may
            # already hold the first vint's good waveform.
            again = pump_deck(vdd, [vints[index]], ref_edges, fb_edges, stop + EDGE, icp)
            retry = Path(folder) / f"{name}_again_{index}"
            spice.run(again.replace(" gminsteps=0", ""), retry, name)
            Path(retry, "pump_0.txt").replace(path)
    results = []
    for path, vint in zip(paths, vints):
        figures = cycle_figures(path, vdd, cycles, rises, warm, f"{name} at {vint:.3f} V")
        held = np.mean([cycle["vint_level"] for cycle in figures])
        if abs(held - vint) > VINT_TOLERANCE:
            raise measure.MeasureError(f"{name}: vint sat at {held:.4f} V, not {vint:.4f} V")
        results.append(figures)
    return results


def cycle_figures(path, vdd, cycles, rises, warm, name):
    """Figures of each measured cycle of one transient.

    Each measured cycle's window runs from half a period before its rising ref edge to half a period
    after. The warm cycles get no window, so their edges may come sooner than half a period into the run.
    """
    time, wave = measure.read_wrdata(path)
    half = vdd / 2
    edges = {"ref": measure.crossings(time, wave["v(ref)"], half),
             "fb": measure.crossings(time, wave["v(fb)"], half),
             "UP rising": measure.crossings(time, wave["v(up)"], half),
             "UP falling": measure.crossings(time, wave["v(up)"], half, "fall"),
             "DN rising": measure.crossings(time, wave["v(dn)"], half),
             "DN falling": measure.crossings(time, wave["v(dn)"], half, "fall")}
    if len(rises) != len(cycles) or not 0 <= warm < len(cycles):
        raise measure.MeasureError(f"{name}: {len(rises)} rising edges for {len(cycles)} cycles, {warm} warm")
    starts = [rise - T_REF / 2 for rise in rises[warm:]] + [rises[-1] + T_REF / 2]
    integral = window_charges(time, wave["i(vint_meter)"], starts)
    proportional = window_charges(time, wave["i(vprop_meter)"], starts)

    results = []
    for index in range(warm, len(cycles)):
        window = index - warm
        start, end = starts[window], starts[window] + T_REF
        found = {label: single_edge(times, start, end, f"{name}: {label}") for label, times in edges.items()}
        cycle = {"offset": found["fb"] - found["ref"],
                 "charge": integral[window],
                 "prop_charge": proportional[window],
                 "up": found["UP falling"] - found["UP rising"],
                 "dn": found["DN falling"] - found["DN rising"],
                 "both": overlap(found["UP rising"], found["UP falling"],
                                 found["DN rising"], found["DN falling"]),
                 "vprop": fourier(time, wave["v(vprop)"], start, T_REF),
                 "vint": fourier(time, wave["v(vint)"], start, T_REF),
                 "shift": found["fb"] - found["ref"] - cycles[index],
                 "vint_level": float(np.interp(start, time, wave["v(vint)"]))}
        print(f"    {name}, offset {cycle['offset'] * 1e12:+7.2f} ps: CPI {cycle['charge'] * 1e15:+7.3f} fC, "
              f"CPP {cycle['prop_charge'] * 1e15:+7.3f} fC, UP {cycle['up'] * 1e12:.1f} ps, "
              f"DN {cycle['dn'] * 1e12:.1f} ps, vprop {abs(cycle['vprop']) * 1e3:.3f} mV, "
              f"vint {abs(cycle['vint']) * 1e6:.2f} uV", flush=True)
        results.append(cycle)
    return results


# Measurements for the loop model

def superpose(base, bits):
    """Current of every code from code 0 and from each bit alone, as the DAC's legs add."""
    if len(bits) != 4:
        raise measure.MeasureError("superposition needs the current of each of the four bits")
    return [base + sum(bits[bit] - base for bit in range(4) if (code >> bit) & 1) for code in range(CODES)]


def pump_currents(folder, vdd, levels):
    """UP alone and DN alone of both pumps for each icp code, CPP into vcm and CPI into vmid.

    Code 0, each bit alone and code 15 are simulated, and the other codes are the sum of their bits'
    legs; code 15 checks that sum. Returns {"ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a"}, each a list of
    16 magnitudes in A.
    """
    codes = [0, 1, 2, 4, 8, CODES - 1]
    control = []
    for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        control += [f"alter vup dc={vdd * up:g}", f"alter vupb dc={vdd * (1 - up):g}",
                    f"alter vdn dc={vdd * dn:g}", f"alter vdnb dc={vdd * (1 - dn):g}"]
        for code in codes:
            control += [f"alter vicp{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(4)]
            control += ["op", f"let ip_{state}_{code} = i(vprop_meter)", f"let ii_{state}_{code} = i(vint_meter)",
                        f"print ip_{state}_{code} ii_{state}_{code}"]
    print("holding each pump's UP, then DN, at code 0, each bit and code 15", flush=True)
    deck = static_deck(vdd, levels, (1, 0), "\n".join(control)).replace(" gminsteps=0", "")
    log = run(deck, folder, "currents")

    result = {}
    for pump, name in (("ip", "CPP"), ("ii", "CPI")):
        for state, sign in (("up", 1), ("dn", -1)):
            held = {code: sign * printed(log, f"{pump}_{state}_{code}") for code in codes}
            if not all(value > 0 for value in held.values()):
                raise measure.MeasureError(f"{name} {state.upper()}: a current flows the wrong way: {held}")
            values = superpose(held[0], [held[1 << bit] for bit in range(4)])
            error = values[-1] / held[CODES - 1] - 1
            if abs(error) > SUPERPOSITION_TOLERANCE:
                raise measure.MeasureError(f"{name} {state.upper()}: code 15 is {error * 1e2:+.2f}% from its bits' sum")
            values[-1] = held[CODES - 1]
            result[f"{pump}_{state}_a"] = values
            print(f"  {name} {state.upper()}: " + ", ".join(f"{values[code] * 1e6:.1f}" for code in (0, NOMINAL_ICP, 15))
                  + f" uA at codes 0, {NOMINAL_ICP}, 15 (the bits' sum misses code 15 by {error * 1e2:+.2f}%)",
                  flush=True)
    return result


def on_time(folder, vdd, levels):
    """Time that UP and DN are both on in a cycle with ref and fb aligned, the PFD driving both pumps."""
    print("running the PFD and pumps with ref and fb aligned", flush=True)
    cycle = pump_runs(folder, vdd, [levels.vmid], [0.0], name="on_time")[0][0]
    if abs(cycle["offset"]) > ALIGNED:
        raise measure.MeasureError(f"ref and fb reached the PFD {cycle['offset'] * 1e12:.1f} ps apart")
    print(f"  both pumps on for {cycle['both'] * 1e12:.1f} ps", flush=True)
    return cycle["both"]


def hold_leakage(folder, vdd, levels, vint=None):
    """Current into vint with hold on, pumps off and no preset, at the run's temperature; positive raises vint.

    vint (vmid unless given) is held by a source, and everything on it is there: the integral pump,
    Ci and the oscillator's varactors.
    """
    vint = levels.vmid if vint is None else vint
    deck = f"""* vint in hold
{includes()}
{PUMPS}Vdd vdd 0 {vdd}
{BIAS_LOADS}{VARACTORS}{bits(NOMINAL_ICP, 4, 'icp', vdd)}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpump_en pump_en 0 0
Vhold hold 0 {vdd}
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vprop_meter vprop_pump vprop 0
Xlf vprop vint vcm 0 lf
Vint_meter vint_pump vint 0
Vint vint 0 {vint:.5f}
{OPTIONS}
.control
op
let leak = i(vint)
print leak
.endc
.end
"""
    log = run(deck, folder, "hold")
    leak = printed(log, "leak")
    print(f"  {leak * 1e12:+.2f} pA into vint at {vint:.3f} V in hold", flush=True)
    return leak


def noise_spectrum(log, name):
    """Frequencies and densities that a 'print' of a noise vector wrote as a table."""
    if f"@{name}@" not in log:
        raise measure.MeasureError(f"ngspice printed no noise table for {name}")
    table = log.split(f"@{name}@", 1)[1].split("@end@", 1)[0]
    rows = re.findall(r"^\s*\d+\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*$", table, re.M)
    if len(rows) < 2:
        raise measure.MeasureError(f"no noise table for {name}")
    try:
        values = np.array([[float(a), float(b)] for a, b in rows])
    except ValueError as error:
        raise measure.MeasureError(f"noise table for {name}: {error}") from None
    return values[:, 0], values[:, 1]


def pump_noise(folder, vdd, levels):
    """Output current noise density of each pump over NOISE_BAND, UP and DN on, icp = 7.

    From .noise with the default solver, since KLU breaks it. Returns
    {"cpp_current_a2_per_hz", "cpi_current_a2_per_hz"}.
    """
    control = []
    for name, node in (("cpp", "prop_current"), ("cpi", "int_current")):
        control += [f"noise v({node}) vnoise_input dec 10 1e3 1e9", "setplot noise1", f"echo @{name}@",
                    "print onoise_spectrum", f"echo @end@", "destroy all"]
    deck = static_deck(vdd, levels, (1, 1), "\n".join(control))
    print("running .noise on both pumps with UP and DN on", flush=True)
    log = run(deck, folder, "pump_noise")
    result = {}
    for name in ("cpp", "cpi"):
        frequency, amplitude = noise_spectrum(log, name)
        density = band_density(frequency, amplitude ** 2, *NOISE_BAND)
        print(f"  {name.upper()}: {math.sqrt(density) * 1e12:.2f} pA/rtHz from {NOISE_BAND[0] / 1e3:g} kHz to "
              f"{NOISE_BAND[1] / 1e6:g} MHz, {density_at(frequency, amplitude ** 2, 1e6) ** 0.5 * 1e12:.2f} "
              "at 1 MHz", flush=True)
        result[f"{name}_current_a2_per_hz"] = density
    return result


def edge_jitter(folder, vdd):
    """rms time noise of a compared edge at the PFD, an estimate from one kit inverter.

    .noise gives the inverter's short-circuit output current noise with its output held at half the
    supply and its input at the threshold that balances it there. A transient with a fan-out of four
    gives its transition time and the current into its load at the crossing. One stage's jitter is the
    noise charge over the transition divided by that current, and the stages of the compared path add
    in power.
    """
    loads = "\n".join(f"Xload{index} load{index} load vdd 0 sg13g2_inv_1" for index in range(JITTER_LOAD))
    held = f"""{includes()}Vdd vdd 0 {vdd}
Vin in 0 {vdd / 2:.4f}
Xstage out in vdd 0 sg13g2_inv_1
Vmeter out out_held 0
Vout out_held 0 {vdd / 2:.4f}
Hcurrent out_current 0 Vmeter 1
{OPTIONS}
"""
    print("running .noise on a kit inverter at its threshold", flush=True)
    log = run(f"""* inverter threshold
{held}.control
dc vin {vdd * 0.3:.4f} {vdd * 0.7:.4f} 1m
meas dc threshold when i(vmeter)=0
.endc
.end
""", folder, "edge_threshold")
    threshold = printed(log, "threshold")
    log = run(f"""* inverter noise
{held.replace(f"Vin in 0 {vdd / 2:.4f}", f"Vin in 0 dc {threshold:.5f} ac 1")}.control
noise v(out_current) vin dec 10 1e6 1e10
setplot noise1
echo @edge@
print onoise_spectrum
echo @end@
.endc
.end
""", folder, "edge_noise")
    frequency, amplitude = noise_spectrum(log, "edge")
    density = density_at(frequency, amplitude ** 2, 1e9)

    run(f"""* inverter edge
{includes()}Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 100p 0 {100e-12 + EDGE:.4e} {vdd} 600p {vdd} {600e-12 + EDGE:.4e} 0)
Xdrive drive in vdd 0 sg13g2_inv_1
Xstage out drive vdd 0 sg13g2_inv_1
Vmeter out load 0
{loads}
{OPTIONS}
.tran 0.5p 1.1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata edge.txt v(out) i(vmeter)
.endc
.end
""", folder, "edge")
    time, wave = measure.read_wrdata(Path(folder) / "edge.txt")
    out, current = wave["v(out)"], wave["i(vmeter)"]
    jitter = []
    for direction in ("rise", "fall"):
        low, high, middle = (measure.crossings(time, out, share * vdd, direction) for share in (0.2, 0.8, 0.5))
        if not (len(low) == len(high) == len(middle) == 1):
            raise measure.MeasureError(f"the inverter's output has no single {direction} edge")
        transition = abs(high[0] - low[0]) / 0.6
        charging = abs(float(np.interp(middle[0], time, current)))
        jitter.append(switching_jitter(density, transition, charging))
        print(f"  {direction}: {transition * 1e12:.1f} ps through the swing, {charging * 1e6:.1f} uA at the "
              f"crossing, {jitter[-1] * 1e15:.1f} fs", flush=True)
    total = math.sqrt(np.mean(np.square(jitter)) * JITTER_STAGES)
    print(f"  threshold {threshold:.3f} V, {math.sqrt(density) * 1e12:.2f} pA/rtHz at 1 GHz, "
          f"{total * 1e15:.1f} fs over {JITTER_STAGES} stages (an estimate)", flush=True)
    return total
