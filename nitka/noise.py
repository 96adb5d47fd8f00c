"""Oscillator phase noise estimate"""

import os
import re
from pathlib import Path

import numpy as np

from nitka import measure, oscillator, spice

BASIS = ("estimate from the simulated impulse sensitivity (charge kicks in one transient) and device noise "
         "(.noise at the cycle's bias points), not a simulated phase noise")

# Kick the tank at 16 phases, the common source at 12 and the mirror drain at 8, 4 cycles apart.
KICKS = {"outp": 16, "cs": 12, "tail": 8}
SPACING = 4
# The common source and the mirror drain move at 2f0 in a balanced oscillator, so their kicks are fitted
# with even harmonics alone, which folds their phases onto half a cycle. Their kicks are therefore spread
# over half a cycle and placed in the two halves in turn, so that every kick folds onto a phase of its own.
EVEN = ("cs", "tail")
# Folded phases closer than this part of their even spacing count as one in the fit order.
RESOLVE = 0.25
SETTLE = 2.5e-9
# The common source holds about 0.2 pF, so its kick is smaller to keep its step near 50 mV.
CHARGE = {"outp": 20e-15, "cs": 10e-15, "tail": 20e-15}
EDGE = 1e-12
FLAT = 3e-12
# Steady currents give each node's sensitivity to slow noise: 1.5% of the tail current into the common
# source, and 1 mA into the tank, where its coil holds the voltage to about 3 mV.
TAIL_STEP = 50e-6
TANK_STEP = 1e-3
CHECK_TOLERANCE = 0.25

GRID = 64
BIAS_POINTS = 16
HARMONICS = 8
SWEEP = (1e3, 1e11, 10)
OFFSETS = np.logspace(3, 9, 61)
GAIN_STEP = 0.02
SPECTRUM_MATCH = 0.02
# runs go in a folder of their own inside the caller's
SUBFOLDER = "oscillator_noise"

# sources by the instance that holds a device under the deck, the oscillator or its core
SOURCES = (
    ("xtank", "tank coils"),
    ("xfilter", "filter coil"),
    ("xmpair", "pair"),
    ("xmtail", "tail mirror"), ("xmswitch", "tail mirror"), ("xmref", "tail mirror"),
    ("xcgate", "tail mirror"), ("xccomp", "tail mirror"), ("xrgate", "tail mirror"), ("xmbypass", "tail mirror"),
    ("xctail", "tail mirror"),
    ("xmnand", "tail mirror"), ("xmon", "tail mirror"), ("xrdelay", "tail mirror"), ("xcdelay", "tail mirror"),
    ("xmvi", "varactors"), ("xmvp", "varactors"), ("xrvi", "varactors"), ("xrvp", "varactors"),
    ("xcvi", "varactors"), ("xcvp", "varactors"), ("xcvvar", "varactors"),
    ("xmsw", "band switches"), ("xrx", "band switches"), ("xry", "band switches"), ("xmdn", "band switches"),
    ("xmup", "band switches"), ("xrbank", "band switches"), ("xcbank", "band switches"), ("xcb", "band switches"),
    ("xdivider_buffer", "buffers"), ("xoutput_buffer", "buffers"), ("xld", "buffers"), ("xlp", "buffers"),
    ("xln", "buffers"),
    ("xbias", "bias"), ("xlcpp", "bias"), ("xlcpi", "bias"), ("xlout", "bias"),
)


class NoiseError(measure.MeasureError):
    pass


# Sensitivity and density arithmetic

def checked(values, name, ndim=1, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != ndim or values.shape[-1] < least:
        raise NoiseError(f"{name} needs {least} values or more along its last axis")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return values


def gamma_rms(gamma):
    """rms of a sensitivity sampled uniformly over one cycle."""
    gamma = checked(gamma, "sensitivity")
    return float(np.sqrt(np.mean(gamma ** 2)))


def gamma_dc(gamma):
    """Mean of a sensitivity sampled uniformly over one cycle."""
    return float(np.mean(checked(gamma, "sensitivity")))


def distinct_phases(phases, even=False):
    """Number of phases that stand apart by more than RESOLVE of their even spacing, after folding onto
    half a cycle if even is set."""
    span = np.pi if even else 2 * np.pi
    folded = np.sort(np.mod(checked(phases, "kick phases", least=1), span))
    gaps = np.diff(np.concatenate([folded, [folded[0] + span]]))
    return max(1, int(np.count_nonzero(gaps > RESOLVE * span / len(folded))))


def fit_order(phases, even=False):
    """Highest harmonic that the distinct phases resolve, at most HARMONICS, and the count of those phases.

    Kicks that fold onto nearly the same phase add no harmonic, because a fit through them follows the
    difference of their scatter and swings far from both.
    """
    distinct = distinct_phases(phases, even)
    if distinct < 3:
        raise NoiseError(f"the kicks fall at {distinct} distinct phases, fewer than 3")
    step = 2 if even else 1
    return min(HARMONICS, step * ((distinct - 1) // 2)), distinct


def on_grid(phases, values, points=GRID, order=None, even=False):
    """Periodic least-squares fit of samples at any phases, returned at points uniform phases from 0.

    The fit keeps harmonics up to order, by default as many as the distinct phases resolve and at most
    HARMONICS, and only the even ones if even is set.
    """
    phases = checked(phases, "kick phases", least=3)
    values = checked(values, "kick responses", least=3)
    if phases.shape != values.shape:
        raise NoiseError("kick phases and responses differ in length")
    wrapped = np.mod(phases, 2 * np.pi)
    if len(np.unique(np.round(wrapped, 9))) < len(wrapped):
        raise NoiseError("two kicks fall at the same phase")
    step = 2 if even else 1
    most, distinct = fit_order(wrapped, even)
    order = most if order is None else order
    if order > most:
        raise NoiseError(f"kicks at {distinct} distinct phases cannot resolve {order} harmonics")

    def basis(x):
        columns = [np.ones_like(x)]
        for n in range(step, order + 1, step):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=1)

    weights = np.linalg.lstsq(basis(wrapped), values, rcond=None)[0]
    grid = 2 * np.pi * np.arange(points) / points
    return basis(grid) @ weights


def harmonics(samples):
    """Complex Fourier coefficients c_n, n = 0 .. points/2 - 1, of a cycle sampled uniformly."""
    samples = checked(samples, "cycle samples", least=4)
    return np.fft.rfft(samples)[:len(samples) // 2] / len(samples)


def stationary(sensitivity, density, f0, offsets):
    """Density of the phase rate, (rad/s)^2/Hz, that a stationary current noise gives at offsets.

    sensitivity is the phase per injected charge (rad/C) over one cycle, uniform in phase from the tank's
    rising zero crossing, and density(f) the one-sided current density (A^2/Hz). Each harmonic n of the
    sensitivity folds the noise around n f0 to the offset.
    """
    offsets = checked(offsets, "offsets", least=1)
    coefficients = np.abs(harmonics(checked(sensitivity, "sensitivity", least=4))) ** 2
    near = np.asarray(density(offsets), dtype=float)
    bands = np.array([float(density(n * f0)) for n in range(1, len(coefficients))])
    for values in (near, bands):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError("a noise density is negative or not finite")
    return coefficients[0] * near + np.sum(2 * coefficients[1:] * bands)


def cyclostationary(sensitivity, white, excess):
    """Density of the phase rate, (rad/s)^2/Hz, of a device whose noise follows the cycle.

    white is the device's white current density (A^2/Hz) at each phase of the sensitivity's grid; excess
    holds, for each offset, the density above white at that offset (flicker) at each phase. White noise
    enters through the rms of sensitivity times its own modulation, the excess through the mean.
    """
    sensitivity = checked(sensitivity, "sensitivity", least=4)
    white = checked(white, "white density", least=4)
    excess = checked(excess, "excess density", ndim=2, least=4)
    if white.shape != sensitivity.shape or excess.shape[1] != sensitivity.shape[0]:
        raise NoiseError("densities and sensitivity are not on the same phase grid")
    if np.any(white < 0) or np.any(excess < 0):
        raise NoiseError("a noise density is negative")
    return np.mean(sensitivity ** 2 * white) + np.mean(sensitivity * np.sqrt(excess), axis=1) ** 2


def dbc(phase_rate, offsets):
    """Single-sideband phase noise (dBc/Hz) from the density of the phase rate."""
    offsets = checked(offsets, "offsets", least=1)
    phase_rate = np.broadcast_to(np.asarray(phase_rate, dtype=float), offsets.shape)
    if not np.all(np.isfinite(phase_rate)) or np.any(phase_rate <= 0):
        raise NoiseError("phase noise density is not positive")
    return 10 * np.log10(phase_rate / (2 * (2 * np.pi * offsets) ** 2))


def fm_dbc(frequency_density, offsets):
    """Single-sideband phase noise (dBc/Hz) of a frequency noise (Hz^2/Hz)."""
    offsets = checked(offsets, "offsets", least=1)
    frequency_density = np.broadcast_to(np.asarray(frequency_density, dtype=float), offsets.shape)
    if not np.all(np.isfinite(frequency_density)) or np.any(frequency_density <= 0):
        raise NoiseError("frequency noise density is not positive")
    return 10 * np.log10(frequency_density / (2 * offsets ** 2))


def power_sum(parts):
    """dB values added as powers."""
    return 10 * np.log10(sum(10 ** (np.asarray(part) / 10) for part in parts))


# Phase from the kicks

def kick_phases(rises, times):
    """Phase of each time within its cycle of the reference, 0 at the rising crossing before it."""
    rises = checked(rises, "rising crossings")
    times = checked(times, "kick times", least=1)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(rises) - 1):
        raise NoiseError("a kick lies outside the reference's cycles")
    return 2 * np.pi * (times - rises[index]) / (rises[index + 1] - rises[index])


def phase_trace(reference, kicked, period):
    """Phase of the kicked tank against the reference at each cycle, positive when it leads.

    Each point is the mean of a rising and the next falling zero crossing, so that a slow offset of the
    tank, which moves the two crossings in opposite directions, cancels.
    """
    edges = []
    for time, tank in (reference, kicked):
        edges.append(np.sort(np.concatenate([measure.crossings(time, tank, 0.0),
                                             measure.crossings(time, tank, 0.0, "fall")])))
    ref_edges, kick_edges = edges
    if len(ref_edges) < 4 or len(kick_edges) < 4:
        raise NoiseError("a tank does not oscillate")
    # drop a crossing that one run has and the other lacks at either end
    start = max(ref_edges[0], kick_edges[0]) + period / 4
    end = min(ref_edges[-1], kick_edges[-1]) - period / 4
    if end < max(ref_edges[-1], kick_edges[-1]) - period:
        raise NoiseError("one tank stops crossing zero before the other")
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= end)]
    kick_edges = kick_edges[(kick_edges >= start) & (kick_edges <= end)]
    if len(ref_edges) != len(kick_edges):
        raise NoiseError("the kicked tank crosses zero a different number of times")
    lag = kick_edges - ref_edges
    if np.max(np.abs(lag)) > period / 4:
        raise NoiseError("a kick moved the tank by more than a quarter cycle")
    phase = -2 * np.pi * lag / period
    return (ref_edges[:-1] + ref_edges[1:]) / 2, (phase[:-1] + phase[1:]) / 2, ref_edges


def step_fit(time, phase, kick_times, settle):
    """Least-squares fit of the phase to a step and a decay of time constant settle at each kick.

    Returns the final step of each kick and the rms residual.
    """
    after = time[:, None] - kick_times[None, :]
    started = (after > 0).astype(float)
    decay = started * np.exp(-np.maximum(after, 0) / settle)
    columns = np.hstack([np.ones((len(time), 1)), started, decay])
    weights, *_ = np.linalg.lstsq(columns, phase, rcond=None)
    residual = phase - columns @ weights
    return weights[1:1 + len(kick_times)], float(np.sqrt(np.mean(residual ** 2)))


def phase_shifts(reference, kicked, kick_times, period, settles=np.geomspace(0.1e-9, 10e-9, 41)):
    """Final phase step (rad) of each kick, positive when the kicked tank leads the reference.

    reference and kicked are (time, tank) traces of one oscillator without and with the kicks. A kick
    moves the phase at once and then, through the swing it disturbs, for several nanoseconds more, longer
    than the kicks are apart. The phase at every cycle is therefore fitted to a step and a decay at every
    kick, with one time constant for the whole run chosen by the least residual, and the steps are read
    at their end.
    """
    kick_times = checked(kick_times, "kick times", least=1)
    if np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must ascend")
    time, phase, edges = phase_trace(reference, kicked, period)
    if kick_times[0] < edges[0] + period or kick_times[-1] > edges[-1] - 2 * period:
        raise NoiseError("a kick lies outside the compared cycles")
    # leave out the cycle that holds each kick, where the crossing pair straddles it
    near = np.min(np.abs(time[:, None] - kick_times[None, :]), axis=1) < period
    if np.count_nonzero(~near) < 2 * len(kick_times) + 2:
        raise NoiseError("too few cycles between the kicks to read the phase")
    fits = [step_fit(time[~near], phase[~near], kick_times, settle) for settle in settles]
    best = int(np.argmin([residual for _, residual in fits]))
    steps, residual = fits[best]
    return steps, float(settles[best]), residual


def kick_schedule(f0, kicks=KICKS, spacing=SPACING, settle=SETTLE, even=EVEN):
    """(time, node) of every kick, the nodes taken in turn, each node's phases spread over the cycle.

    The kicks of a node in even spread over half a cycle and fall in its two halves in turn. The times
    follow an estimate of f0, and the phases that the kicks actually hit are read from the reference
    afterwards.
    """
    if f0 <= 0:
        raise NoiseError("the carrier estimate is not positive")
    order = []
    counts = dict.fromkeys(kicks, 0)
    while any(counts[node] < kicks[node] for node in kicks):
        for node in kicks:
            if counts[node] < kicks[node]:
                order.append((node, counts[node]))
                counts[node] += 1
    schedule = []
    for index, (node, count) in enumerate(order):
        if node in even:
            phase = (count + 0.5) / (2 * kicks[node]) + 0.5 * (count % 2)
        else:
            phase = (count + 0.5) / kicks[node]
        schedule.append((settle + (index * spacing + phase) / f0, node))
    return schedule


def kick_sources(schedule, scale=1.0):
    """A PWL current into each kicked node, one trapezoid a kick carrying its node's CHARGE times scale.

    The reference run takes scale 0, so that both runs share every breakpoint and time step until the
    first kick.
    """
    lines = []
    for node in sorted({node for _, node in schedule}):
        current = scale * CHARGE[node] / (FLAT + EDGE)
        points = ["0 0"]
        for time, kicked in schedule:
            if kicked != node:
                continue
            start = time - FLAT / 2 - EDGE
            points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {current:.6e}",
                       f"{start + EDGE + FLAT:.6e} {current:.6e}", f"{start + 2 * EDGE + FLAT:.6e} 0"]
        lines.append(f"Ikick_{node} 0 xosc.{node} PWL({' '.join(points)})")
    return "\n".join(lines) + "\n"


# ngspice files

def read_raw(path):
    """Names and real values (points x vectors) of an ASCII raw file that ngspice wrote."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    try:
        head, body = text.split("Values:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    except (ValueError, AttributeError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    if "Flags: real" not in head:
        raise NoiseError(f"{path}: holds complex values")
    # names may hold spaces, so the fields are split at tabs
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[-1].splitlines()
             if len(line.split("\t")) >= 4]
    if len(names) != count:
        raise NoiseError(f"{path}: lists {len(names)} of {count} vectors")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: garbled values")
    return names, table[:, 1:]


def device_spectra(path):
    """Frequency, each device's output noise density (squared) and its flicker part, from a noise run's
    raw file.

    The device totals must add up to the output's own density.
    """
    names, table = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no noise spectrum")
    frequency = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")] ** 2
    contributors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(contributors)
    devices = [name for name in contributors
               if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_")]
    spectra, flicker = {}, {}
    for name in devices:
        device = name[len("onoise_"):]
        spectra[device] = table[:, names.index(name)] ** 2
        flicker[device] = sum((table[:, index] ** 2 for index, other in enumerate(names)
                               if other.startswith(name + "_") and ("flicker" in other or "1/f" in other)),
                              np.zeros_like(total))
    summed = sum(spectra.values()) if spectra else np.zeros_like(total)
    if np.any(np.abs(summed - total) > SPECTRUM_MATCH * total):
        raise NoiseError(f"{path}: the devices' noise does not add up to the output's")
    return frequency, spectra, flicker


def source_of(device):
    """Source name of a device path such as n.xosc.xcore.xmtail.nsg13_lv_pmos, from the instance that
    holds it directly under the deck, the oscillator or its core."""
    tokens = device.lower().split(".")
    if len(tokens[0]) == 1:
        tokens = tokens[1:]
    while tokens and tokens[0] in ("xosc", "xcore"):
        tokens = tokens[1:]
    for prefix, source in SOURCES:
        if tokens and tokens[0].startswith(prefix):
            return source
    return "other"


def grouped(spectra):
    groups = {}
    for device, density in spectra.items():
        source = source_of(device)
        groups[source] = groups.get(source, 0) + density
    return groups


def density_function(frequency, density):
    """Log-log interpolation of a sampled density, held flat beyond its ends."""
    log_f = np.log(frequency)
    log_d = np.log(np.maximum(density, 1e-300))

    def at(f):
        return np.exp(np.interp(np.log(f), log_f, log_d))
    return at


def instance(cell, name):
    """Nodes, model and parameters of one instance inside a cell of the netlist under test."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise NoiseError("SIGNOFF_NETLIST is not set to a file")
    text = Path(path).read_text()
    current = None
    for line in text.replace("\n+", " ").splitlines():
        fields = re.split(r"\s\$|;", line)[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
        elif fields[0].lower() == ".ends":
            current = None
        elif current == cell and fields[0].lower() == name.lower():
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = [field for field in fields[1:] if "=" in field]
            return nodes[:-1], nodes[-1], " ".join(parameters)
    raise NoiseError(f"no {name} in cell {cell} of the netlist under test")


# Runs

def sweep():
    """The noise sweep, with every device's share written at each frequency."""
    low, high, per_decade = SWEEP
    return f"dec {per_decade} {low:g} {high:g} 1"


def noise_control(outputs, source):
    lines = ["set filetype=ascii"]
    for name, output in outputs:
        lines += [f"noise {output} {source} {sweep()}", "setplot noise1", f"write {name}.raw", "destroy all"]
    return "\n".join(lines)


def kick_run(folder, vdd, levels, band, vint, stop, schedule, name, scale, vectors):
    control = f"save {vectors}\n{oscillator.transient(stop)}\nwrdata {name}.txt {vectors}"
    deck = oscillator.bias_fed(vdd, levels, control, band, vint)
    deck = deck.replace(".control\n", kick_sources(schedule, scale) + ".control\n", 1)
    spice.run(deck, folder, name)
    return measure.read_wrdata(Path(folder) / f"{name}.txt")


def sensitivities(folder, vdd, levels, band, vint, f0):
    """Phase per charge (rad/C) on the grid for each kicked node, the reference run and its period."""
    schedule = kick_schedule(f0)
    stop = schedule[-1][0] + (SPACING + 1) / f0
    print(f"running the reference and {len(schedule)} kicks over {stop * 1e9:.0f} ns", flush=True)
    time, wave = kick_run(folder, vdd, levels, band, vint, stop, schedule, "reference", 0.0,
                          "v(xosc.outp) v(xosc.outn) v(xosc.cs) v(xosc.tail)")
    ktime, kwave = kick_run(folder, vdd, levels, band, vint, stop, schedule, "kicked", 1.0,
                            "v(xosc.outp) v(xosc.outn)")
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    rises = measure.crossings(time, tank, 0.0)
    kick_times = np.array([kick for kick, _ in schedule])
    window = rises[(rises > kick_times[0]) & (rises < kick_times[-1])]
    period = (window[-1] - window[0]) / (len(window) - 1)
    shifts, settle, residual = phase_shifts(
        (time, tank), (ktime, kwave["v(xosc.outp)"] - kwave["v(xosc.outn)"]), kick_times, period)
    print(f"  phase steps fitted with a {settle * 1e9:.2f} ns decay, {residual * 1e3:.3f} mrad rms left",
          flush=True)
    phases = kick_phases(rises, kick_times)
    result = {}
    for node in KICKS:
        mine = np.array([kicked == node for _, kicked in schedule])
        order, distinct = fit_order(phases[mine], node in EVEN)
        result[node] = on_grid(phases[mine], shifts[mine] / CHARGE[node], even=node in EVEN)
        print(f"  {node}: {np.max(np.abs(shifts[mine])) * 1e3:.2f} mrad at most, "
              f"{np.mean(result[node]) * 1e-12:+.3f} mrad/fC over the cycle, rms "
              f"{gamma_rms(result[node]) * 1e-12:.3f}, {distinct} distinct phases, harmonics to {order}",
              flush=True)
    return result, (time, wave, rises), period


def bias_points(run, points=BIAS_POINTS):
    """Node voltages at points uniform phases of the reference's last whole cycle."""
    time, wave, rises = run
    start, end = rises[-2], rises[-1]
    at = start + (end - start) * np.arange(points) / points
    return {name[len("v(xosc."):-1]: np.interp(at, time, values) for name, values in wave.items()}


def cycle_mean(run, node):
    time, wave, rises = run
    return measure.average(time, wave[f"v(xosc.{node})"], rises[-6], rises[-1])


def pair_noise(folder, points):
    """Drain noise density of one pair device at each bias point, on the sweep's frequencies."""
    nodes, model, parameters = instance("vco", "XMpair_p")
    names = sorted(set(nodes))
    for name in names:
        if name not in points:
            raise NoiseError(f"the pair's node {name} was not saved")
    drain, gate = nodes[0], nodes[1]
    sources = "\n".join(f"Vn_{name} n_{name} 0 dc 0" + (" ac 1" if name == gate else "") for name in names)
    control = ["set filetype=ascii"]
    count = len(points[drain])
    for index in range(count):
        control += [f"alter vn_{name} dc={points[name][index]:.6f}" for name in names]
        control += [f"noise v(sense) vn_{gate} {sweep()}", "setplot noise1", f"write pair_{index:02d}.raw",
                    "destroy all"]
    spice.run(f"""* pair device noise over the cycle
{spice.includes()}{sources}
XMdevice {' '.join(f'n_{name}' for name in nodes)} {model} {parameters}
Hsense sense 0 Vn_{drain} 1
.control
{chr(10).join(control)}
.endc
.end
""", folder, "pair")
    spectra = []
    for index in range(count):
        frequency, devices, _ = device_spectra(Path(folder) / f"pair_{index:02d}.raw")
        spectra.append(sum(devices.values()))
    return frequency, np.array(spectra)


def meter_noise(folder, vdd, levels, band, vint, tail, cs, gains):
    """Device noise by source into the held tank and mirror drain, and the frequency noise of the
    varactor gates, at the oscillator's operating point with tail and cs held at their running means."""
    kvi, kvp = gains
    holds = f"""Vm_outp xosc.outp 0 dc 0
Vm_outn xosc.outn 0 dc 0
Vm_cs xosc.cs 0 dc {cs:.6f}
Vm_tail xosc.tail 0 dc {tail:.6f}
Hs_outp s_outp 0 Vm_outp 1
Hs_tail s_tail 0 Vm_tail 1
Vnoise_in noise_in 0 dc 0 ac 1
Efm_vip fm fm1 xosc.xcore.vi_p 0 {-kvi / 2:.6e}
Efm_vin fm1 fm2 xosc.xcore.vi_n 0 {-kvi / 2:.6e}
Efm_vpp fm2 fm3 xosc.xcore.vp_p 0 {-kvp / 2:.6e}
Efm_vpn fm3 0 xosc.xcore.vp_n 0 {-kvp / 2:.6e}
"""
    control = noise_control((("tank", "v(s_outp)"), ("mirror", "v(s_tail)"), ("fm", "v(fm)")), "vnoise_in")
    deck = oscillator.bias_fed(vdd, levels, control, band, vint)
    # KLU breaks .noise, so the deck runs on the default solver
    deck, count = re.subn(r"^(\.options[^\n]*?)\s+klu\b", r"\1", deck, flags=re.M | re.I)
    if count != 1 or re.search(r"^\.options[^\n]*\bklu\b", deck, re.M | re.I):
        raise NoiseError("could not take KLU out of the oscillator deck")
    deck = re.sub(r"^\.ic .*\n", "", deck, flags=re.M)
    deck = deck.replace(".control\n", holds + ".control\n", 1)
    spice.run(deck, folder, "meters")
    return {name: device_spectra(Path(folder) / f"{name}.raw") for name in ("tank", "mirror", "fm")}


def gains(folder, vdd, levels, band, vint):
    """f0, local Kvi and Kvp (Hz/V) and the frequency per steady current (Hz/A) into the common source and
    into the tank, from six short runs.

    The common source takes a step either way, because its frequency bends with the current by 10% over
    the steps. The tank's, which its coil holds, is near zero and takes one.
    """
    nodes = ("cs", "outp")
    points = [(vint, levels.vcm, {}), (vint + GAIN_STEP, levels.vcm, {}), (vint, levels.vcm + GAIN_STEP, {}),
              (vint, levels.vcm, {"cs": TAIL_STEP}), (vint, levels.vcm, {"cs": -TAIL_STEP}),
              (vint, levels.vcm, {"outp": TANK_STEP})]
    control = ["save v(xosc.outp) v(xosc.outn)"]
    for index, (vi, vp, currents) in enumerate(points):
        control += [f"alter vvint dc={vi:.5f}", f"alter vvprop dc={vp:.5f}"]
        control += [f"alter istep_{node} dc={currents.get(node, 0.0):.4e}" for node in nodes]
        control += [oscillator.transient(oscillator.SETTLE + oscillator.WINDOW),
                    f"wrdata gains_{index}.txt v(xosc.outp) v(xosc.outn)", "destroy all"]
    deck = oscillator.bias_fed(vdd, levels, "\n".join(control), band, vint)
    sources = "".join(f"Istep_{node} 0 xosc.{node} dc 0\n" for node in nodes)
    deck = deck.replace(".control\n", sources + ".control\n", 1)
    spice.run(deck, folder, "gains")
    frequencies = [oscillator.tank_frequency(Path(folder) / f"gains_{index}.txt", oscillator.SETTLE)
                   for index in range(len(points))]
    nominal, raised, pushed = frequencies[:3]
    kvi, kvp = (raised - nominal) / GAIN_STEP, (pushed - nominal) / GAIN_STEP
    if kvi <= 0 or kvp <= 0:
        raise NoiseError("the oscillator does not rise with vint or vprop")
    per_current = {"cs": (frequencies[3] - frequencies[4]) / (2 * TAIL_STEP),
                   "outp": (frequencies[5] - nominal) / TANK_STEP}
    print(f"  f0 {nominal / 1e9:.4f} GHz, Kvi {kvi / 1e6:.1f} MHz/V, Kvp {kvp / 1e6:.1f} MHz/V, "
          + ", ".join(f"{value * 1e-9:+.2f} MHz/mA into {node}" for node, value in per_current.items()), flush=True)
    return nominal, kvi, kvp, per_current


def tank_charge(f0, swing):
    """q_max of one tank side: its swing on the capacitance that resonates with its coil."""
    found = re.search(r"^Xtank_p\s+\S+\s+\S+\s+\S+\s+coil\s+l=([0-9.]+)n\b",
                      (spice.ROOT / "blocks" / "osc.sp").read_text(), re.M | re.I)
    if not found:
        raise NoiseError("the tank coil's inductance was not found")
    return swing / ((2 * np.pi * f0) ** 2 * float(found.group(1)) * 1e-9)


def oscillator_noise(folder, vdd, levels, band, vint, offsets=OFFSETS):
    """Free-running phase noise by source at one band and vint, an estimate (see BASIS).

    Returns {"carrier_hz", "offset_hz", "parts": {source: [dBc/Hz]}, "basis", "isf"} as the model reads
    it for noise.vco. Each source's current noise reaches the phase through the sensitivity of the node it
    enters: the tank devices' through the tank's (both sides alike), the pair's through the common source's
    less the tank's, the mirror's through its drain's, the filter coil's through the drain's less the common
    source's. The kicks give each sensitivity over the cycle and steady currents its mean, through which
    slow noise (flicker) enters. The varactor gates' noise voltage moves the frequency directly.
    """
    folder = Path(folder) / SUBFOLDER
    offsets = checked(offsets, "offsets", least=2)
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must ascend")
    print(f"oscillator noise in band {band} at vint {vint:.4f} V ({BASIS})", flush=True)
    estimate, kvi, kvp, per_current = gains(folder, vdd, levels, band, vint)
    isf, run, period = sensitivities(folder, vdd, levels, band, vint, estimate)

    # check the tail kicks against a steady current
    steady = {node: 2 * np.pi * value for node, value in per_current.items()}
    if abs(np.mean(isf["tail"]) / steady["cs"] - 1) > CHECK_TOLERANCE:
        raise NoiseError(f"the tail kicks give {np.mean(isf['tail']) * 1e-12:+.3f} mrad/fC over the cycle, "
                         f"a steady current {steady['cs'] * 1e-12:+.3f}")

    # take each mean over the cycle from the steady currents
    # The kicks' means carry the scatter of the fit, which the coils' large noise at low frequency would
    # multiply. At low frequency the filter coil joins the tail to the common source.
    for node, source in (("outp", "outp"), ("cs", "cs"), ("tail", "cs")):
        isf[node] = isf[node] - np.mean(isf[node]) + steady[source]
    f0 = 1 / period
    points = bias_points(run)

    print("running device noise", flush=True)
    meters = meter_noise(folder, vdd, levels, band, vint, cycle_mean(run, "tail"), cycle_mean(run, "cs"),
                         (kvi, kvp))
    frequency, pair = pair_noise(folder, points)
    phase_grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    grid = np.arange(GRID) / GRID

    def regrid(samples):
        return np.array([np.interp(grid, phase_grid, row, period=1) for row in np.atleast_2d(samples)])

    parts = {}

    def add(source, values):
        parts[source] = power_sum([parts[source], values]) if source in parts else values

    def noisy(spectra, skip=("pair",)):
        return {source: density for source, density in grouped(spectra).items()
                if source not in skip and np.any(density > 0)}

    # add the tank devices, both sides alike
    tank_frequency, tank, _ = meters["tank"]
    for source, density in noisy(tank).items():
        rate = 2 * stationary(isf["outp"], density_function(tank_frequency, density), f0, offsets)
        add(source, dbc(rate, offsets))

    # add the mirror drain's sources, the filter coil's between the drain and the common source
    mirror_frequency, mirror, mirror_flicker = meters["mirror"]
    for source, density in noisy(mirror).items():
        sensitivity = isf["tail"] - isf["cs"] if source == "filter coil" else isf["tail"]
        add(source, dbc(stationary(sensitivity, density_function(mirror_frequency, density), f0, offsets),
                        offsets))
    flicker = {}
    for source, density in noisy(mirror_flicker).items():
        if source in ("tail mirror", "bias"):
            flicker[source] = dbc(stationary(isf["tail"], density_function(mirror_frequency, density), f0,
                                             offsets), offsets)

    # add the pair over the cycle, both devices alike
    white = np.array([density_function(frequency, row)(f0) for row in pair])
    excess = np.array([np.maximum(density_function(frequency, row)(offsets) - white[index], 0.0)
                       for index, row in enumerate(pair)]).T
    rate = cyclostationary(isf["cs"] - isf["outp"], regrid(white)[0], regrid(excess))
    add("pair", dbc(2 * rate, offsets))

    # add the varactor gates' frequency noise
    fm_frequency, fm, _ = meters["fm"]
    for source, density in noisy(fm).items():
        add(source, fm_dbc(density_function(fm_frequency, density)(offsets), offsets))

    # report the sensitivities against the tank's charge
    swing = np.max(np.abs(points["outp"]))
    q_max = tank_charge(f0, swing)
    report = {node: {"gamma_rms": gamma_rms(values * q_max), "gamma_dc": gamma_dc(values * q_max),
                     "rad_per_fc_rms": gamma_rms(values) * 1e-15} for node, values in isf.items()}
    result = {"carrier_hz": f0, "offset_hz": [float(f) for f in offsets],
              "parts": {name: [float(v) for v in values] for name, values in sorted(parts.items())},
              "basis": BASIS, "isf": report, "q_max_c": q_max,
              "flicker": {name: [float(v) for v in values] for name, values in flicker.items()},
              "kvi_hz_per_v": kvi, "kvp_hz_per_v": kvp,
              "hz_per_a": {node: float(value) for node, value in per_current.items()}}
    at = float(np.interp(6.0, np.log10(offsets), power_sum(list(parts.values()))))
    print(f"  carrier {f0 / 1e9:.4f} GHz, q_max {q_max * 1e15:.0f} fC, " + ", ".join(
        f"{node} Gamma_rms {values['gamma_rms']:.3f} Gamma_dc {values['gamma_dc']:+.4f}"
        for node, values in report.items()), flush=True)
    for name, values in sorted(parts.items(), key=lambda item: -np.interp(6.0, np.log10(offsets), item[1])):
        print(f"  {name}: {np.interp(6.0, np.log10(offsets), values):.1f} dBc/Hz at 1 MHz", flush=True)
    print(f"  total {at:.1f} dBc/Hz at 1 MHz (estimate)", flush=True)
    result["total_1mhz_dbc"] = at
    return result
