"""Sampled loop model"""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

N_VALUES = (25, 26)
BANDS = 32
CODES = 16
NOMINAL_ICP = 7
JITTER_BAND = (10e3, 100e6)
LOCK_WINDOW = 10e-12
STANDBY = 1e-3
WAKE_WAIT = 16
# The reference is assumed to be a clean source with a flat -150 dBc/Hz floor at 200 MHz.
REF_FLOOR_DBC = -150.0

FLOATS = ("vdd_v", "temp_c", "fref_hz", "vcm_v", "vmid_v", "vlo_v", "vhi_v", "ip_gain_a", "ii_gain_a", "rp_ohm",
          "cp_f", "ci_f", "on_time_s", "hold_leak_a", "osc_startup_s", "release_latency_s", "div2_delay_s",
          "pump_null_s", "ip_null_a")
POSITIVE = ("vdd_v", "fref_hz", "ip_gain_a", "ii_gain_a", "rp_ohm", "cp_f", "ci_f", "on_time_s", "osc_startup_s",
            "div2_delay_s")
CURRENTS = ("ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a")
NOISE_FLOATS = ("pfd_jitter_s", "cpp_current_a2_per_hz", "cpi_current_a2_per_hz")

# Keys that each use of a parameter set reads. "model" serves every row of the model bench. "plant" runs
# CTRL around the loop (cold start, relock, wake) and needs no noise. "step" is the locked loop's step
# response, whose oscillator runs from the start, so it needs no start-up time either.
PLANT_KEYS = ("corner", "bands", "kvp_hz_per_v") + FLOATS + CURRENTS
USES = {
    "model": PLANT_KEYS + ("noise",),
    "plant": PLANT_KEYS,
    "step": tuple(key for key in PLANT_KEYS if key != "osc_startup_s"),
}


class ModelError(ValueError):
    pass


class NotSettled(ModelError):
    pass


# Parameters

def load_params(path, use="model"):
    """Read and check the parameter set that the model bench measured at one corner.

    Every value is SI. Every key is required for the use "model", and the other uses of USES need fewer.

    | key | type | meaning |
    |---|---|---|
    | corner | str | corner name |
    | vdd_v, temp_c | float | supply and temperature of the run |
    | fref_hz | float | reference frequency |
    | vcm_v | float | vprop's return |
    | vmid_v, vlo_v, vhi_v | float | preset levels of vint |
    | bands | list of 32 | {"code", "vint_v": [...], "freq_hz": [...]} at vprop = vcm, 2 points or more, vint ascending |
    | kvp_hz_per_v | dict | {"<code>": Kvp}; a band without one takes the nearest code's |
    | ip_up_a, ip_dn_a | list of 16 | CPP UP and DN current for icp = 0..15 |
    | ii_up_a, ii_dn_a | list of 16 | CPI UP and DN current for icp = 0..15 |
    | ip_gain_a, ii_gain_a | float | charge per second of phase error that CPP and CPI deliver at icp = 7, the error held until they settle |
    | rp_ohm, cp_f, ci_f | float | Rp, every capacitance on vprop, Ci |
    | on_time_s | float | time both pumps are on in a cycle, the error held near the null |
    | pump_null_s | float | phase error at which CPI's charge a cycle is zero at icp = 7 and the lock vint (fb lagging if > 0) |
    | ip_null_a | float | CPP's mean current at that error, positive raises vprop |
    | hold_leak_a | float | current into vint while held, positive raises vint |
    | osc_startup_s | float | vco_en to 90% of the final tank swing |
    | release_latency_s | float | first fb edge after the release ref edge, less N/f and the wait for the first clock edge (0 or more) |
    | div2_delay_s | float | DIV2's input edge to output edge |
    | noise.pfd_jitter_s | float | rms time noise of a compared edge, PFD and divider, at the PFD input |
    | noise.cpp_current_a2_per_hz | float | CPP output noise density with UP and DN on, icp = 7 |
    | noise.cpi_current_a2_per_hz | float | the same for CPI |
    | noise.vco | dict | {"carrier_hz", "offset_hz": [...], "parts": {"<source>": [dBc/Hz, ...]}}, 10 kHz to 100 MHz |

    Other keys (such as where the set came from) are kept as they are.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    try:
        return check_params(params, use)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, is {value!r}")
    return float(value)


def numbers(values, name, length=None, positive=False):
    if not isinstance(values, list) or not values:
        raise ModelError(f"{name} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"{name} holds {len(values)} values, needs {length}")
    return [number(value, f"{name}[{index}]", positive) for index, value in enumerate(values)]


def check_params(params, use="model"):
    """The set, checked for use: every key that the use reads must be there, and every key that is there
    must hold."""
    if use not in USES:
        raise ModelError(f"no use {use!r} of a parameter set, only {', '.join(USES)}")
    if not isinstance(params, dict):
        raise ModelError("parameter set is not a JSON object")
    missing = [key for key in USES[use] if key not in params]
    if missing:
        raise ModelError(f"missing keys for the use {use}: {', '.join(missing)}")
    if not isinstance(params["corner"], str):
        raise ModelError("corner is not a name")

    # scalars and pump tables
    for key in FLOATS:
        if key in params:
            params[key] = number(params[key], key, key in POSITIVE)
    if params.get("release_latency_s", 0.0) < 0:
        raise ModelError("release_latency_s is negative")
    for key in CURRENTS:
        params[key] = numbers(params[key], key, CODES, positive=True)

    # bands
    bands = params["bands"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ModelError(f"bands must list {BANDS} bands")
    for index, band in enumerate(bands):
        if not isinstance(band, dict) or band.get("code") != index:
            raise ModelError(f"bands[{index}] is not band code {index}")
        for key in ("vint_v", "freq_hz"):
            if key not in band:
                raise ModelError(f"band {index} has no {key}")
        vint = numbers(band["vint_v"], f"band {index} vint_v")
        freq = numbers(band["freq_hz"], f"band {index} freq_hz", len(vint), positive=True)
        if len(vint) < 2 or np.any(np.diff(vint) <= 0):
            raise ModelError(f"band {index} needs 2 points or more with vint ascending")
        band["vint_v"], band["freq_hz"] = vint, freq

    # proportional gain
    gains = params["kvp_hz_per_v"]
    if not isinstance(gains, dict) or not gains:
        raise ModelError("kvp_hz_per_v holds no band")
    for code, gain in gains.items():
        if not code.isdigit() or int(code) >= BANDS:
            raise ModelError(f"kvp_hz_per_v has a band {code!r} that does not exist")
        gains[code] = number(gain, f"kvp_hz_per_v[{code}]", positive=True)

    # noise
    if "noise" not in params:
        return params
    noise = params["noise"]
    if not isinstance(noise, dict):
        raise ModelError("noise is not an object")
    for key in NOISE_FLOATS + ("vco",):
        if key not in noise:
            raise ModelError(f"noise has no {key}")
    for key in NOISE_FLOATS:
        noise[key] = number(noise[key], f"noise.{key}")
        if noise[key] < 0:
            raise ModelError(f"noise.{key} is negative")
    vco = noise["vco"]
    if not isinstance(vco, dict) or not {"carrier_hz", "offset_hz", "parts"} <= set(vco):
        raise ModelError("noise.vco needs carrier_hz, offset_hz and parts")
    vco["carrier_hz"] = number(vco["carrier_hz"], "noise.vco.carrier_hz", positive=True)
    offsets = numbers(vco["offset_hz"], "noise.vco.offset_hz", positive=True)
    if np.any(np.diff(offsets) <= 0) or offsets[0] > JITTER_BAND[0] or offsets[-1] < JITTER_BAND[1]:
        raise ModelError("noise.vco.offset_hz must ascend and span 10 kHz to 100 MHz")
    if not isinstance(vco["parts"], dict) or not vco["parts"]:
        raise ModelError("noise.vco.parts holds no source")
    for name, values in vco["parts"].items():
        vco["parts"][name] = numbers(values, f"noise.vco.parts.{name}", len(offsets))
    vco["offset_hz"] = offsets
    return params


# Oscillator

def band_curve(params, band):
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} does not exist")
    curve = params["bands"][band]
    return np.array(curve["vint_v"]), np.array(curve["freq_hz"])


def band_frequency(params, band, vint):
    """Frequency at vprop = vcm, held flat beyond the measured vint."""
    vint_points, freq_points = band_curve(params, band)
    return float(np.interp(vint, vint_points, freq_points))


def kvi(params, band, vint):
    """Slope of the band's measured points around vint (Hz/V)."""
    vint_points, freq_points = band_curve(params, band)
    index = int(np.clip(np.searchsorted(vint_points, vint, side="right") - 1, 0, len(vint_points) - 2))
    return float((freq_points[index + 1] - freq_points[index]) /
                 (vint_points[index + 1] - vint_points[index]))


def kvp(params, band):
    gains = params["kvp_hz_per_v"]
    nearest = min(gains, key=lambda code: (abs(int(code) - band), int(code)))
    return gains[nearest]


def lock_vint(params, band, n):
    """vint at which the band runs at n fref with vprop at vcm."""
    vint_points, freq_points = band_curve(params, band)
    target = n * params["fref_hz"]
    for index in range(len(vint_points) - 1):
        f0, f1 = freq_points[index], freq_points[index + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            v0, v1 = vint_points[index], vint_points[index + 1]
            return float(v0 + (target - f0) / (f1 - f0) * (v1 - v0))
    raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz over its measured vint")


# Pumps

def pulse_currents(params, icp):
    """UP and DN currents of CPP and CPI in the PFD's pulses at code icp.

    The charge that a pulse as short as the PFD's on-time carries per second of width is not the held
    current, and CPI's takes tens of cycles to settle after the error changes. Each pump therefore delivers,
    at icp = 7, the charge per second of phase error measured with the error held at the PFD until both
    pumps settle, which is what the loop sees at its own bandwidth, and the other codes follow the held
    currents' ratio to code 7. UP and DN are taken as matched in the pulses, since a held DN current of CPP
    alone is not what it carries in a pulse (its dump buffer cannot take the whole UP current). Their
    mismatch at the lock point is carried instead by a steady current in each pump while the PFD runs, so
    that CPI nulls at pump_null_s and CPP holds vprop Rp ip_null_a off vcm there.
    """
    if not 0 <= icp < CODES:
        raise ModelError(f"icp code {icp} does not exist")
    currents, scales = {}, {}
    for pump, gain in (("ip", params["ip_gain_a"]), ("ii", params["ii_gain_a"])):
        up, dn = params[f"{pump}_up_a"], params[f"{pump}_dn_a"]
        scales[pump] = (up[icp] + dn[icp]) / (up[NOMINAL_ICP] + dn[NOMINAL_ICP])
        currents[pump] = gain * scales[pump]
    # steady currents that put CPI's null at pump_null_s and leave CPP carrying ip_null_a there
    null_rate = params["pump_null_s"] * params["fref_hz"]
    return {"ip_up": currents["ip"], "ip_dn": currents["ip"], "ii_up": currents["ii"], "ii_dn": currents["ii"],
            "ip_offset": scales["ip"] * params["ip_null_a"] - currents["ip"] * null_rate,
            "ii_offset": -currents["ii"] * null_rate}


def pump_gains(params, icp):
    """Currents that a small phase error switches in CPP and CPI at code icp."""
    currents = pulse_currents(params, icp)
    return currents["ip_up"], currents["ii_up"]


# Linear loop

def open_loop(params, n, band, icp, freq):
    """Proportional and integral parts of the sampled open-loop gain G(z) at z = exp(j 2 pi f T).

    Per cycle a charge I e lands on each node at the compared edge. vprop jumps by Ip e / Cp and decays
    with tau = Rp Cp, so the oscillator gains Kvp Rp (1 - a) Ip e cycles over the period (a = exp(-T/tau)),
    and vint steps by Ii e / Ci for Kvi T Ii e / Ci cycles. One cycle moves fb by T / N.
    """
    freq = np.asarray(freq, dtype=float)
    period = 1 / params["fref_hz"]
    tau = params["rp_ohm"] * params["cp_f"]
    decay = math.exp(-period / tau)
    ip, ii = pump_gains(params, icp)
    gain_p = kvp(params, band)
    gain_i = kvi(params, band, lock_vint(params, band, n))

    z = np.exp(2j * np.pi * freq * period)
    to_time = period / n / (z - 1)
    proportional = gain_p * params["rp_ohm"] * (1 - decay) * ip * z / (z - decay) * to_time
    integral = gain_i * period * ii / params["ci_f"] * z / (z - 1) * to_time
    return proportional, integral


def closed_loop(params, n, band, icp, freq):
    """Phase transfer H(z) from the reference edge to the fb edge."""
    proportional, integral = open_loop(params, n, band, icp, freq)
    gain = proportional + integral
    return gain / (1 + gain)


def bandwidth(params, n, band, icp):
    """-3 dB frequency (Hz) and peaking (dB) of the sampled closed loop."""
    nyquist = params["fref_hz"] / 2
    freq = np.geomspace(1e3, nyquist, 4000)
    power = np.abs(closed_loop(params, n, band, icp, freq)) ** 2
    if not np.all(np.isfinite(power)):
        raise ModelError("closed-loop transfer is not finite")
    peaking = max(0.0, 10 * math.log10(power.max()))

    # find the first fall through half power after the peak
    top = int(np.argmax(power))
    below = np.nonzero(power[top:] < 0.5)[0]
    if len(below) == 0:
        raise ModelError("the closed loop has no -3 dB point below fref/2")
    high = freq[top + below[0]]
    low = freq[top + below[0] - 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(params, n, band, icp, middle)) ** 2 < 0.5:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking


# Noise

def vco_noise(params, n, freq):
    """Free-running oscillator noise by part, S_phi in rad^2/Hz at n fref."""
    vco = params["noise"]["vco"]
    shift = 20 * math.log10(n * params["fref_hz"] / vco["carrier_hz"])
    log_offsets = np.log10(vco["offset_hz"])
    return {name: 2 * 10 ** ((np.interp(np.log10(freq), log_offsets, values) + shift) / 10)
            for name, values in vco["parts"].items()}


def phase_noise(params, n, band, icp, freq):
    """One-sided phase noise S_phi (rad^2/Hz) at the core clock by source, at the offsets freq.

    These are estimates from the measured sensitivities and device noise. Each source goes through its own
    transfer: the reference and the PFD through H, each pump's noise (its density times its duty) and Rp's
    thermal current through its own path's share of G/(1 + G), and the oscillator through 1/(1 + G). The
    core clock is the oscillator divided by two, so every part is 6 dB lower there.
    """
    freq = np.asarray(freq, dtype=float)
    noise = params["noise"]
    period = 1 / params["fref_hz"]
    f_vco = n * params["fref_hz"]
    to_radians = (2 * math.pi * f_vco) ** 2
    duty = params["on_time_s"] / period
    ip, ii = pump_gains(params, icp)

    proportional, integral = open_loop(params, n, band, icp, freq)
    sensitivity = 1 / (1 + proportional + integral)
    reference = np.abs((proportional + integral) * sensitivity) ** 2
    through_p = np.abs(proportional * sensitivity) ** 2
    through_i = np.abs(integral * sensitivity) ** 2

    # scale the pumps' noise with the code's current
    def scale(up, dn):
        return (params[up][icp] + params[dn][icp]) / (params[up][NOMINAL_ICP] + params[dn][NOMINAL_ICP])

    cpp = noise["cpp_current_a2_per_hz"] * scale("ip_up_a", "ip_dn_a") * duty
    cpi = noise["cpi_current_a2_per_hz"] * scale("ii_up_a", "ii_dn_a") * duty
    thermal = 4 * BOLTZMANN * (params["temp_c"] + KELVIN) / params["rp_ohm"]

    at_vco = {
        "reference": reference * n ** 2 * 2 * 10 ** (REF_FLOOR_DBC / 10),
        "pfd and divider": reference * 2 * noise["pfd_jitter_s"] ** 2 * period * to_radians,
        "cpp": through_p * cpp * (period / ip) ** 2 * to_radians,
        "cpi": through_i * cpi * (period / ii) ** 2 * to_radians,
        "rp": through_p * thermal * (period / ip) ** 2 * to_radians,
    }
    for name, density in vco_noise(params, n, freq).items():
        at_vco[f"oscillator {name}"] = np.abs(sensitivity) ** 2 * density
    return {name: density / 4 for name, density in at_vco.items()}


def jitter(params, n, band, icp, points=2000):
    """rms jitter (s) at the core clock from 10 kHz to 100 MHz, total and by source (an estimate)."""
    freq = np.geomspace(*JITTER_BAND, points)
    f_core = n * params["fref_hz"] / 2
    by_source = {}
    for name, density in phase_noise(params, n, band, icp, freq).items():
        radians = math.sqrt(np.trapezoid(density, freq))
        by_source[name] = radians / (2 * math.pi * f_core)
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return {"total_s": total, "by_source": by_source}


def plot_phase_noise(params, n, band, icp, path, title=None):
    """Write a PNG of the core clock's phase noise by source and in total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.geomspace(*JITTER_BAND, 400)
    parts = phase_noise(params, n, band, icp, freq)
    total = sum(parts.values())
    estimate = jitter(params, n, band, icp)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, (name, density) in enumerate(parts.items()):
        style = "--" if name.startswith("oscillator") else "-"
        axes.semilogx(freq, 10 * np.log10(density / 2), style, color=plt.cm.tab20(index % 20), linewidth=1,
                      label=name)
    axes.semilogx(freq, 10 * np.log10(total / 2), color="black", linewidth=2,
                  label=f"total, {estimate['total_s'] * 1e12:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz) at the core clock")
    axes.set_ylim(bottom=max(-200, 10 * np.log10(total.min() / 2) - 40))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.set_title(title or f"{params['corner']}, N = {n}: model estimate from block noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_run(folder, path, n=N_VALUES[-1]):
    """Phase noise by source at the core clock from a model bench run's params.json and model.json."""
    folder = Path(folder)
    params = load_params(folder / "params.json")
    record = folder / "model.json"
    if not record.is_file():
        raise ModelError(f"{record}: no such file")
    try:
        chosen = json.loads(record.read_text())["chosen"][str(n)]
        band, icp = int(chosen["band"]), int(chosen["icp"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{record}: no band and icp for N = {n}: {error}") from None
    title = (f"Core clock at {n * params['fref_hz'] / 2e9:.1f} GHz, model bench at {params['corner']} "
             f"(band {band}, icp {icp}):\nthe model's estimate from simulated sensitivities and block noise")
    plot_phase_noise(params, n, band, icp, path, title)


# Plant

IDLE = {"band": 0, "icp": NOMINAL_ICP, "preset": 0, "pump_en": 0, "hold": 1, "vco_en": 0,
        "div_run": 0, "nsel": 0}


class Plant:
    """The analog loop under CTRL's controls, advanced edge by edge in continuous time.

    CTRL's outputs are latched on each rising ref edge, as the analog retiming does: a rising div_run
    releases the divider on that edge and pump_en reaches the PFD on the falling edge after it. Between
    events the pump currents are constant, so vprop, vint and the oscillator phase follow closed forms.
    release_phase is the part of an oscillator cycle between the release and the divider's first count.
    drift_hz moves every band, as temperature would after calibration.
    """

    def __init__(self, params, release_phase=0.5):
        self.params = params
        self.period = 1 / params["fref_hz"]
        self.tau = params["rp_ohm"] * params["cp_f"]
        self.release_phase = release_phase
        self.drift_hz = 0.0
        self.requested = dict(IDLE)
        self.latched = dict(IDLE)
        self.time = 0.0
        self.next_ref = 0
        self.prop = 0.0
        self.vint = params["vmid_v"]
        self.osc_start = None
        self.counting = False
        self.cycles = 0.0
        self.pending_fb = []
        self.pfd_enabled = False
        self.pfd_change = None
        self.up = self.dn = False
        self.reset_end = None
        self.clk100 = 0
        self.fb100 = 0
        self.edges = []
        self.curves = [band_curve(params, band) for band in range(BANDS)]
        self.currents = [pulse_currents(params, icp) for icp in range(CODES)]

    @property
    def n(self):
        return N_VALUES[self.latched["nsel"]]

    def set_controls(self, **controls):
        unknown = set(controls) - set(IDLE)
        if unknown:
            raise ModelError(f"unknown controls: {', '.join(sorted(unknown))}")
        self.requested.update(controls)

    def frequency(self, vint=None, prop=None):
        vint = self.vint if vint is None else vint
        prop = self.prop if prop is None else prop
        vint_points, freq_points = self.curves[self.latched["band"]]
        return (float(np.interp(vint, vint_points, freq_points)) + self.drift_hz
                + kvp(self.params, self.latched["band"]) * prop)

    # continuous part

    def _segment(self):
        """Coefficients of vprop, vint and the oscillator phase until the next event."""
        p = self.params
        controls = self.latched
        icp = controls["icp"]
        prop_current = 0.0
        int_current = p["hold_leak_a"]
        if self.pfd_enabled:
            currents = self.currents[icp]
            prop_current = currents["ip_up"] * self.up - currents["ip_dn"] * self.dn + currents["ip_offset"]
            if not controls["hold"]:
                int_current += currents["ii_up"] * self.up - currents["ii_dn"] * self.dn + currents["ii_offset"]
        slew = 0.0 if controls["preset"] else int_current / p["ci_f"]

        # stop vprop at a rail, where the pump runs out of headroom
        prop_final = prop_current * p["rp_ohm"]
        prop_step = self.prop - prop_final
        low, high = -p["vcm_v"], p["vdd_v"] - p["vcm_v"]
        prop_rail, prop_limit = math.inf, None
        if prop_final > high:
            prop_limit = high
        elif prop_final < low:
            prop_limit = low
        if prop_limit is not None:
            ratio = (prop_limit - prop_final) / prop_step if prop_step else 0.0
            prop_rail = -self.tau * math.log(ratio) if 0 < ratio < 1 else 0.0
        if slew > 0:
            rail_time = (p["vdd_v"] - self.vint) / slew
        elif slew < 0:
            rail_time = -self.vint / slew
        else:
            rail_time = math.inf
        rail_time = max(rail_time, 0.0)

        vint_points, freq_points = self.curves[controls["band"]]
        index = int(np.searchsorted(vint_points, self.vint, side="right")) - 1
        if 0 <= index < len(vint_points) - 1:
            slope = ((freq_points[index + 1] - freq_points[index]) /
                     (vint_points[index + 1] - vint_points[index]))
        else:
            slope = 0.0
        base = float(np.interp(self.vint, vint_points, freq_points)) + self.drift_hz
        return {"prop_final": prop_final, "prop_step": prop_step, "prop_rail": prop_rail,
                "prop_limit": prop_limit, "slew": slew, "rail": rail_time, "slope": slope, "base": base,
                "kvp": kvp(p, controls["band"])}

    def _phase(self, s, t):
        """Oscillator cycles run in t, and the frequency at t."""
        ramp = min(t, s["rail"])
        integral_part = (s["base"] * t + s["slope"] * s["slew"] * ramp * ramp / 2
                         + s["slope"] * s["slew"] * ramp * (t - ramp))
        charge = min(t, s["prop_rail"])
        decay = math.exp(-charge / self.tau)
        prop_part = s["prop_final"] * charge + s["prop_step"] * self.tau * (1 - decay)
        prop = s["prop_final"] + s["prop_step"] * decay
        if t > charge:
            prop_part += s["prop_limit"] * (t - charge)
            prop = s["prop_limit"]
        cycles = integral_part + s["kvp"] * prop_part
        freq = s["base"] + s["slope"] * s["slew"] * ramp + s["kvp"] * prop
        return cycles, freq

    def _move(self, s, t):
        if t > s["prop_rail"]:
            self.prop = s["prop_limit"]
        else:
            self.prop = s["prop_final"] + s["prop_step"] * math.exp(-t / self.tau)
        self.vint += s["slew"] * min(t, s["rail"])
        self.time += t

    def _running(self):
        return self.osc_start is not None and self.time >= self.osc_start

    def _advance(self, target):
        """Integrate to target, or stop at the divider's N-th count, which schedules an fb edge."""
        duration = target - self.time
        if duration <= 0:
            return
        s = self._segment()
        if not self._running():
            self._move(s, duration)
            return
        cycles, _ = self._phase(s, duration)
        if not self.counting or self.cycles + cycles < self.n:
            if self.counting:
                self.cycles += cycles
            self._move(s, duration)
            return

        # solve for the count by Newton's method inside a bracket
        needed = self.n - self.cycles
        low, high = 0.0, duration
        _, freq = self._phase(s, 0.0)
        t = min(max(needed / freq, 0.0), duration)
        for _ in range(60):
            cycles, freq = self._phase(s, t)
            error = cycles - needed
            if error > 0:
                high = t
            else:
                low = t
            if abs(error) < 1e-9 or high - low < 1e-18:
                break
            t -= error / freq
            if not low < t < high:
                t = (low + high) / 2
        if freq <= 0:
            raise ModelError("oscillator frequency is not positive")
        self._move(s, t)
        self.cycles = 0.0
        self.pending_fb.append(self.time + self.params["release_latency_s"])

    # discrete part

    def _latch(self, output):
        p = self.params
        old, new = self.latched, dict(self.requested)
        self.latched = new
        if new["vco_en"] and not old["vco_en"]:
            self.osc_start = self.time + p["osc_startup_s"]
        elif not new["vco_en"]:
            self.osc_start = None
        if new["div_run"] and not old["div_run"]:
            self.counting = True
            self.cycles = -self.release_phase
        elif not new["div_run"] and old["div_run"]:
            self.counting = False
            self.cycles = 0.0
            self.pending_fb.clear()
            if self.fb100:
                self.fb100 = 0
                output.append((self.time + p["div2_delay_s"], "fb100", 0))
        if bool(new["pump_en"]) != bool(old["pump_en"]):
            self.pfd_change = (self.time + self.period / 2, bool(new["pump_en"]))
        if new["preset"]:
            self.vint = (p["vmid_v"], p["vlo_v"], p["vhi_v"])[new["preset"] - 1]

    def _pfd_edge(self, name):
        if not self.pfd_enabled or self.reset_end is not None:
            return
        setattr(self, name, True)
        if self.up and self.dn:
            self.reset_end = self.time + self.params["on_time_s"]

    def run_until(self, end):
        """Advance to end; returns the (time, name, level) changes of clk100 and fb100 on the way."""
        output = []
        while True:
            events = [(self.next_ref * self.period, 0, "ref")]
            if self.pending_fb:
                events.append((self.pending_fb[0], 1, "fb"))
            if self.reset_end is not None:
                events.append((self.reset_end, 2, "reset"))
            if self.pfd_change is not None:
                events.append((self.pfd_change[0], 3, "enable"))
            if self.osc_start is not None and self.osc_start > self.time:
                events.append((self.osc_start, 4, "start"))
            when, _, kind = min(events)
            if when >= end:
                self._advance(end)
                if self.pending_fb and self.pending_fb[0] < end:
                    continue
                if self.time >= end:
                    return output
                continue
            self._advance(when)
            if self.time < when:
                continue
            self._handle(kind, output)

    def _handle(self, kind, output):
        p = self.params
        if kind == "ref":
            self._latch(output)
            self.clk100 ^= 1
            output.append((self.time + p["div2_delay_s"], "clk100", self.clk100))
            self._pfd_edge("up")
            self.next_ref += 1
        elif kind == "fb":
            self.pending_fb.pop(0)
            error = self.time - self.period * round(self.time / self.period)
            self.edges.append((self.time, error))
            self.fb100 ^= 1
            output.append((self.time + p["div2_delay_s"], "fb100", self.fb100))
            self._pfd_edge("dn")
        elif kind == "reset":
            self.up = self.dn = False
            self.reset_end = None
        elif kind == "enable":
            self.pfd_enabled = self.pfd_change[1]
            self.pfd_change = None
            if not self.pfd_enabled:
                self.up = self.dn = False
                self.reset_end = None

    def run_cycles(self, cycles):
        """Advance whole reference periods from the next ref edge."""
        self.run_until((self.next_ref + cycles) * self.period)


# Runs of the model

def locked_controls(n, band, icp):
    return {"band": band, "icp": icp, "preset": 0, "pump_en": 1, "hold": 0, "vco_en": 1, "div_run": 1,
            "nsel": N_VALUES.index(n)}


def closed_run(params, n, band, icp, vint, first_error, cycles):
    """(time, error) of each compared fb edge of the closed loop started from vint with vprop at vcm, its
    first compared edge first_error after its ref edge (fb lagging if first_error > 0)."""
    plant = Plant(params)
    plant.requested = locked_controls(n, band, icp)
    plant.latched = dict(plant.requested)
    plant.vint = vint
    plant.osc_start = -math.inf
    plant.pfd_enabled = True
    plant.counting = True
    plant.clk100 = 1

    # start half a period after ref edge 0, with the next count landing first_error after ref edge 1
    plant.time = plant.period / 2
    plant.next_ref = 1
    plant.cycles = n - plant.frequency() * (plant.period / 2 + first_error - params["release_latency_s"])
    plant.run_cycles(cycles)
    if len(plant.edges) < cycles:
        raise ModelError(f"{len(plant.edges)} fb edges in {cycles} reference cycles")
    return plant.edges[:cycles]


def step_response(params, n, band, icp, step_s=60e-12, cycles=300):
    """Error at each compared edge after the loop, locked, is given a phase step (fb lagging if step > 0)."""
    edges = closed_run(params, n, band, icp, lock_vint(params, band, n), step_s, cycles)
    return np.array([error for _, error in edges])


def wake_run(params, n, band, icp, vint, phase, cycles):
    """(time, error) of the compared fb edges after a wake from standby with vint, the oscillator off and
    the pumps held. vco_en rises at once, and the divider is released on the first rising ref edge after
    the start-up and 16 clk100 cycles, phase of an oscillator cycle before its first count."""
    period = 1 / params["fref_hz"]
    release = math.ceil((params["osc_startup_s"] + WAKE_WAIT * 2 * period) / period - 1e-9)
    plant = Plant(params, release_phase=phase)
    plant.requested = dict(locked_controls(n, band, icp), pump_en=0, hold=1, div_run=0)
    plant.vint = vint
    plant.run_cycles(release)
    plant.set_controls(pump_en=1, hold=0, div_run=1)
    plant.run_cycles(cycles)
    return plant.edges


def relock(params, n, band, icp, standby_s=STANDBY, phases=9, cycles=1000, settled=100):
    """Wake to within 10 ps of lock after standby_s in hold, worst over the reference phase.

    vint has drooped by hold_leak t / Ci from its lock point. Every phase of the oscillator against ref at
    the release is tried (release_phase 0 to 1), and the latest settling is kept.
    """
    droop = params["hold_leak_a"] * standby_s / params["ci_f"]
    worst = None
    for phase in np.linspace(0.0, 1.0, phases):
        edges = wake_run(params, n, band, icp, lock_vint(params, band, n) + droop, float(phase), cycles)
        times = np.array([time for time, _ in edges])
        errors = np.array([error for _, error in edges])
        if len(errors) < cycles - 2:
            raise NotSettled(f"only {len(errors)} fb edges in {cycles} cycles after the release, so the loop slipped")
        outside = np.nonzero(np.abs(errors) > LOCK_WINDOW)[0]
        if len(outside) and outside[-1] >= len(errors) - settled:
            raise NotSettled(f"not within 10 ps of lock {cycles} cycles after wake at release phase {phase:.2f}")
        first = outside[-1] + 1 if len(outside) else 0
        result = {"time_s": float(times[first]), "first_error_s": float(errors[0]), "droop_v": droop,
                  "release_phase": float(phase)}
        if worst is None or result["time_s"] > worst["time_s"]:
            worst = result
    return worst


def tail_time_constant(times, errors, start_fraction=1 / 3):
    """Time constant of a + b exp(-t/tau) fitted to the errors after start_fraction of the run."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 10:
        raise ModelError("tail fit needs 10 points or more of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("tail fit was given a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError("tail fit times do not ascend")
    first = int(len(times) * start_fraction)
    t = times[first:] - times[first]
    e = errors[first:]
    span = t[-1]
    if np.ptp(e) == 0:
        raise ModelError("tail does not move")

    def residual(tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        fitted = basis @ np.linalg.lstsq(basis, e, rcond=None)[0]
        return float(np.sum((e - fitted) ** 2))

    # scan, then refine by golden section
    grid = np.geomspace(span / 200, span * 20, 200)
    costs = [residual(tau) for tau in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise ModelError("tail shows no exponential decay within the run")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if residual(math.exp(a)) < residual(math.exp(b)):
            high = b
        else:
            low = a
    return math.exp((low + high) / 2)


def slow_time_constant(params, n, band, icp, step_s=60e-12, cycles=300):
    """The tail fit on the model's own phase-step response."""
    errors = step_response(params, n, band, icp, step_s, cycles)
    times = np.arange(len(errors)) / params["fref_hz"]
    return tail_time_constant(times, errors)
