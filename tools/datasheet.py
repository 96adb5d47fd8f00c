#!/usr/bin/env python3
"""NITKA datasheet"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
KNOWN_CORNERS = CORNERS + ("sf", "fs")
CONFIGS = ("nitka", "pumps")
FIELDS = ["row", "where", "value", "unit", "netlist"]

SOURCES = {
    "model": "model, fitted to the blocks",
    "logic": "RTL in Icarus, against the model",
    "reset": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
}
# signoff marks a row of a bench without cells (RTL, the flow) as "configured"
NETLISTS = {"schematic": "schematic", "layout": "extracted pumps", "configured": "no netlist"}
PLOTS = [
    ("Tuning curves at tt", "tuning.png"),
    ("Lock transient at tt", "lock.png"),
    ("Phase noise by source at tt", "phase_noise.png"),
    ("The drawn pumps", "pumps_layout.png"),
]

HEAD = """# NITKA datasheet

NITKA is the core-clock PLL of a many-core accelerator on IHP SG13G2. It multiplies a 200 MHz reference by
N = 25 or 26 in an LC oscillator at 5.0 or 5.2 GHz and divides by two, so you get a 2.5 or 2.6 GHz core clock
on a 0.5 pF spine. The loop is an integer-N dual-path charge-pump PLL with a 3 to 5 MHz bandwidth. CTRL, the
logic on the reference divided by two, searches the band and calibrates the pump gain at start-up, detects
lock, and holds the band and the integral path through standby, so that the loop relocks within 1.5 us of a
wake. The supply is 1.2 V ±5% and the temperature range -40 to 125 °C.

## Ports

| port | dir | width | use |
|---|---|---|---|
| ref | in | 1 | 200 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| standby_req | in | 1 | standby request from the cluster, asynchronous |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 5, 8 | APB register port on clk100 |
| prdata, pready | out | 8, 1 | APB |
| spine | out | 1 | core clock, 2.5 or 2.6 GHz, into 0.5 pF |
| clk_valid | out | 1 | the core clock is valid |
| lock, cal_fail | out | 1 each | status |
| vdd, vss | supply | | 1.2 V ±5% |

The registers are listed in doc/ctrl.md.
"""


class DatasheetError(RuntimeError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def included_limits(data):
    """The limits file that a configuration includes, or nothing."""
    return read_toml(ROOT / data["include"]) if "include" in data else {}


def rows_of(data):
    """Every [[spec]] row of a configuration and its included limits, in file order, limits first."""
    return included_limits(data).get("spec", []) + data.get("spec", [])


def corners_of(data):
    """The corners of a configuration's included limits, in file order."""
    return tuple(corner["name"] for corner in included_limits(data).get("corner", [])) or CORNERS


def extracted_benches(data):
    """The benches of a configuration that simulate a drawn cell's extraction, which signoff's values.csv
    marks as the schematic, since the rest of their deck is."""
    drawn = {cell["name"] for cell in data.get("cell", []) if "extracted" in cell}
    return {bench["name"] for bench in data.get("bench", [])
            if drawn & set([bench["cell"]] if isinstance(bench.get("cell"), str) else bench.get("cell", []))}


def read_values(path):
    """(row, corner) -> list of (value, netlist), from signoff's values.csv."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    reader = csv.reader(text.splitlines())
    if next(reader, None) != FIELDS:
        raise DatasheetError(f"{path}: the header is not {','.join(FIELDS)}")
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(FIELDS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        row, where, value, _, netlist = fields
        corner = re.match(r"[a-z]+", where)
        if not corner or corner[0] not in KNOWN_CORNERS:
            raise DatasheetError(f"{path}:{number}: no corner in '{where}'")
        try:
            number_value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: value '{value}'") from error
        if not math.isfinite(number_value) or netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: value '{value}' or netlist '{netlist}'")
        values.setdefault((row, corner[0]), []).append((number_value, netlist))
    return values


def worst(spec, values):
    """The value that comes nearest to failing: the largest under a max, the smallest under a min, and
    least and greatest where both bound the row."""
    numbers = [value for value, _ in values]
    if "max" in spec and "min" in spec:
        return (min(numbers), max(numbers))
    return max(numbers) if "max" in spec else min(numbers)


def missed(spec, value):
    low, high = value if isinstance(value, tuple) else (value, value)
    return ("min" in spec and low < spec["min"]) or ("max" in spec and high > spec["max"])


def number(value):
    if isinstance(value, tuple):
        return number(value[0]) if value[0] == value[1] else f"{number(value[0])} to {number(value[1])}"
    return f"{value:.4g}"


def limit(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g}{unit}" if spec["min"] == spec["max"] else f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "max" in spec:
        text = f"≤ {spec['max']:g}{unit}"
    else:
        text = f"≥ {spec['min']:g}{unit}"
    return text + (", stretch" if spec.get("stretch") else "")


def source(bench, netlists, extracted=False):
    if netlists == {"layout"} and bench == "charge":
        return "extracted pumps"
    where = SOURCES.get(bench, "schematic")
    if extracted or "layout" in netlists:
        where += " with the extracted pumps"
    return where


def row_table(specs, values, extracted=(), corners=CORNERS):
    lines = [f"| row | limit | {' | '.join(corners)} | bench | source |", "|---" * (len(corners) + 4) + "|"]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        cells, netlists = [], set()
        for corner in corners:
            found = values.get((spec["name"], corner))
            if not found:
                cells.append("" if corner not in spec.get("corners", corners) else "no value")
                continue
            netlists |= {netlist for _, netlist in found}
            value = worst(spec, found)
            cells.append(number(value) + (", missed" if missed(spec, value) else ""))
        where = source(bench, netlists, bench in extracted) if netlists else "no value in the run"
        lines.append(f"| {spec['name']} | {limit(spec)} | {' | '.join(cells)} | {bench} | {where} |")
    return lines


# Area estimate

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "rsil")
SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")
# A MOS device's source and drain run past its gate by about 0.35 um a side.
DIFFUSION_UM = 0.7


def subcircuits(paths):
    """name -> (instantiated model or subcircuit, its line) for every .subckt in the files."""
    found, open_circuits = {}, []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                open_circuits.append(found.setdefault(fields[1], []))
            elif fields[0].lower() == ".ends":
                open_circuits.pop()
            elif open_circuits and fields[0][0] in "Xx":
                cell = next(field for field in reversed(fields) if "=" not in field)
                open_circuits[-1].append((cell, line))
    return found


def cell_areas(liberty):
    areas, cell = {}, None
    for line in Path(liberty).read_text().splitlines():
        if match := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell = match[1]
        elif cell and (match := re.match(r"\s*area\s*:\s*([0-9.]+)", line)):
            areas.setdefault(cell, float(match[1]))
    if not areas:
        raise DatasheetError(f"{liberty}: no cell areas")
    return areas


def device_area(name, circuits, cells):
    """Sums of the devices' own areas in um2, as (capacitor bodies, everything else): gates with their
    diffusion, resistor bodies and standard cells. Wire loads count nothing, nor do the coils, which stay
    outside every block."""
    capacitors = others = 0.0
    for cell, line in circuits[name]:
        size = {key: float(value) for key, value in SIZE.findall(line)}
        if cell in DEVICE_MODELS:
            if set(size) != {"w", "l"}:
                raise DatasheetError(f"{name}: no w and l in '{line}'")
            if cell == "cap_cmim":
                capacitors += size["w"] * size["l"]
            else:
                others += size["w"] * (size["l"] + (DIFFUSION_UM if cell.startswith("sg13_lv") else 0.0))
        elif cell in cells:
            others += cells[cell]
        elif cell in circuits:
            inner = device_area(cell, circuits, cells)
            capacitors += inner[0]
            others += inner[1]
        elif cell not in ("cparasitic", "coil"):
            raise DatasheetError(f"{name}: no area for {cell}")
    return capacitors, others


def areas(signoff, flow_area):
    """Area of every block of the analog top and of CTRL: the pumps' drawn area, CTRL's from the flow,
    and for the others their capacitor bodies plus their other devices' area scaled by the drawn pumps'
    ratio of cell area to device area."""
    circuits = subcircuits(sorted((ROOT / "blocks").glob("*.sp")))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = cell_areas(kit)
    report = Path(signoff) / "pumps" / "report.json"
    try:
        drawn = json.loads(report.read_text())["figures"]["pumps.area_um2"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{report}: no pumps.area_um2 ({error})") from error
    capacitors, others = device_area("pumps", circuits, cells)
    ratio = (drawn - capacitors) / others

    counts = {}
    for cell, _ in circuits["nitka"]:
        if cell in circuits:
            counts[cell] = counts.get(cell, 0) + 1
    rows = []
    for cell, count in counts.items():
        capacitors, others = device_area(cell, circuits, cells)
        each = drawn if cell == "pumps" else capacitors + ratio * others
        where = "drawn, from LVS" if cell == "pumps" else f"estimate, capacitors and {ratio:.1f} times other devices"
        rows.append((cell if count == 1 else f"{cell} (two)", each * count, where))
    rows.append(("CTRL", flow_area, "routed, from the flow"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="folder of signoff's runs, with nitka/ and pumps/")
    parser.add_argument("run", help="the run that made the figures, for example 'CI run of 1a2b3c4'")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    text = [HEAD, "## Rows", "",
            f"Every figure comes from the {args.run} (`signoff run` on each configuration). The corners are tt "
            "(1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C), fast (ff, 1.26 V, -40 °C), and for the block benches the "
            "skewed sf (1.14 V, 125 °C) and fs (1.26 V, -40 °C). A row with mismatch "
            "samples gives the worst sample. The source names what made the figure: the schematic, the "
            "schematic with the extracted pumps, the model fitted to the blocks of the same corner in the "
            "same run, CTRL's RTL, or the routed logic. 'no value' marks a corner for which the run's values.csv holds "
            "no figure of the row; signoff/pending gives what was measured of such a row.", ""]
    for config in CONFIGS:
        print(f"reading {config}")
        values = read_values(Path(args.signoff) / config / "spec" / "values.csv")
        data = read_toml(ROOT / "signoff" / f"{config}.toml")
        text += [f"### {config}", ""] + row_table(rows_of(data), values, extracted_benches(data), corners_of(data)) + [""]

    from benches import flow

    print("estimating areas")
    text += ["## Area", "",
             "The pumps' area is the drawn cell's, from LVS, and CTRL's is the routed core's. The other blocks "
             "are not drawn: their area is an estimate, their capacitor bodies plus their other devices' own "
             "areas scaled by the ratio of the drawn pumps' area to theirs. The coils stay outside every block and are not counted.", "",
             "| block | area (µm²) | source |", "|---|---|---|"]
    for block, area, where in areas(args.signoff, flow.area_um2(ROOT / "build" / "flow")):
        text.append(f"| {block} | {area:,.0f} | {where} |")
    text += ["", "## Plots", ""] + [f"![{title}]({name})" for title, name in PLOTS] + [""]
    text += [f"This page was written by tools/datasheet.py from the {args.run}.", ""]
    Path(args.output).write_text("\n".join(text))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
