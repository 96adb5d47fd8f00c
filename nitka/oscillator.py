"""Oscillator bench deck"""

import os
from pathlib import Path

import numpy as np

from nitka import measure, spice

BAND_BITS = 5
KICK = 0.05
EN_EDGE = 1e-9

# The tank is simulated at 4 ps in every deck that holds it, because trapezoidal integration at 50
# points a cycle runs it about 0.1% slow, and a band found at another step would sit 5 MHz off.
TANK_STEP = 4e-12
SETTLE = 2.5e-9
WINDOW = 1.5e-9

FEEDS = ("mirror", "bias", "metered bias")
DRIVERS = ("inverter", "buffer")
STARTS = ("kick", "ic")
VPROP_METERS = (None, "oscillator", "wire and oscillator")
WIRES = ("vint", "vprop", "vvar")

# load the buffers as the divider and OUTDIV do
BUFFER_LOADS = """Xw_ckd ckd 0 cparasitic c=6f
XLdp ckd_load ckd {supply} {supply} sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XLdn ckd_load ckd 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
Xw_ckp ckp 0 cparasitic c=4f
XLpp ckp_load ckp {supply} {supply} sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLpn ckp_load ckp 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xw_ckn ckn 0 cparasitic c=4f
XLnp ckn_load ckn {supply} {supply} sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XLnn ckn_load ckn 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
"""


# Deck parts

def band_sources(band, vdd):
    return "\n".join(f"Vb{index} b{index} 0 {vdd * ((band >> index) & 1):g}" for index in range(BAND_BITS))


def band_alters(band, vdd):
    return [f"alter vb{index} dc={vdd * ((band >> index) & 1):g}" for index in range(BAND_BITS)]


def transient(stop, step=TANK_STEP):
    return f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"


def includes(header=None):
    """The corner's models and the listed cells, or the listed cells under another header."""
    if header is None:
        return spice.includes()
    return f".include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def feed_lines(feed, vvar, supply):
    """The node that carries the tail current, and the lines that feed it and vvar, in two parts that
    go ahead of the tuning sources and after them."""
    if feed == "mirror":
        if vvar is None:
            raise ValueError("the mirror feed needs vvar for its source")
        return "ibias", f"Vvvar vvar 0 {vvar:.4f}\n", f"""Iref {supply} ref_gate 100u
XMref ref_gate ref_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsink ibias ref_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""
    if vvar is not None:
        raise ValueError(f"the {feed} feed takes vvar from the bias block, not from a source")
    if feed == "bias":
        return "ivco", """Xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd 0 bias
XLcpp icpp icpp vdd vdd sg13_lv_pmos w=25u l=1u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XLcpi icpi icpi vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
XLout iout iout vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
""", ""
    if feed == "metered bias":
        return "ivco", """Xbias vdd ivco_meter vdd vdd vdd vcm vvar vmid vlo vhi vdd 0 bias
Vivco ivco ivco_meter 0
""", ""
    raise ValueError(f"unknown feed {feed!r}, not one of {', '.join(FEEDS)}")


def vprop_lines(vprop, meter, wire):
    """vprop's source and wire, with Vammeter ahead of the oscillator alone or of the wire too."""
    if meter not in VPROP_METERS:
        raise ValueError(f"unknown vprop meter {meter!r}")
    wired = "vprop_source" if meter == "oscillator" else "vprop"
    wire = "" if wire is None else f"Xw_vprop {wired} 0 cparasitic c={wire}\n"
    if meter is None:
        return f"Vvprop vprop 0 {vprop}\n{wire}"
    if meter == "oscillator":
        return f"Vvprop vprop_source 0 {vprop}\n{wire}Vammeter vprop_source vprop 0\n"
    return f"Vvprop vprop_source 0 {vprop}\nVammeter vprop_source vprop 0\n{wire}"


def enable_lines(driver, enable, supply):
    """en from a source through a kit inverter or a kit buffer on supply."""
    if driver == "inverter":
        return (f"Ven_drive en_drive 0 {enable}\n"
                f"XPen en en_drive {supply} {supply} sg13_lv_pmos w=2u l=0.13u ng=1"
                " as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
                "XNen en en_drive 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n")
    if driver == "buffer":
        return f"Ven en_drive 0 {enable}\nXen en en_drive {supply} 0 sg13g2_buf_2\n"
    raise ValueError(f"unknown enable driver {driver!r}, not one of {', '.join(DRIVERS)}")


def start_lines(start):
    # Kick the tank by 0.05 fC every nanosecond after enable, about its own thermal noise, so that it
    # starts from its balanced operating point as on the chip. An initial condition would leave a
    # current in the coils and ring the tank before enable.
    if start == "kick":
        return f"Ikick 0 xosc.outp PULSE(0 10u {EN_EDGE:.4e} 1p 1p 5p 1n)\n"
    if start == "ic":
        return f".ic v(xosc.outp)={KICK} v(xosc.outn)={-KICK}\n"
    raise ValueError(f"unknown start {start!r}, not one of {', '.join(STARTS)}")


# Decks

def deck(vdd, control, *, title, feed, band, vint, vprop, driver, enable, start, wires, vprop_meter,
         aux, vvar=None, header=None, supply=None):
    """The oscillator with its buffers loaded, vint and vprop from sources, and control run on it, or no
    control section where control is None.

    aux puts the buffer loads, the enable driver and the mirror's reference on a supply of their own,
    so that i(vdd) is the oscillator's alone. wires maps vint, vprop and vvar to their wire loads, and
    supply is the supply's value (vdd by default).
    """
    unknown = set(wires) - set(WIRES)
    if unknown:
        raise ValueError(f"no wire load can go on {', '.join(sorted(unknown))}")
    supply = f"{vdd}" if supply is None else supply
    rail = "aux" if aux else "vdd"
    tail, feed_head, feed_tail = feed_lines(feed, vvar, rail)
    cells = ".include sg13g2_stdcell.spice\n" if driver == "buffer" else ""
    power = f"Vdd vdd 0 {supply}\n" + (f"Vaux aux 0 {supply}\n" if aux else "")
    vvar_wire = f"Xw_vvar vvar 0 cparasitic c={wires['vvar']}\n" if "vvar" in wires else ""
    vint_wire = f"Xw_vint vint 0 cparasitic c={wires['vint']}\n" if "vint" in wires else ""
    control = "" if control is None else f""".control
set wr_singlescale
set wr_vecnames
{control}
.endc
"""
    return f"""* {title}
{includes(header)}{cells}.include models/coil.sp
.include blocks/osc.sp
.options method=trap klu
{power}{feed_head}{vvar_wire}Vvint vint 0 {vint}
{vint_wire}{vprop_lines(vprop, vprop_meter, wires.get('vprop'))}{feed_tail}{band_sources(band, vdd)}
{enable_lines(driver, enable, rail)}Xosc vint vprop b0 b1 b2 b3 b4 en {tail} vvar ckd ckp ckn vdd 0 osc
{BUFFER_LOADS.format(supply=rail)}{start_lines(start)}
{control}.end
"""


def bias_fed(vdd, levels, control, band=0, vint=0.6, vprop=None, enable=None, kick=False):
    """The oscillator fed from the bias block, whose other outputs go into diodes, with vprop at vcm and
    the oscillator enabled unless given."""
    return deck(vdd, control, title="oscillator at the corner", feed="bias", band=band, vint=vint,
                vprop=levels.vcm if vprop is None else vprop, driver="buffer",
                enable=vdd if enable is None else enable, start="kick" if kick else "ic",
                wires={"vint": "20f", "vprop": "20f"}, vprop_meter="wire and oscillator", aux=False)


# Frequency

def tank_frequency(path, start, least_swing=0.2):
    """Frequency after start, from a tank that still swings least_swing at the end, so that the
    ringing of a tank that did not start is never taken for its frequency."""
    time, wave = measure.read_wrdata(path)
    tank = wave["v(xosc.outp)"] - wave["v(xosc.outn)"]
    last = time > time[-1] - 0.5e-9
    if np.max(np.abs(tank[last])) < least_swing:
        raise measure.MeasureError(f"{Path(path).name}: the tank does not oscillate")
    return measure.frequency(time, tank, 0.0, start=start)
