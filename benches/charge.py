#!/usr/bin/env python3
"""Integral pump offset bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nitka import measure, pumps, spice  # noqa: E402

PFD = ROOT / "blocks" / "pfd.sp"
T_REF = pumps.T_REF

# levels and bias that the loop gives the pumps
VCM = 0.6
VMID = 0.6
VLO = 0.35
VHI = 0.85
IREF = 25e-6
VINTS = (0.35, 0.6, 0.85)

# driven pulses
FIRST = 1e-9
WARM = 3
OFFSETS = (-10e-12, 10e-12)
# Run the two offsets as A, B, B, A, so that a drift of the pumps' slow loops that is linear over
# the measured cycles falls out of the line.
ORDER = (0, 1, 1, 0)
# A vint whose zero lies further than this outside the measured offsets is run again around it.
REACH = 15e-12
# largest distance of DN's width at the pumps from the on-time
WIDTH_TOLERANCE = 2e-12

# UP alone, then DN alone, in the cycle after the measured ones
ALONE = 2e-9
ALONE_GAP = 0.5e-9
ALONE_SETTLE = 1e-9

ON_WARM = 1

# Tighten reltol to 1e-4. At tt the default 1e-3 put the zeros 0.3 to 0.5 ps and the on-time 1.8 ps
# away, while 1e-5 moved them by under 0.1 and 0.3 ps, for twice the time.
TRAN_OPTIONS = pumps.TRAN_OPTIONS + " reltol=1e-4"


# Measurements

def output_stages(text):
    """The PFD's up and dn output stages, each as a subcircuit of its own taken from its lines in the PFD."""
    found = re.search(r"^\.subckt\s+pfd\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise measure.MeasureError("no .subckt pfd in the PFD netlist")
    body = found.group(0).splitlines()
    stages = []
    for side in ("up", "dn"):
        lines = [line for line in body if re.match(rf"X{side}\w*\s", line, re.I)]
        nodes = {node.lower() for line in lines for node in line.split()[1:5]}
        missing = {f"q{side}", side, f"{side}b"} - nodes
        if missing:
            raise measure.MeasureError(f"the PFD's {side} output stage has no {', '.join(sorted(missing))}")
        stages.append(f".subckt pfd_{side}_stage q{side} {side} {side}b vdd vss\n"
                      + "\n".join(lines) + f"\n.ends pfd_{side}_stage\n")
    return "".join(stages)


def pulse_edges(offsets, width, first=FIRST):
    """Edges of the inverted UP and DN sources, each cycle's DN rise, and the start of the UP-alone cycle.

    DN rises at the cycle's time and UP the offset earlier, and both fall width after DN rose, as the
    PFD's reset ends both pulses together. The cycle after the last offset holds UP alone, then DN alone.
    """
    if len(offsets) == 0:
        raise measure.MeasureError("no cycle to schedule")
    if not 0 < width < T_REF / 2:
        raise measure.MeasureError(f"a pulse of {width:g} s does not fit the cycle")
    if any(not -width < offset < T_REF / 4 for offset in offsets):
        raise measure.MeasureError("an offset leaves no UP pulse or overlaps the next cycle")
    rises = [first + index * T_REF for index in range(len(offsets))]
    up, dn = [], []
    for rise, offset in zip(rises, offsets):
        up += [(rise - offset, False), (rise + width, True)]
        dn += [(rise, False), (rise + width, True)]
    alone = rises[-1] + T_REF
    up += [(alone, False), (alone + ALONE, True)]
    dn += [(alone + ALONE + ALONE_GAP, False), (alone + 2 * ALONE + ALONE_GAP, True)]
    return up, dn, rises, alone


def cycle_figures(time, wave, rises, vdd):
    """Offset at the stage inputs, net charge into vint and UP and DN widths at the pumps, a cycle each.

    Each cycle's window is one reference period centred on its DN rise.
    """
    missing = {"v(qup)", "v(qdn)", "v(up)", "v(dn)", "i(vint_meter)"} - set(wave)
    if missing:
        raise measure.MeasureError(f"no {', '.join(sorted(missing))} in the waveform")
    half = vdd / 2
    edges = {"qup rising": measure.crossings(time, wave["v(qup)"], half),
             "qdn rising": measure.crossings(time, wave["v(qdn)"], half),
             "UP rising": measure.crossings(time, wave["v(up)"], half),
             "UP falling": measure.crossings(time, wave["v(up)"], half, "fall"),
             "DN rising": measure.crossings(time, wave["v(dn)"], half),
             "DN falling": measure.crossings(time, wave["v(dn)"], half, "fall")}
    starts = [rise - T_REF / 2 for rise in rises] + [rises[-1] + T_REF / 2]
    charges = pumps.window_charges(time, wave["i(vint_meter)"], starts)
    cycles = []
    for start, charge in zip(starts, charges):
        found = {label: pumps.single_edge(times, start, start + T_REF, label) for label, times in edges.items()}
        cycles.append({"offset": found["qdn rising"] - found["qup rising"],
                       "charge": float(charge),
                       "up": found["UP falling"] - found["UP rising"],
                       "dn": found["DN falling"] - found["DN rising"]})
    return cycles


def alone_currents(time, current, start):
    """Mean current into vint over the settled part of UP alone and of DN alone, as magnitudes."""
    up = measure.average(time, current, start + ALONE_SETTLE, start + ALONE)
    dn_start = start + ALONE + ALONE_GAP
    dn = measure.average(time, current, dn_start + ALONE_SETTLE, dn_start + ALONE)
    if not (up > 0 and dn < 0):
        raise measure.MeasureError(f"UP alone gives {up:.3g} A and DN alone {dn:.3g} A into vint")
    return up, -dn


def zero_and_reach(cycles):
    """Offset at which the charge line crosses zero, its slope, and how far it lies outside the offsets run."""
    offsets = [cycle["offset"] for cycle in cycles]
    zero, slope = pumps.zero_offset(offsets, [cycle["charge"] for cycle in cycles])
    return zero, slope, max(min(offsets) - zero, zero - max(offsets))


def label(vint):
    return f"{vint * 100:03.0f}"


# Decks

PUMPS = "Xpumps up upb dn dnb pump_en icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi irefp irefi " \
        "vprop_pump vint_pump vdd 0 pumps\n"


def pump_sources(vdd, vint):
    return f"""Vdd vdd 0 {vdd}
Vpump_en pump_en 0 {vdd}
{pumps.bits(pumps.NOMINAL_ICP, 4, 'icp', vdd)}
Vhold hold 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vmid vmid 0 {VMID}
Vlo vlo 0 {VLO}
Vhi vhi 0 {VHI}
Iirefp irefp 0 {IREF:g}
Iirefi irefi 0 {IREF:g}
Vprop_meter vprop_pump vprop 0
Vprop vprop 0 {VCM}
Vint_meter vint_pump vint 0
Vint vint 0 {vint:.4f}
"""


def on_time_deck(vdd, ref_edges, fb_edges, stop):
    return f"""* PFD on-time
{pumps.includes()}.include {PFD}
{PUMPS}{pump_sources(vdd, VMID)}
* ref and fb
{pumps.driver("ref", vdd, ref_edges)}{pumps.driver("fb", vdd, fb_edges)}
* PFD released after the operating point
Vpfd_drive pfd_drive 0 PWL(0 {vdd} {pumps.PFD_EN:.4e} {vdd} {pumps.PFD_EN + pumps.EDGE:.4e} 0)
Xpfd_en pfd_en pfd_drive vdd 0 sg13g2_inv_1
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
{TRAN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
tran 4p {stop:.4e} 0 {pumps.PUMP_STEP:.0e}
wrdata on_time.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def pulse_deck(vdd, vints, up_edges, dn_edges, stop, stages):
    runs = []
    for index, vint in enumerate(vints):
        runs += [f"alter vint dc={vint:.5f}", f"tran 4p {stop:.4e} 0 {pumps.PUMP_STEP:.0e}",
                 f"wrdata charge_{index}.txt v(qup) v(qdn) v(up) v(dn) i(vint_meter)", "destroy all"]
    control = "\n".join(runs)
    return f"""* pumps driven by the PFD's output stages
{pumps.includes()}
{PUMPS}{pump_sources(vdd, vints[0])}
* UP and DN sources, each through a kit inverter in place of a phase flop
{pumps.driver("qupb", vdd, up_edges)}{pumps.driver("qdnb", vdd, dn_edges)}Xqup qup qupb vdd 0 sg13g2_inv_1
Xqdn qdn qdnb vdd 0 sg13g2_inv_1
Xreset_load reset_spare qup qdn vdd 0 sg13g2_nand2_1

* output stages
{stages}Xup_stage qup up upb vdd 0 pfd_up_stage
Xdn_stage qdn dn dnb vdd 0 pfd_dn_stage
{TRAN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# Runs

def on_time(folder, vdd):
    """Time that UP and DN are both on with ref and fb aligned, the PFD driving the pumps."""
    print("running the PFD into the pumps with ref and fb aligned", flush=True)
    ref_edges, fb_edges, rises = pumps.schedule([0.0] * (ON_WARM + 1))
    stop = rises[-1] + T_REF / 2
    pumps.run(on_time_deck(vdd, ref_edges, fb_edges, stop + pumps.EDGE), folder, "on_time")
    time, wave = measure.read_wrdata(Path(folder) / "on_time.txt")
    half = vdd / 2
    start, end = rises[-1] - T_REF / 2, stop
    found = {}
    for name in ("ref", "fb", "up", "dn"):
        for direction in ("rise", "fall"):
            if name in ("ref", "fb") and direction == "fall":
                continue
            found[name, direction] = pumps.single_edge(measure.crossings(time, wave[f"v({name})"], half, direction),
                                                       start, end, f"{name} {direction}")
    offset = found["fb", "rise"] - found["ref", "rise"]
    if abs(offset) > pumps.ALIGNED:
        raise measure.MeasureError(f"ref and fb reached the PFD {offset * 1e12:.1f} ps apart")
    both = pumps.overlap(found["up", "rise"], found["up", "fall"], found["dn", "rise"], found["dn", "fall"])
    print(f"  UP {(found['up', 'fall'] - found['up', 'rise']) * 1e12:.1f} ps, "
          f"DN {(found['dn', 'fall'] - found['dn', 'rise']) * 1e12:.1f} ps, both on {both * 1e12:.1f} ps, "
          f"cpu {spice.cpu_seconds():.0f} s", flush=True)
    return both


def pulse_runs(folder, vdd, vints, offsets, width, stages, name, warm=WARM):
    """At each of vints, warm cycles at the first offset, a cycle at each offset, then UP and DN alone.

    Returns for each vint its measured cycles and its UP and DN currents.
    """
    up_edges, dn_edges, rises, alone = pulse_edges([offsets[0]] * warm + list(offsets), width)
    stop = alone + T_REF
    print(f"  vint {', '.join(f'{vint:.2f}' for vint in vints)} V, {width * 1e12:.1f} ps sources, UP "
          + ", ".join(f"{offset * 1e12:+.1f}" for offset in offsets) + " ps ahead of DN", flush=True)
    paths = [Path(folder) / f"charge_{index}.txt" for index in range(len(vints))]
    for path in paths:
        path.unlink(missing_ok=True)
    pumps.run(pulse_deck(vdd, vints, up_edges, dn_edges, stop, stages), folder, name)
    results = []
    for path, vint in zip(paths, vints):
        time, wave = measure.read_wrdata(path)
        cycles = cycle_figures(time, wave, rises[warm:], vdd)
        for cycle in cycles:
            print(f"    vint {vint:.2f} V, offset {cycle['offset'] * 1e12:+7.2f} ps: {cycle['charge'] * 1e15:+7.3f} fC, "
                  f"UP {cycle['up'] * 1e12:.1f} ps, DN {cycle['dn'] * 1e12:.1f} ps", flush=True)
        results.append((cycles, alone_currents(time, wave["i(vint_meter)"], alone)))
    print(f"  cpu {spice.cpu_seconds():.0f} s", flush=True)
    return results


def source_width(folder, vdd, on, stages):
    """Width of the source pulses that gives DN the on-time at the pumps, from one short run at vmid."""
    print("measuring how the output stages change the pulse width", flush=True)
    cycles, _ = pulse_runs(folder, vdd, [VMID], [0.0], on, stages, "width", warm=1)[0]
    width = 2 * on - cycles[-1]["dn"]
    print(f"  DN {cycles[-1]['dn'] * 1e12:.1f} ps from {on * 1e12:.1f} ps sources, "
          f"so the sources get {width * 1e12:.1f} ps", flush=True)
    return width


def offsets_at(folder, vdd, on):
    """Zero of the integral pump's charge line at each vint, its slope, and the UP and DN currents."""
    stages = output_stages(PFD.read_text())
    width = source_width(folder, vdd, on, stages)
    print("measuring the integral pump's charge against the UP lead", flush=True)
    sequence = [OFFSETS[index] for index in ORDER]
    runs = dict(zip(VINTS, pulse_runs(folder, vdd, VINTS, sequence, width, stages, "charge")))
    far = [vint for vint, (cycles, _) in runs.items() if zero_and_reach(cycles)[2] > REACH]
    for vint in far:
        zero = zero_and_reach(runs[vint][0])[0]
        print(f"  the zero at {vint:.2f} V, {zero * 1e12:+.1f} ps, lies out of reach", flush=True)
        shift = zero - np.mean(OFFSETS)
        again = [offset + shift for offset in sequence]
        runs[vint] = pulse_runs(folder, vdd, [vint], again, width, stages, f"again_{label(vint)}")[0]
    results = {}
    for vint, (cycles, currents) in runs.items():
        widths = [cycle["dn"] for cycle in cycles]
        if max(abs(value - on) for value in widths) > WIDTH_TOLERANCE:
            raise measure.MeasureError(f"vint {vint:.2f} V: DN lasted " + ", ".join(f"{value * 1e12:.1f}" for value
                                       in widths) + f" ps, not the on-time of {on * 1e12:.1f} ps")
        zero, slope, distance = zero_and_reach(cycles)
        if distance > REACH:
            raise measure.MeasureError(f"vint {vint:.2f} V: the zero at {zero * 1e12:.1f} ps lies "
                                       f"{distance * 1e12:.1f} ps outside the offsets run")
        results[vint] = zero, slope, currents
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"integral pump offset at {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)

    on = on_time(folder, vdd)
    figures = {"on_time_ps": on * 1e12}
    offsets = {}
    for vint, (zero, slope, (up, dn)) in offsets_at(folder, vdd, on).items():
        print(f"  vint {vint:.2f} V: zero at {zero * 1e12:+.2f} ps, slope {slope * 1e6:.1f} uA, "
              f"UP {up * 1e6:.1f} uA, DN {dn * 1e6:.1f} uA alone", flush=True)
        offsets[vint] = zero
        figures[f"offset_{label(vint)}_ps"] = zero * 1e12
        figures[f"up_{label(vint)}_ua"] = up * 1e6
        figures[f"dn_{label(vint)}_ua"] = dn * 1e6
    worst = measure.worst(list(offsets.values()))
    print(f"largest offset {worst * 1e12:.2f} ps", flush=True)

    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"offset_ps = {worst * 1e12:.3f}")
    print(f"bench_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print(f"charge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
