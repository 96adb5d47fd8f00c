"""Block measurements at one corner"""

import re
from pathlib import Path

import numpy as np

from nitka import measure as waves, oscillator, spice

FREF = 200e6
N_VALUES = (25, 26)
BANDS = 32
CODES = 16
NOMINAL_ICP = 7
VINT_WINDOW = (0.35, 0.85)
PROP_STEP = 0.05

# The charge on vprop is counted 15 ns after its step, four time constants of the varactor gates'
# bias resistors.
RAMP = 0.1e-9
CHARGE_WAIT = 15e-9

EDGE = 50e-12
STARTUP_STOP = 40e-9
# The start-up run times the envelope only, so 25 points a cycle serve it.
STARTUP_STEP = 8e-12
FIT_TOLERANCE = 2e-3

class Levels:
    """Static levels of the bias block: vcm, vvar and the three preset levels."""

    NAMES = ("vcm", "vvar", "vmid", "vlo", "vhi")

    def __init__(self, vdd, **values):
        missing = [name for name in self.NAMES if name not in values]
        if missing:
            raise waves.MeasureError(f"bias levels lack {', '.join(missing)}")
        self.vdd = vdd
        for name in self.NAMES:
            setattr(self, name, float(values[name]))

    def as_dict(self):
        return {name: getattr(self, name) for name in self.NAMES}


# Deck parts

def bits(value, count, prefix, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd * ((value >> index) & 1):g}"
                     for index in range(count))


def printed(log, name):
    """The value of one 'name = number' line of an ngspice log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise waves.MeasureError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise waves.MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise waves.MeasureError(f"{name} is not finite")
    return value


# Bias

def bias_levels(folder, vdd):
    """vcm, vvar and the preset levels at the bias block's operating point, its outputs loaded by diodes."""
    log = spice.run(f"""* bias levels
{spice.includes()}Vdd vdd 0 {vdd}
Xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
XLvco ivco ivco vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XLcpp icpp icpp vdd vdd sg13_lv_pmos w=25u l=1u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XLcpi icpi icpi vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
XLout iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.control
op
{chr(10).join(f'print v({name})' for name in Levels.NAMES)}
.endc
.end
""", folder, "levels")
    levels = Levels(vdd, **{name: printed(log, f"v({name})") for name in Levels.NAMES})
    print("bias levels: " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.as_dict().items()),
          flush=True)
    return levels


# Oscillator

def oscillator_frequencies(folder, vdd, levels, points, name="tune"):
    """Frequency at each (band, vint, vprop) point, one transient each from a kicked tank, in one run.

    vprop None means vcm.
    """
    if not points:
        raise waves.MeasureError("no oscillator point to run")
    control = ["save v(xosc.outp) v(xosc.outn)"]
    for index, (band, vint, vprop) in enumerate(points):
        vprop = levels.vcm if vprop is None else vprop
        control += oscillator.band_alters(band, vdd)
        control += [f"alter vvint dc={vint:.5f}", f"alter vvprop dc={vprop:.5f}",
                    oscillator.transient(oscillator.SETTLE + oscillator.WINDOW),
                    f"wrdata {name}_{index:02d}.txt v(xosc.outp) v(xosc.outn)", "destroy all"]
    spice.run(oscillator.bias_fed(vdd, levels, "\n".join(control)), folder, name)
    results = []
    for index, (band, vint, vprop) in enumerate(points):
        frequency = oscillator.tank_frequency(Path(folder) / f"{name}_{index:02d}.txt", oscillator.SETTLE)
        print(f"  band {band:2d} vint {vint:.4f} V: {frequency / 1e9:.4f} GHz", flush=True)
        results.append(frequency)
    return results


def fit_bands(basis):
    """Per-bit terms of 1/f^2 from the frequencies of code 0 and of each single bit at one vint.

    The tank's 1/f^2 is L times its capacitance, and each bit adds its own capacitance, so 1/f^2 is
    linear in the bits. Returns (offset, terms) with 1/f^2 = offset + sum of the set bits' terms.
    """
    needed = [0] + [1 << bit for bit in range(5)]
    missing = [code for code in needed if code not in basis]
    if missing:
        raise waves.MeasureError(f"band fit lacks codes {missing}")
    values = {code: float(basis[code]) for code in needed}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise waves.MeasureError("band fit was given a frequency that is not positive")
    offset = 1 / values[0] ** 2
    terms = [1 / values[1 << bit] ** 2 - offset for bit in range(5)]
    if any(term <= 0 for term in terms):
        raise waves.MeasureError("a band bit does not lower the frequency")
    return offset, terms


def fitted_frequency(fit, band):
    offset, terms = fit
    inverse = offset + sum(term for bit, term in enumerate(terms) if (band >> bit) & 1)
    return 1 / np.sqrt(inverse)


def tuning_shape(curves, vmid):
    """Mean change of 1/f^2 with vint against its value at vmid, over the measured bands.

    The varactor adds the same capacitance to every band, so the change carries from one band to another.
    curves maps band to (vint list, frequency list), each holding vmid.
    """
    if not curves:
        raise waves.MeasureError("no measured band to take the vint shape from")
    grids = {tuple(np.round(vint, 6)) for vint, _ in curves.values()}
    if len(grids) != 1:
        raise waves.MeasureError("measured bands were run at different vint points")
    vint = np.array(next(iter(curves.values()))[0])
    if not np.any(np.isclose(vint, vmid, atol=1e-4)):
        raise waves.MeasureError("measured bands lack vmid")
    middle = int(np.argmin(np.abs(vint - vmid)))
    shapes = [1 / np.asarray(freq, dtype=float) ** 2 - 1 / freq[middle] ** 2 for _, freq in curves.values()]
    return vint, np.mean(shapes, axis=0)


def band_table(fit, shape, measured):
    """Every band at the shape's vint points: measured curves where there are some, else fitted."""
    vint, change = shape
    table = []
    for band in range(BANDS):
        if band in measured:
            freq = np.asarray(measured[band][1], dtype=float)
            source = "simulated"
        else:
            freq = 1 / np.sqrt(1 / fitted_frequency(fit, band) ** 2 + change)
            source = "fitted"
        table.append({"code": band, "vint_v": [float(v) for v in vint],
                      "freq_hz": [float(f) for f in freq], "source": source})
    return table


def nearest_band(fit, target):
    """Band whose fitted frequency at vmid lies nearest target."""
    return min(range(BANDS), key=lambda band: abs(fitted_frequency(fit, band) - target))


def vint_points(levels):
    """vint points of the band table: the window's ends, vmid, the points halfway between them, and the gain
    count's levels where they lie 5 mV or more from those.

    The varactor flattens towards the top of the window, so the halfway points keep the local Kvi, which
    sets the loop's zero, within a few percent of the curve's own slope.
    """
    middle = round(levels.vmid, 4)
    if not VINT_WINDOW[0] + 5e-3 <= middle <= VINT_WINDOW[1] - 5e-3:
        raise waves.MeasureError(f"vmid {levels.vmid:.4f} V lies outside the vint window")
    points = [VINT_WINDOW[0], round((VINT_WINDOW[0] + middle) / 2, 4), middle,
              round((middle + VINT_WINDOW[1]) / 2, 4), VINT_WINDOW[1]]
    for level in (levels.vlo, levels.vhi):
        if min(abs(level - point) for point in points) >= 5e-3:
            points.append(round(level, 4))
    return sorted(points)


def slope(vint, freq, low, high):
    """(f(high) - f(low)) / (high - low), interpolating the measured curve linearly."""
    vint = np.asarray(vint, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vint.ndim != 1 or vint.shape != freq.shape or len(vint) < 2 or np.any(np.diff(vint) <= 0):
        raise waves.MeasureError("a tuning curve needs two points or more with vint ascending")
    if not (vint[0] - 1e-9 <= low < high <= vint[-1] + 1e-9):
        raise waves.MeasureError(f"{low:g} to {high:g} V lies outside the measured vint")
    return float((np.interp(high, vint, freq) - np.interp(low, vint, freq)) / (high - low))


def oscillator_bands(folder, vdd, levels, targets=tuple(n * FREF for n in N_VALUES)):
    """The band table, each target's nearest band measured at every vint point, and Kvi there.

    Code 0 and each single bit are run at vmid and fitted; the nearest bands of the targets are then run
    at every vint point, and the fit must hold at their vmid within FIT_TOLERANCE.
    """
    print("running code 0 and each band bit at vmid", flush=True)
    basis_codes = [0] + [1 << bit for bit in range(5)]
    basis = dict(zip(basis_codes, oscillator_frequencies(
        folder, vdd, levels, [(code, levels.vmid, None) for code in basis_codes], "basis")))
    fit = fit_bands(basis)

    bands = sorted({nearest_band(fit, target) for target in targets})
    points = vint_points(levels)
    print(f"running bands {', '.join(map(str, bands))} at vint "
          + ", ".join(f"{v:.4f}" for v in points) + " V", flush=True)
    runs = [(band, vint, None) for band in bands for vint in points]
    frequencies = oscillator_frequencies(folder, vdd, levels, runs, "bands")
    measured = {band: (points, frequencies[index * len(points):(index + 1) * len(points)])
                for index, band in enumerate(bands)}

    # check the fit at each measured band's vmid
    middle = points.index(round(levels.vmid, 4))
    fit_error = 0.0
    for band, (_, freq) in measured.items():
        error = fitted_frequency(fit, band) / freq[middle] - 1
        print(f"  band {band}: fit {fitted_frequency(fit, band) / 1e9:.4f} GHz, "
              f"run {freq[middle] / 1e9:.4f} GHz at vmid ({error * 1e2:+.3f}%)", flush=True)
        fit_error = max(fit_error, abs(error))
    if fit_error > FIT_TOLERANCE:
        raise waves.MeasureError(f"the band fit misses a run band by {fit_error * 1e2:.2f}%")

    table = band_table(fit, tuning_shape(measured, levels.vmid), measured)
    kvi = {band: slope(*measured[band], *VINT_WINDOW) for band in bands}
    for band in bands:
        print(f"  band {band}: Kvi {kvi[band] / 1e6:.1f} MHz/V over {VINT_WINDOW[0]} to {VINT_WINDOW[1]} V",
              flush=True)
    return {"bands": table, "kvi_hz_per_v": kvi, "fit_error": fit_error,
            "lock_bands": {n: nearest_band(fit, n * FREF) for n in N_VALUES}}


def cumulative_charge(time, current):
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def step_charge(time, current, step_time, stop, period):
    """Charge that a current carried from one period before step_time to the last period before stop,
    each end averaged over a period to cancel the tank's ripple."""
    charge = cumulative_charge(*waves.check_trace(time, current))
    before = waves.average(time, charge, step_time - period, step_time)
    after = waves.average(time, charge, stop - period, stop)
    return after - before


def proportional_gain(folder, vdd, levels, points):
    """Kvp at each (band, vint) point, from runs at vcm - PROP_STEP and vcm + PROP_STEP.

    Each level gets its own run from its own operating point, as the band runs do. A single run that
    ramps vprop compares frequencies 15 ns apart, and the oscillator's own slow settling then reads as
    gain (204 MHz/V against 153 MHz/V at tt).
    """
    runs = [(band, vint, levels.vcm + sign * PROP_STEP) for band, vint in points for sign in (-1, 1)]
    print(f"stepping vprop by {PROP_STEP * 1e3:.0f} mV either side of vcm", flush=True)
    frequencies = oscillator_frequencies(folder, vdd, levels, runs, "kvp")
    gains = {}
    for index, (band, vint) in enumerate(points):
        low, high = frequencies[2 * index], frequencies[2 * index + 1]
        gains[band] = (high - low) / (2 * PROP_STEP)
        if not gains[band] > 0:
            raise waves.MeasureError(f"band {band}: the frequency does not rise with vprop")
        print(f"  band {band}: Kvp {gains[band] / 1e6:.1f} MHz/V at vint {vint:.4f} V", flush=True)
    return gains


def vprop_capacitance(folder, vdd, levels, band, vint):
    """Charge that the oscillator takes on vprop per volt, from one ramp of vprop by 2 PROP_STEP."""
    low, high = levels.vcm - PROP_STEP, levels.vcm + PROP_STEP
    ramp = f"PWL(0 {low:.5f} {oscillator.SETTLE:.4e} {low:.5f} {oscillator.SETTLE + RAMP:.4e} {high:.5f})"
    stop = oscillator.SETTLE + RAMP + CHARGE_WAIT
    control = "\n".join(["save v(xosc.outp) v(xosc.outn) i(vammeter)", oscillator.transient(stop),
                         "wrdata ramp.txt v(xosc.outp) v(xosc.outn) i(vammeter)"])
    print(f"ramping vprop by {2 * PROP_STEP * 1e3:.0f} mV in band {band}", flush=True)
    spice.run(oscillator.bias_fed(vdd, levels, control, band, vint, ramp), folder, f"ramp_{band}")
    time, wave = waves.read_wrdata(Path(folder) / "ramp.txt")
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    before = time < oscillator.SETTLE
    period = 1 / waves.frequency(time[before], tank[before], 0.0, start=oscillator.SETTLE - oscillator.WINDOW)
    capacitance = step_charge(time, wave["i(vammeter)"], oscillator.SETTLE, stop, period) / (high - low)
    if not capacitance > 0:
        raise waves.MeasureError(f"the oscillator takes {capacitance:g} F on vprop")
    print(f"  {capacitance * 1e15:.1f} fF of oscillator on vprop", flush=True)
    return capacitance


def envelope(time, tank):
    """Peak of the differential swing in each cycle, timed at the cycle's start."""
    edges = waves.crossings(time, tank, 0.0)
    if len(edges) < 8:
        raise waves.MeasureError("the oscillator did not start")
    peaks = [np.max(tank[(time >= a) & (time < b)]) for a, b in zip(edges[:-1], edges[1:])]
    return edges[:-1], np.array(peaks)


def startup_time(time, tank, enable, level, tail=2e-9):
    """Time from enable's rise through level to the first cycle at 90% of the final swing.

    The final swing is the mean cycle peak over the last tail seconds.
    """
    rises = waves.crossings(time, enable, level)
    if len(rises) == 0:
        raise waves.MeasureError("enable never rose")
    cycles, peaks = envelope(time, tank)
    last = cycles > time[-1] - tail
    if np.count_nonzero(last) < 3:
        raise waves.MeasureError("too few cycles at the end of the start-up run")
    final = np.mean(peaks[last])
    if np.ptp(peaks[last]) > 0.05 * final:
        raise waves.MeasureError("the swing had not settled by the end of the start-up run")
    reached = cycles[(peaks >= 0.9 * final) & (cycles > rises[0])]
    if len(reached) == 0:
        raise waves.MeasureError("the swing never reached 90% of its final value")
    return float(reached[0] - rises[0])


def oscillator_startup(folder, vdd, levels, band, vint):
    """vco_en to 90% of the final swing, with the bias running as in standby."""
    enable = f"PWL(0 0 {oscillator.EN_EDGE:.4e} 0 {oscillator.EN_EDGE + EDGE:.4e} {vdd})"
    control = "\n".join(["save v(en) v(xosc.outp) v(xosc.outn)", oscillator.transient(STARTUP_STOP, STARTUP_STEP),
                         "wrdata startup.txt v(en) v(xosc.outp) v(xosc.outn)"])
    print(f"starting the oscillator in band {band}", flush=True)
    spice.run(oscillator.bias_fed(vdd, levels, control, band, vint, enable=enable, kick=True), folder, "startup")
    time, wave = waves.read_wrdata(Path(folder) / "startup.txt")
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    seconds = startup_time(time, tank, wave["v(en)"], vdd / 2)
    print(f"  start-up {seconds * 1e9:.2f} ns", flush=True)
    return seconds


# Loop filter and pump output

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "blocks" / "nitka.sp"
ADMITTANCE_POINTS = (1e5, 1e6, 1e7, 1e8)


def top_wires(net, node):
    """The analog top's estimated wire loads on net, placed on node of a bench deck."""
    lines = []
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("Xw_") and fields[1] == net and fields[3] == "cparasitic":
            lines.append(" ".join([f"{fields[0]}_{node}", node, "0"] + fields[3:]))
    if not lines:
        raise waves.MeasureError(f"the analog top places no wire load on {net}")
    return "\n".join(lines)


def filter_admittance(folder, vdd, levels):
    """Rp, Ci and the capacitances that the filter, CPP's output and the wire put on vprop, from one AC run.

    Each part hangs on its own source at its operating voltage: the filter's two ends, the pumps' cell with
    its switches open and enabled (CPI in hold, its output held at vmid), and the top's wire loads on vprop.
    Rp is read at 100 kHz, Ci at 1 MHz and the capacitances on vprop at 10 MHz, twice the ripple pole's
    reach into the loop.
    """
    deck = f"""* loop filter and pump output admittances
{spice.includes()}.include sg13g2_stdcell.spice
Vdd vdd 0 {vdd}
Xbias vdd ivco icpp icpi iout vcm_bias vvar vmid vlo vhi vdd 0 bias
XLvco ivco ivco vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XLout iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vvcm vcm 0 {levels.vcm:.5f}
Vlf_prop lf_prop 0 {levels.vcm:.5f} ac 1
Vlf_int lf_int 0 {levels.vmid:.5f} ac 1
Xlf lf_prop lf_int vcm 0 lf
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{bits(NOMINAL_ICP, 4, 'icp', vdd)}
Vpump pump_out 0 {levels.vcm:.5f} ac 1
Vhold hold 0 {vdd}
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpump_int pump_int 0 {levels.vmid:.5f}
Xpumps up upb dn dnb vdd icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi icpp icpi pump_out pump_int vdd 0 pumps
Vwire wire 0 {levels.vcm:.5f} ac 1
{top_wires("vprop", "wire")}
.control
ac dec 1 {ADMITTANCE_POINTS[0]:g} {ADMITTANCE_POINTS[-1]:g}
let omega = 2 * pi * real(frequency)
let rp_ohm = 1 / real(-i(vlf_prop)[0])
let ci_f = imag(-i(vlf_int)[1]) / omega[1]
let cp_filter_f = imag(-i(vlf_prop)[2]) / omega[2]
let cp_pump_f = imag(-i(vpump)[2]) / omega[2]
let cp_wire_f = imag(-i(vwire)[2]) / omega[2]
print rp_ohm ci_f cp_filter_f cp_pump_f cp_wire_f
.endc
.end
"""
    print("running the loop filter and CPP's output in AC", flush=True)
    log = spice.run(deck, folder, "filter")
    names = ("rp_ohm", "ci_f", "cp_filter_f", "cp_pump_f", "cp_wire_f")
    values = {name: printed(log, name) for name in names}
    for name, value in values.items():
        if not value > 0:
            raise waves.MeasureError(f"{name} is {value:g}, not positive")
    print(f"  Rp {values['rp_ohm'] / 1e3:.2f} kohm, Ci {values['ci_f'] * 1e12:.2f} pF, on vprop: filter "
          f"{values['cp_filter_f'] * 1e15:.1f} fF, CPP {values['cp_pump_f'] * 1e15:.1f} fF, "
          f"wire {values['cp_wire_f'] * 1e15:.1f} fF", flush=True)
    return values


# Divider

DIVIDER_STEP = 3.5e-12
REF_PERIOD = 1 / FREF
RELEASE_REF = 3.0e-9
RUN_EDGE = 0.1e-9


def ratio_bits(n):
    """Program bits p0 to p3 of the 2/3 chain for ratio n (16 to 31)."""
    if not 16 <= n <= 31:
        raise waves.MeasureError(f"the divider has no ratio {n}")
    return [(n >> bit) & 1 for bit in range(4)]


def divider_deck(vdd, n, stop):
    """The divider and DIV2 on fb, clocked by a sine through kit buffers at n fref, released on a ref edge.

    ref falls half a period before RELEASE_REF, where run has long been high, so the divider arms there and
    counts from the rise at RELEASE_REF.
    """
    f_vco = n * FREF
    fall = RELEASE_REF - REF_PERIOD / 2
    ref = (f"PWL(0 {vdd} {fall:.4e} {vdd} {fall + EDGE:.4e} 0 {RELEASE_REF:.4e} 0 "
           f"{RELEASE_REF + EDGE:.4e} {vdd} {RELEASE_REF + REF_PERIOD / 2:.4e} {vdd} "
           f"{RELEASE_REF + REF_PERIOD / 2 + EDGE:.4e} 0)")
    programs = "\n".join(f"Vp{bit} p{bit} 0 {vdd * level:g}" for bit, level in enumerate(ratio_bits(n)))
    return f"""* divider release and DIV2
{spice.includes()}.include sg13g2_stdcell.spice
.include blocks/div.sp
Vdd vdd 0 {vdd}
* the clock sits at the first inverter's trip point, and the 400 ohm stands for BUFD's output
Vosc osc 0 SIN({0.475 * vdd:.4f} {0.45 * vdd:.4f} {f_vco:.6e} 0 0 0)
Rosc osc osc_in 100
Xb1 ck1 osc_in vdd 0 sg13g2_inv_4
Xb2 ck2 ck1 vdd 0 sg13g2_inv_8
Xrw ck2 ckd Rparasitic r=400
{top_wires("ckd", "ckd")}
Vref ref_source 0 {ref}
Rref ref_source ref_in 200
Xr1 ref_b ref_in vdd 0 sg13g2_inv_2
Xr2 ref ref_b vdd 0 sg13g2_inv_2
Vrun run_source 0 PWL(0 0 {RUN_EDGE:.4e} 0 {RUN_EDGE + EDGE:.4e} {vdd})
Rrun run_source run_in 200
Xq1 run_b run_in vdd 0 sg13g2_inv_1
Xq2 run run_b vdd 0 sg13g2_inv_1
{programs}
Xdiv ckd ref p0 p1 p2 p3 run fb vdd 0 div
{top_wires("fb", "fb")}
Xpfd_load pfd_load fb vdd 0 sg13g2_inv_1
Xhold div_hold run vdd 0 sg13g2_inv_1
Xfb100 fb div_hold fb100 vdd 0 div2
Xfb100_load fb100_load fb100 vdd 0 sg13g2_inv_1
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {DIVIDER_STEP:.4e} {stop:.4e} 0 {DIVIDER_STEP:.4e}
wrdata divider.txt v(ckd) v(ref) v(fb) v(fb100)
.endc
.end
"""


def release_timing(time, wave, vdd, n, f_vco):
    """Release latency and DIV2's delay from a divider run.

    The latency is the first fb edge after the release ref edge, less the time to the first clock edge
    after that ref edge and less n clock periods. The model adds the part of a cycle before the first
    count by its own release phase, so it is left out here.
    """
    level = vdd / 2
    ref = waves.crossings(time, wave["v(ref)"], level)
    release = ref[(ref > RELEASE_REF - REF_PERIOD / 4) & (ref < RELEASE_REF + REF_PERIOD / 4)]
    if len(release) != 1:
        raise waves.MeasureError("the divider run shows no release edge of ref")
    release = release[0]
    clocks = waves.crossings(time, wave["v(ckd)"], level)
    clocks = clocks[clocks > release]
    fb = waves.crossings(time, wave["v(fb)"], level)
    fb = fb[fb > release]
    if len(clocks) == 0 or len(fb) == 0:
        raise waves.MeasureError("no clock or fb edge after the release")
    fb100 = np.concatenate((waves.crossings(time, wave["v(fb100)"], level),
                            waves.crossings(time, wave["v(fb100)"], level, "fall")))
    fb100 = np.sort(fb100[fb100 > fb[0]])
    if len(fb100) == 0:
        raise waves.MeasureError("DIV2 did not follow the first fb edge")
    latency = fb[0] - clocks[0] - n / f_vco
    if latency < 0:
        raise waves.MeasureError(f"fb came {-latency * 1e12:.0f} ps before n clock periods had passed")
    return float(latency), float(fb100[0] - fb[0])


def divider_release(folder, vdd, n=N_VALUES[0]):
    """Release latency of the divider at n and DIV2's delay on fb."""
    stop = RELEASE_REF + REF_PERIOD + 1.2e-9
    print(f"releasing the divider at N {n}", flush=True)
    spice.run(divider_deck(vdd, n, stop), folder, "divider")
    time, wave = waves.read_wrdata(Path(folder) / "divider.txt")
    latency, delay = release_timing(time, wave, vdd, n, n * FREF)
    print(f"  release latency {latency * 1e12:.1f} ps, DIV2 delay {delay * 1e12:.1f} ps", flush=True)
    return latency, delay


# Pump charge through the PFD

SOURCE_OHMS = 1e3
PFD_ENABLE = 0.1e-9
FIRST_FALL = 0.5e-9
PRE_PULSE = 0.5e-9
PULSE_MAX_STEP = 100e-12
OFFSET_POINTS = (-5e-12, 10e-12)
# CPI's charge a cycle takes tens of cycles to settle after the error steps, and longer at slow. Held at
# each point, CPI's gain peaks at 451 uA by cycles 28 and 29 at tt and at 351 uA by cycles 48 and 49 at
# slow, where cycles 12 and 13 give 390 and 302 uA. Cycles 35 and 36 give 447 and 343 uA, within 3% of
# those peaks, and CPP is within 2% of its own. The null follows CPI as it settles, so it too depends on
# the count. The charge and the error at the PFD also alternate with DIV2's loads (by up to 0.7 ps at
# slow), so an even number of cycles is counted.
OFFSET_CYCLES = 36
OFFSET_COUNTED = 2
FB_DRIVER_DELAY = 150e-12
DELAY_CYCLES = 2


def pulse_schedule(offsets):
    """Edges of ref and fb with fb offset by one value a cycle, and each cycle's rising ref edge.

    Two short ref pulses come first, so that the PFD's enable, retimed on falling edges of ref, is up
    before the first compared edges.
    """
    pre = [(FIRST_FALL, False), (FIRST_FALL + PRE_PULSE, True), (FIRST_FALL + 2 * PRE_PULSE, False)]
    rises = [FIRST_FALL + 2 * PRE_PULSE + REF_PERIOD / 2 + index * REF_PERIOD for index in range(len(offsets))]
    ref = list(pre)
    fb = [(time + offsets[0], high) for time, high in pre]
    for rise, offset in zip(rises, offsets):
        ref += [(rise, True), (rise + REF_PERIOD / 2, False)]
        fb += [(rise + offset, True), (rise + REF_PERIOD / 2 + offset, False)]
    return ref, fb, rises


def pump_deck(title, drivers, vdd, levels, c_vprop, stop, vint, output):
    """PFD, both pumps and the filter, with ref and fb from drivers, into output.txt."""
    return f"""* {title}
{spice.includes()}.include sg13g2_stdcell.spice
Vdd vdd 0 {vdd}
Xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
XLvco ivco ivco vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XLout iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
{drivers}{top_wires("fb", "fb")}
Xclk100 ref 0 clk100 vdd 0 div2
Xfb100 fb 0 fb100 vdd 0 div2
* The pumps are enabled from the operating point and the PFD only at the start, because the pumps'
* bias loops take about 100 ns to settle after an enable.
Vpfd_en pfd_en_source 0 PWL(0 0 {PFD_ENABLE:.4e} 0 {PFD_ENABLE + EDGE:.4e} {vdd})
Xpfd_en_1 pfd_en_b pfd_en_source vdd 0 sg13g2_inv_1
Xpfd_en_2 pfd_en pfd_en_b vdd 0 sg13g2_inv_1
{bits(NOMINAL_ICP, 4, 'icp', vdd)}
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
{top_wires("up", "up")}
{top_wires("upb", "upb")}
{top_wires("dn", "dn")}
{top_wires("dnb", "dnb")}
Xpumps up upb dn dnb vdd icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi icpp icpi vprop_pump vint_pump vdd 0 pumps
Vprop_meter vprop_pump vprop 0
Vint_meter vint_pump vint 0
Xlf vprop vint vcm 0 lf
{top_wires("vprop", "vprop")}
{top_wires("vint", "vint")}
* the oscillator's charge on vprop, as measured
Xw_oscillator vprop 0 cparasitic c={c_vprop:.4e}
.ic v(vint)={vint:.5f} v(vprop)={levels.vcm:.5f}
* trtol=1 holds the PFD's edges, which moved by up to 20 ps a cycle at the default. reltol=1e-3 gives
* the charges of reltol=1e-4 within 0.4% at half the CPU.
.options method=trap klu minbreak=1e-13 reltol=1e-3 trtol=1
.control
set wr_singlescale
set wr_vecnames
tran 4p {stop:.4e} 0 {PULSE_MAX_STEP:.0e}
wrdata {output}.txt v(ref) v(fb) v(up) v(dn) i(vprop_meter) i(vint_meter)
.endc
.end
"""


def window_charge(time, current, start, stop):
    charge = cumulative_charge(*waves.check_trace(time, current))
    if not time[0] <= start < stop <= time[-1]:
        raise waves.MeasureError(f"charge window {start:g} to {stop:g} s lies outside the trace")
    return float(np.interp(stop, time, charge) - np.interp(start, time, charge))


def overlap(time, first, second, level, start, stop):
    """Time within [start, stop] during which both traces lie above level."""
    time, first = waves.check_trace(time, first)
    _, second = waves.check_trace(time, second)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waves.MeasureError("no points in the overlap window")
    both = ((first > level) & (second > level))[inside].astype(float)
    t = time[inside]
    return float(np.sum(np.diff(t) * (both[1:] + both[:-1]) / 2))


def cycle_charges(time, wave, vdd, rises, indices):
    """Error at the PFD, the charges into vprop and vint and the time that UP and DN are both high, of each
    cycle in indices, each counted from half a period before its rising ref edge to half a period after it."""
    indices = list(indices)
    if any(not 0 <= index < len(rises) for index in indices):
        raise waves.MeasureError(f"cycles {indices} lie outside the {len(rises)} scheduled")
    level = vdd / 2
    ref = waves.crossings(time, wave["v(ref)"], level)
    fb = waves.crossings(time, wave["v(fb)"], level)
    rows = []
    for index in indices:
        start, end = rises[index] - REF_PERIOD / 2, rises[index] + REF_PERIOD / 2
        ref_edge = ref[(ref > start) & (ref < end)]
        fb_edge = fb[(fb > start) & (fb < end)]
        if len(ref_edge) != 1 or len(fb_edge) != 1:
            raise waves.MeasureError(f"cycle {index} does not hold one ref and one fb edge")
        rows.append((fb_edge[0] - ref_edge[0], window_charge(time, wave["i(vprop_meter)"], start, end),
                     window_charge(time, wave["i(vint_meter)"], start, end),
                     overlap(time, wave["v(up)"], wave["v(dn)"], level, start, end)))
    return np.array(rows)


def charge_lines(errors, proportional, integral):
    """CPI's null, CPP's charge a cycle there, and the charge per second of phase error of CPP and of CPI,
    from a line through each pump's (error, charge a cycle) points.

    Each point is a phase error held at the PFD long enough for the pumps to settle, so the slopes are the
    gains at the loop's time scale. A lagging fb (positive error) lengthens UP and must add charge in both
    pumps, so a slope that is not positive means swapped UP and DN. Returns (null, charge, CPP's gain,
    CPI's gain).
    """
    errors = np.asarray(errors, dtype=float)
    proportional = np.asarray(proportional, dtype=float)
    integral = np.asarray(integral, dtype=float)
    if not errors.shape == proportional.shape == integral.shape or errors.ndim != 1 or errors.size < 2:
        raise waves.MeasureError("need both charges at each of two errors or more")
    values = np.concatenate((errors, proportional, integral))
    if not np.all(np.isfinite(values)) or np.ptp(errors) <= 0:
        raise waves.MeasureError("errors must be finite and differ")
    proportional_line = np.polyfit(errors, proportional, 1)
    slope, intercept = np.polyfit(errors, integral, 1)
    for name, gain in (("CPP", proportional_line[0]), ("CPI", slope)):
        if not gain > 0:
            raise waves.MeasureError(f"{name}'s charge falls as fb lags ({gain:.3g} A)")
    null = -intercept / slope
    return float(null), float(np.polyval(proportional_line, null)), float(proportional_line[0]), float(slope)


def fb_driver(suffix="_driver"):
    """The divider's output stages (its Xpo and Xno devices), from mark to fb, each name with suffix."""
    lines = []
    for line in (ROOT / "blocks" / "div.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and re.fullmatch(r"X[pn]o\d+", fields[0]):
            nodes = {"out": "fb", "vdd": "vdd", "vss": "0", "mark": "mark"}
            ports = [nodes.get(node, f"driver_{node}") for node in fields[1:5]]
            lines.append(" ".join([fields[0] + suffix] + ports + fields[5:]))
    if len(lines) < 4 or len(lines) % 2 or not any(" fb " in line for line in lines):
        raise waves.MeasureError(f"the divider's fb driver has {len(lines)} devices, none of them driving fb")
    return "\n".join(lines)


def source_wave(transitions, vdd):
    points = [(0.0, vdd)]
    for time, high in transitions:
        before, after = (0.0, vdd) if high else (vdd, 0.0)
        points += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def null_deck(vdd, levels, c_vprop, ref_edges, fb_edges, stop, vint, delay=FB_DRIVER_DELAY):
    """PFD, pumps and filter with ref from a 100 ohm source and fb through the divider's own output
    stages, as the PFD sees them in the IP, each mark edge delay ahead of its fb edge."""
    mark = [(time - delay, high) for time, high in fb_edges]
    drivers = f"""Vref_source ref_source 0 PWL({source_wave(ref_edges, vdd)})
Rref ref_source ref 100
* the divider's release gates on ref, 2.5 um of gate width
Xw_release ref 0 cparasitic c=6f
Vmark_source mark_source 0 PWL({source_wave(mark, vdd)})
Rmark mark_source mark {SOURCE_OHMS:g}
{fb_driver()}
"""
    return pump_deck("PFD and pumps at the lock point", drivers, vdd, levels, c_vprop, stop, vint, "null")


def pump_charges(folder, vdd, levels, c_vprop, vint):
    """CPI's null with vint at the lock point, CPP's mean current there, each pump's charge per second of
    phase error and the PFD's on-time, with the error held at each point.

    The null is where the loop settles, and CPP's current there is what it holds on vprop through Rp. The
    PFD runs OFFSET_CYCLES cycles at each offset in OFFSET_POINTS, and the last OFFSET_COUNTED of them are
    counted. The gains are the slopes of each pump's charge a cycle against the error at the PFD, and the
    on-time is the mean time that UP and DN are both high in the counted cycles.
    """
    # time the divider's output stages first, so that the offsets fall about the null
    ref_edges, fb_edges, rises = pulse_schedule([0.0] * DELAY_CYCLES)
    stop = rises[-1] + REF_PERIOD / 2 + EDGE
    spice.run_any_solver(null_deck(vdd, levels, c_vprop, ref_edges, fb_edges, stop, vint), folder, "null")
    time, wave = waves.read_wrdata(Path(folder) / "null.txt")
    delay = FB_DRIVER_DELAY + float(np.mean(cycle_charges(time, wave, vdd, rises, range(DELAY_CYCLES))[:, 0]))
    print(f"  mark to fb {delay * 1e12:.1f} ps", flush=True)

    offsets = [offset for offset in OFFSET_POINTS for _ in range(OFFSET_CYCLES)]
    ref_edges, fb_edges, rises = pulse_schedule(offsets)
    stop = rises[-1] + REF_PERIOD / 2 + EDGE
    print(f"driving the PFD and both pumps {OFFSET_CYCLES} cycles at each of "
          + ", ".join(f"{offset * 1e12:+.0f}" for offset in OFFSET_POINTS) + f" ps with vint at {vint:.4f} V",
          flush=True)
    spice.run_any_solver(null_deck(vdd, levels, c_vprop, ref_edges, fb_edges, stop, vint, delay), folder, "null")
    time, wave = waves.read_wrdata(Path(folder) / "null.txt")
    points = []
    for first in range(0, len(offsets), OFFSET_CYCLES):
        counted = range(first + OFFSET_CYCLES - OFFSET_COUNTED, first + OFFSET_CYCLES)
        points.append(cycle_charges(time, wave, vdd, rises, counted).mean(axis=0))
    errors, proportional, integral, on_times = np.array(points).T
    null, charge, ip_gain, ii_gain = charge_lines(errors, proportional, integral)
    result = {"pump_null_s": null, "ip_null_a": charge * FREF, "ip_gain_a": ip_gain, "ii_gain_a": ii_gain,
              "on_time_s": float(np.mean(on_times))}
    print("  " + ", ".join(f"{error * 1e12:+.2f} ps: CPP {qp * 1e15:+.3f} fC, CPI {qi * 1e15:+.3f} fC"
                           for error, qp, qi, _ in points)
          + f"; CPI nulls at {null * 1e12:+.2f} ps, where CPP carries {result['ip_null_a'] * 1e9:+.1f} nA",
          flush=True)
    print(f"  CPP {ip_gain * 1e6:.1f} uA, CPI {ii_gain * 1e6:.1f} uA of charge per second of error, "
          f"on-time {result['on_time_s'] * 1e12:.0f} ps", flush=True)
    return result


# Parameter set

def lock_point(vint, freq, target):
    """vint at which a measured curve reaches target, by linear interpolation."""
    vint = np.asarray(vint, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vint.shape != freq.shape or len(vint) < 2 or np.any(np.diff(freq) <= 0):
        raise waves.MeasureError("a tuning curve must rise with vint")
    if not freq[0] <= target <= freq[-1]:
        raise waves.MeasureError(f"{target / 1e9:.4f} GHz lies outside the band's "
                                   f"{freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, freq, vint))


# Parts that each use of the parameter set (model.USES) measures beyond the loop's own blocks
USES = {"model": ("startup", "noise"), "plant": ("startup",), "step": ()}


def oscillator_part(folder, vdd, levels):
    """The band table, the lock point of each N and Kvp there, as measure() takes them."""
    found = oscillator_bands(folder, vdd, levels)
    table = found["bands"]
    lock = {}
    for n, band in sorted(found["lock_bands"].items()):
        lock[n] = (band, lock_point(table[band]["vint_v"], table[band]["freq_hz"], n * FREF))
    gains = proportional_gain(folder, vdd, levels, sorted(set(lock.values())))
    return {"levels": levels, "bands": table, "lock": lock,
            "kvp_hz_per_v": {str(band): float(gain) for band, gain in gains.items()}}


def measure(folder, corner, vdd, temp, use="model", oscillator=None):
    """The loop model's parameter set at one corner for use, every value from a run of the blocks there.

    The oscillator, the filter, the pumps through the PFD, the start-up and the divider are run here, the pumps'
    held currents, hold leakage and noise and the PFD's edge jitter by nitka.pumps, and the oscillator's
    noise by nitka.noise. Each run includes the corner's models and cells through $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, and the run's temperature is the header's. oscillator is what oscillator_part gave
    in this run, if it has run already.
    """
    from nitka import model, noise, pumps

    if use not in USES:
        raise waves.MeasureError(f"no use {use!r} of a parameter set, only {', '.join(USES)}")
    extra = USES[use]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = spice.cpu_seconds()

    def spent(step):
        print(f"  {step}: {spice.cpu_seconds() - start:.0f} CPU-s so far", flush=True)

    # bands, and the proportional gain at each lock point
    if oscillator is None:
        oscillator = oscillator_part(folder, vdd, bias_levels(folder, vdd))
    levels = oscillator["levels"]
    lock = oscillator["lock"]
    c_vprop = vprop_capacitance(folder, vdd, levels, *lock[N_VALUES[-1]])
    spent("oscillator gains")

    # filter, pumps and PFD
    passives = filter_admittance(folder, vdd, levels)
    spent("filter")
    through_pfd = pump_charges(folder, vdd, levels, c_vprop, lock[N_VALUES[0]][1])
    spent("pumps through the PFD")
    currents = pumps.pump_currents(folder, vdd, levels)
    spent("pump currents")
    hold_leak = pumps.hold_leakage(folder, vdd, levels)
    spent("hold leakage")

    cp = passives["cp_filter_f"] + passives["cp_pump_f"] + passives["cp_wire_f"] + c_vprop
    print(f"Cp {cp * 1e15:.1f} fF in all: filter {passives['cp_filter_f'] * 1e15:.1f}, CPP "
          f"{passives['cp_pump_f'] * 1e15:.1f}, wire {passives['cp_wire_f'] * 1e15:.1f}, oscillator "
          f"{c_vprop * 1e15:.1f}", flush=True)
    params = {
        "corner": corner, "vdd_v": float(vdd), "temp_c": float(temp), "fref_hz": FREF,
        "vcm_v": levels.vcm, "vmid_v": levels.vmid, "vlo_v": levels.vlo, "vhi_v": levels.vhi,
        "bands": oscillator["bands"], "kvp_hz_per_v": dict(oscillator["kvp_hz_per_v"]),
        **{key: [float(value) for value in currents[key]] for key in ("ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a")},
        **{key: through_pfd[key] for key in ("ip_gain_a", "ii_gain_a", "on_time_s", "pump_null_s", "ip_null_a")},
        "rp_ohm": passives["rp_ohm"], "cp_f": cp, "ci_f": passives["ci_f"],
        "hold_leak_a": float(hold_leak),
    }

    # oscillator start-up at 5.2 GHz
    band, vint = lock[N_VALUES[-1]]
    if "startup" in extra:
        params["osc_startup_s"] = oscillator_startup(folder, vdd, levels, band, vint)
        spent("start-up")

    # noise of the pumps, the PFD and the oscillator at 5.2 GHz
    if "noise" in extra:
        pump_noise = pumps.pump_noise(folder, vdd, levels)
        pfd_jitter = pumps.edge_jitter(folder, vdd)
        spent("pump noise and edge jitter")
        vco = noise.oscillator_noise(folder, vdd, levels, band, vint)
        spent("oscillator noise")
        vco_noise = {"carrier_hz": float(vco["carrier_hz"]), "offset_hz": [float(f) for f in vco["offset_hz"]],
                     "parts": {name: [float(v) for v in values] for name, values in vco["parts"].items()}}
        if isinstance(vco.get("basis"), str):
            vco_noise["basis"] = vco["basis"]
        params["noise"] = {"pfd_jitter_s": float(pfd_jitter),
                           "cpp_current_a2_per_hz": float(pump_noise["cpp_current_a2_per_hz"]),
                           "cpi_current_a2_per_hz": float(pump_noise["cpi_current_a2_per_hz"]),
                           "vco": vco_noise}

    # divider release
    params["release_latency_s"], params["div2_delay_s"] = divider_release(folder, vdd)
    spent("divider")
    return model.check_params(params, use)
