# Charge pump layout

import bisect
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks/pumps.sp"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, M5, TOPVIA1, TM1 = (66, 0), (67, 0), (125, 0), (126, 0)
M3_PIN, M4_PIN = (30, 2), (50, 2)
DROPPED = {(8, 2), (5, 2), (31, 2), (63, 0)}

RAILS = ("vdd", "vss")

# Nets whose tracks are drawn to the same length wherever they share a channel: the PFD outputs
# and each switch path with its dump twin.
TWINS = [("up", "upb", "dn", "dnb"),
         ("cpp_up_gate", "cpp_updump_gate"), ("cpp_dn_gate", "cpp_dndump_gate"),
         ("cpp_dn_nand", "cpp_dndump_nand"), ("cpp_up_stack", "cpp_updump_stack"),
         ("cpp_dn_stack", "cpp_dndump_stack"),
         ("cpi_pgup", "cpi_pgdump"), ("cpi_ngdn", "cpi_ngdump"), ("cpi_ndn", "cpi_ndnb"),
         ("cpi_gupn", "cpi_gupbn"), ("cpi_gdnn", "cpi_gdnbn")]
# Nets kept well clear of their neighbours, on spines and tracks: the PFD outputs and the pump outputs
QUIET = ("up", "upb", "dn", "dnb", "vprop", "vint")
# Shared drains of the proportional pump's legs and switches. Every switch edge moves charge through
# them, so each row joins its strips on a bar of its own, and their tracks are spaced like the quiet
# nets and take the first track of their channels.
SHARED = ("cpp_sink", "cpp_source")
# Gate drives of the steering switches, spaced like the quiet nets but on spines among the rows.
# Twins switch in opposite directions, so coupling between them counts twice. Packed at the
# normal pitch, it moved the integral pump's charge balance by about 19 ps at slow.
DRIVE = ("cpp_up_gate", "cpp_updump_gate", "cpp_dn_nand", "cpp_dndump_nand", "cpp_dn_gate", "cpp_dndump_gate",
         "cpi_pgup", "cpi_pgdump", "cpi_ndn", "cpi_ndnb", "cpi_ngdn", "cpi_ngdump")
SPINE_PITCH, QUIET_PITCH, DRIVE_PITCH = 0.8, 3.0, 2.0
TRACK_WIDTH, RAIL_WIDTH, TRACK_SPACE, QUIET_SPACE = 0.26, 0.8, 0.24, 1.5
STUB = 0.22
GRID = 0.005
CUT = 0.19
UNIT_GAP = 0.4
TAP = {"n": 0.78, "p": 1.0}
TAP_GAP = 0.9

# Rows of each pump, bottom to top. A token is NAME (whole device), NAME/k (units of k fingers)
# or A,B/k (matched devices in units of k, interleaved ABAB); k followed by cc alternates AB BA.
# Row kinds: n and p are transistors (p on an n-well at vdd, pm at middle), cells are kit gates,
# res are poly resistors and cap are MIM capacitors, which are drawn over the rows above them.
# A list holds rows placed side by side; a count splits a row into that many rows.
FLOOR = {
    # The switch drivers stay on top, nearest the integral pump, with the up drivers at the left end.
    # Placed lower or further right, their longer PFD tracks moved the integral pump's charge balance
    # by 4 to 5 ps at slow.
    "cpp": [
        ("cap", "XCdump XCflt XCrep"),
        [("n", "XPsel0n XPsel1n XPsel2n XPsel3n XNsel0n XNsel1n XNsel2n XNsel3n "
               "XNoff0 XNoff1 XNoff2 XNoff3"),
         ("cells", "Xcode0 Xcode1 Xcode2 Xcode3 Xenb"),
         ("p", "XPsel0p XPsel1p XPsel2p XPsel3p XNsel0p XNsel1p XNsel2p XNsel3p "
               "XPoff0 XPoff1 XPoff2 XPoff3"),
         ("res", "XRflt XRrep")],
        [("p", "XSprep XBp1,XBp2/1 XAp1 XAp2 XBpd1,XBpm1/1 XBpd2,XBpm2/1 XBpd3,XBpm3/1 XApd1 XApm1 XApd2 XApm2"),
         ("n", "XBnd1,XBnm1/1 XBnd2,XBnm2/1 XBnd3,XBnm3/1 XAnd,XAnm/1"),
         ("n", "XBn1,XBn2/1 XAn1 XAn2 XSnrep")],
        ("p", "XPbit3/12 XPbit2/12 XPbit1/6 XPbit0/6"),
        ("n", "XNbit3/12 XNbit2/12 XNbit1/6 XNbit0/6"),
        [("p", "XSup,XSupdump/2 XPpark XPbase/12"),
         ("n", "XSdn,XSdndump/2 XNpark XNbase/12")],
        [("n", "XDup3 XDup4 XDud3 XDud4"),
         ("p", "XDup1 XDup2 XDud1 XDud2"),
         ("n", "XDdn3 XDdn4 XDdd3 XDdd4 XDdn6 XDdd6"),
         ("p", "XDdn1 XDdn2 XDdd1 XDdd2 XDdn5 XDdd5"),
         ("n", "XNrep/5 XNtail/5 XNbias/2 XBtn/5 XAtn/2"),
         ("p", "XPref/5 XPrep/5 XPtail/5 XBtp/5 XAtp/4 XPbias/2")],
    ],
    "cpi": [
        ("cap", "Xcdump Xcdbc Xcmiller"),
        [("n", "Xmngupa Xmngupb Xmngupba Xmngupbb Xmngdna Xmngdnb Xmngdnba Xmngdnbb Xmngdn2 Xmngdnb2"),
         ("p", "Xmpgupa Xmpgupb Xmpgupba Xmpgupbb Xmpgdna Xmpgdnb Xmpgdnba Xmpgdnbb Xmpgdn2 Xmpgdnb2"),
         ("n", "Xmnhbpark Xmnhbvcp Xmnhbvcn Xmnhbvcnoff Xmnnb Xmncn Xmncp Xmnbit0 Xmnbit1 Xmnbit2 Xmnbit3"),
         ("p", "Xmphbvcp Xmphbvcpoff Xmphbvcn Xmpsello Xmpselmid Xmpselhi Xmppdidle Xmppark Xmprsw"),
         ("cells", "Xipre0 Xipre1 Xihold Xgany Xinone Xgfree Xifree Xgact Xiact Xghm Xihm "
                   "Ximid Ximidb Xglo Xilo Xghi Xihi"),
         ("pm", "Xmpts1/4 Xmpts2/4 Xmppdsw/4"),
         ("p", "Xmpnb/3 Xmpcn/3 Xmpcnp/3"),
         ("res", "Xrcn Xrcp Xrdbz Xrcnp Xrcpp")],
        [("n", "Xmndn,Xmndump/2 Xmnoff/2 Xmnrsw Xmnts1/4 Xmnts2/2 Xmnpark"),
         ("n", "Xmnsink/10 Xmnref Xmnrep")],
        [("p", "Xmpup,Xmpdump/2 Xmpoff/2 Xmpdbout/2 Xmppbp/5 Xmpcp Xmpcpp Xmpracas1,Xmpracas2/1 "
               "Xmpdbcas1,Xmpdbcas2/1 Xmphbcas1,Xmphbcas2/1"),
         ("p", "Xmpdbtop1,Xmpdbtop2/4 Xmpratop1,Xmpratop2/2 Xmphbtop1,Xmphbtop2/4 "
               "Xmphben1,Xmphben2/1")],
        [("p", "Xmpsrc/10 Xmprep/4"),
         ("p", "Xmppdref/5")],
        [("n", "Xmndbin1,Xmndbin2/1cc Xmndbbot1,Xmndbbot2/1 Xmndbcas1,Xmndbcas2/1 Xmndbtail/2 "
               "Xmndbload/7"),
         ("n", "Xmnrain1,Xmnrain2/1 Xmnrabot1,Xmnrabot2/1 Xmnracas1,Xmnracas2/1 Xmnratail/2 "
               "Xmnhbin1,Xmnhbin2/1cc Xmnhbbot1,Xmnhbbot2/1 Xmnhbcas1,Xmnhbcas2/1 Xmnhbtail/4 Xmnhben")],
        ("n", "Xmnpdtail/10", 2),
        [("n", "Xmnpdbot1,Xmnpdbot2/5 Xmnnbp/5 Xmnpbp/5 Xmnpden/8"),
         ("n", "Xmnpdin1,Xmnpdin2/1cc Xmnpdsw/4 Xmnpdpark Xmnpdidle Xmnsello Xmnselmid Xmnselhi "
               "Xmncnp Xmncpp/2")],
        ("n", "Xmnpdcas1,Xmnpdcas2/10", 3),
        ("p", "Xmppden1,Xmppden2/8 Xmpref/4 Xmpbase/6 Xmpbit0/2 Xmpbit1/4 Xmpbit2/4 Xmpbit3/4"),
        ("p", "Xmppdtop1,Xmppdtop2/5", 2),
        ("p", "Xmppdcas1,Xmppdcas2/10", 3),
    ],
}


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def read_netlist():
    circuits, name = {}, None
    for line in NETLIST.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            circuits[name] = {"ports": words[2:], "devices": {}}
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            circuits[name]["devices"][words[0]] = {"nets": nodes[:-1], "model": nodes[-1], "params": params}
    return circuits


def net_map(circuits, pump):
    parent = circuits["pumps"]
    instance = next(device for device in parent["devices"].values() if device["model"] == pump)
    ports = dict(zip(circuits[pump]["ports"], instance["nets"]))
    return lambda net: ports.get(net, f"{pump}_{net}")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def place(cell, name, x, y):
    cell.add(gdstk.Reference(name, (snap(x), snap(y))))


def cut(cell, layer, x, y, size=CUT):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Kit:
    """PCell variants drawn by KLayout and the kit's gates, as gdstk cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.wanted = {}

    def request(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.wanted:
            self.wanted[key] = f"{name}_{len(self.wanted)}"
        return self.wanted[key]

    def build(self, library):
        for (name, params), cell_name in self.wanted.items():
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            static = self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
            static.name = cell_name
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcells.gds"
            self.layout.write(str(path))
            drawn = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        for cell_name in self.wanted.values():
            cell = drawn[cell_name]
            cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) in DROPPED])
            cell.remove(*cell.labels)
            library.add(cell)
        gates = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells}
        for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"):
            library.add(gates[name])


def microns(value):
    return f"{round(value, 4):g}u"


# Gate pins of the kit cells: (x, y) of the via on each pin, inputs first, output last
GATE_PINS = {
    "sg13g2_inv_1": [(0.47, 1.685), (0.97, 2.5)],
    "sg13g2_nand2_1": [(1.435, 1.685), (0.475, 1.685), (0.96, 2.5)],
    "sg13g2_nor2_1": [(0.515, 1.685), (1.41, 1.685), (1.41, 2.7)],
}
GATE_WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92}
GATE_HEIGHT = 3.78


class Row:
    """One row of devices: its own shapes, with pins that reach the channels below and above."""

    def __init__(self, kind):
        self.kind = kind
        self.cell = gdstk.Cell("row")
        self.up, self.down = [], []
        self.down_m4 = []
        self.bottom = self.top = self.width = 0.0


def expand(token, devices):
    names, _, size = token.partition("/")
    centroid = size.endswith("cc")
    size = size.removesuffix("cc")
    groups = []
    for name in names.split(","):
        params = devices[name]["params"]
        fingers, copies = int(params.get("ng", 1)), int(params.get("m", 1))
        step = int(size) if size else fingers
        pieces = []
        for _ in range(copies):
            for left in range(fingers, 0, -step):
                pieces.append((name, min(step, left)))
        groups.append(pieces)
    order = []
    for at, group in enumerate(zip(*groups)):
        order += reversed(group) if centroid and at % 2 else group
    shortest = min(len(group) for group in groups)
    for group in groups:
        order += group[shortest:]
    return order


def ring(cell, kit, polarity, x0, y0, x1, y1):
    """A ring of tap cells: substrate ties for n, well ties for p, on Metal1 all round."""
    name, tap = ("ptap1", TAP["n"]) if polarity == "n" else ("ntap1", TAP["p"])
    horizontal = kit.request(name, w=microns(x1 - x0), l=microns(tap))
    vertical = kit.request(name, w=microns(tap), l=microns(y1 - y0 - 2 * tap - 0.6))
    place(cell, horizontal, x0, y0)
    place(cell, horizontal, x0, y1 - tap)
    for x in (x0, x1 - tap):
        place(cell, vertical, x, y0 + tap + 0.3)

        # close the corners, whose contacts would otherwise sit too close
        for y in (y0 + tap, y1 - tap - 0.3):
            box(cell, ACTIV, x, y, x + tap, y + 0.3)
            if polarity == "n":
                box(cell, PSD, x - 0.03, y, x + tap + 0.03, y + 0.3)
        box(cell, M1, x + 0.08, y0 + 0.08, x + tap - 0.08, y1 - 0.08)


def transistor_rows(kind, text, count, devices, rename, kit):
    units = []
    for token in text.split():
        units += expand(token, devices)
    per_row = -(-len(units) // count)
    return [transistor_row(kind, units[at:at + per_row], devices, rename, kit)
            for at in range(0, len(units), per_row)]


def transistor_row(kind, units, devices, rename, kit):
    polarity = "n" if kind == "n" else "p"
    rail = "vss" if polarity == "n" else "vdd"
    body = rename("middle") if kind == "pm" else rail
    model = "nmos" if polarity == "n" else "pmos"
    row = Row(kind)
    tap = TAP[polarity]

    # size each unit
    placed = []
    for name, fingers in units:
        params = devices[name]["params"]
        width = number(params["w"]) / int(params.get("ng", 1))
        length = number(params["l"])
        placed.append((name, fingers, width, length))
    first, last = placed[0], placed[-1]
    placed = [(None, 1, first[2], first[3])] + placed + [(None, 1, last[2], last[3])]
    height = max(unit[2] for unit in placed)

    # place units left to right
    x = TAP_GAP + tap
    shared = {}
    for name, fingers, width, length in placed:
        key = kit.request(model, w=microns(width * fingers), l=microns(length), ng=fingers)
        place(row.cell, key, x, 0)
        pitch = length + 0.38
        nets = devices[name]["nets"] if name else [body, body, body, body]
        drain, gate, source = (rename(n) if name else n for n in nets[:3])
        strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        centers = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        contacts = [x + 0.15 + pitch / 2 + k * pitch for k in range(fingers)]
        middle = (contacts[0] + contacts[-1]) / 2
        bar_left, bar_right = min(contacts[0] - 0.13, middle - 0.25), max(contacts[-1] + 0.13, middle + 0.25)

        # gate strap under the channel
        box(row.cell, POLY, min(x + 0.34, contacts[0] - 0.15), -0.60,
            max(x + 0.34 + length + (fingers - 1) * pitch, contacts[-1] + 0.15), -0.18)
        for center in contacts:
            cut(row.cell, CONT, center, -0.39, 0.16)
        box(row.cell, M1, bar_left, -0.52, bar_right, -0.26)

        if name is None:
            # tie a dummy to the ring
            box(row.cell, M1, middle - 0.15, -1.1 - tap / 2, middle + 0.15, -0.26)
            for center in centers:
                box(row.cell, M1, center - 0.08, width - 0.3, center + 0.08, height + TAP_GAP + tap / 2)
        else:
            cut(row.cell, VIA1, middle, -0.39)
            row.down.append((middle, -0.39, gate))
            for center, net in zip(centers, strips):
                # Tie a drive device's rail source to the ring, so that no rail stub runs beside its drain.
                # Drivers carry only gate charge, so the ring's resistance does not matter here.
                if drain in DRIVE and net == body == rail:
                    box(row.cell, M1, center - 0.08, width - 0.3, center + 0.08, height + TAP_GAP + tap / 2)
                    continue
                box(row.cell, M1, center - 0.105, width - 0.29, center + 0.105, width)
                cut(row.cell, VIA1, center, width - 0.145)
                if net in SHARED:
                    shared.setdefault(net, []).append((center, width - 0.145))
                    continue
                row.up.append((center, width - 0.145, net))
        x = snap(x + fingers * pitch + 0.3 + UNIT_GAP)
    x += TAP_GAP - UNIT_GAP

    # Join a shared drain's strips on a Metal3 bar over the row, which one stub takes to the channel.
    # A stub from every strip made that node several times larger than its junctions.
    for net, vias in shared.items():
        level = min(y for _, y in vias)
        for center, y in vias:
            box(row.cell, M2, center - 0.13, min(level, y) - 0.28, center + 0.13, max(level, y) + 0.28)
            cut(row.cell, VIA2, center, level)
        box(row.cell, M3, vias[0][0] - 0.2, level - 0.145, vias[-1][0] + 0.2, level + 0.145)
        middle = (vias[0][0] + vias[-1][0]) / 2
        center, y = min(vias, key=lambda via: abs(via[0] - middle))
        row.up.append((center, y, net))

    # one implant over every PMOS unit, so that the gaps between units never leave slivers
    if polarity == "p":
        box(row.cell, PSD, TAP_GAP + tap - 0.18, -0.30, x - TAP_GAP + 0.18, height + 0.30)

    # guard ring around the row
    bottom, top = -1.1 - tap, height + TAP_GAP
    right = x
    ring(row.cell, kit, polarity, 0, bottom, right + tap, top + tap)
    for left in (0, right):
        cut(row.cell, VIA1, left + tap / 2, top + tap / 2)
        row.up.append((left + tap / 2, top + tap / 2, body))
    margin = 0.31 if polarity == "p" else 0.0
    if polarity == "p":
        box(row.cell, NWELL, -margin, bottom - margin, right + tap + margin, top + tap + margin)
    row.bottom, row.top, row.width = bottom - margin, top + tap + margin, right + tap
    return row


def gate_row(text, devices, rename, kit):
    row = Row("cells")
    x = 1.2
    for name in text.split():
        device = devices[name]
        model = device["model"]
        place(row.cell, model, x, 0)
        pins = GATE_PINS[model]
        nets = [rename(net) for net in device["nets"]]
        output, inputs = nets[0], nets[1:len(pins)]
        for (px, py), net in zip(pins[:-1], inputs):
            cut(row.cell, VIA1, x + px, py)
            row.down.append((x + px, py, net))
        px, py = pins[-1]
        cut(row.cell, VIA1, x + px, py)
        row.up.append((x + px, py, output))
        x += GATE_WIDTH[model]

    # extend the rails for their vias
    for y, net, pins in ((0.0, "vss", row.down), (GATE_HEIGHT, "vdd", row.up)):
        box(row.cell, M1, 0, y - 0.22, 1.2, y + 0.22)
        box(row.cell, M1, x, y - 0.22, x + 1.2, y + 0.22)
        for at in (0.6, x + 0.6):
            cut(row.cell, VIA1, at, y)
            pins.append((at, y, net))
    row.bottom, row.top, row.width = -0.24, GATE_HEIGHT + 0.4, x + 1.2
    return row


def resistor_row(text, devices, rename, kit):
    row = Row("res")
    x, pitch, height = 0.7, 1.6, 0.0
    for name in text.split():
        device = devices[name]
        length = number(device["params"]["l"])
        count = next(n for n in range(max(1, round(length / 11)), 1000)
                     if abs(length / n / GRID - round(length / n / GRID)) < 1e-6)
        piece = length / count
        key = kit.request("rppd", w="0.5u", l=microns(piece), b=0, ps="0.18u")
        ends = [rename(net) for net in device["nets"][:2]]
        height = max(height, piece)
        for k in range(count):
            place(row.cell, key, x + k * pitch, 0)
        heads = {"down": -0.28, "up": piece + 0.28}

        # join the pieces in series, alternately at the top and the bottom
        for k in range(count - 1):
            y = heads["up"] if k % 2 == 0 else heads["down"]
            box(row.cell, M1, x + k * pitch + 0.02, y - 0.15, x + (k + 1) * pitch + 0.48, y + 0.15)
        last = "up" if count % 2 == 1 else "down"
        for k, side, net in ((0, "down", ends[0]), (count - 1, last, ends[1])):
            px, py = x + k * pitch + 0.25, heads[side]
            cut(row.cell, VIA1, px, py)
            (row.down if side == "down" else row.up).append((px, py, net))
        x += count * pitch + 1.0
    row.bottom, row.top, row.width = -0.7, height + 0.7, x
    return row


def capacitor_row(text, devices, rename, kit):
    row = Row("cap")
    x = 0.6
    for name in text.split():
        device = devices[name]
        side = snap(number(device["params"]["w"]))
        key = kit.request("cmim", w=microns(side), l=microns(side))
        top_net, bottom_net = (rename(net) for net in device["nets"][:2])
        place(row.cell, key, x, 4.0)

        # bottom plate tab to a via down to Metal4
        box(row.cell, M5, x, 4.0 - 0.6, x + 1.2, 0.3)
        cut(row.cell, VIA4, x + 0.6, 0.7)
        box(row.cell, M4, x + 0.45, 0.45, x + 0.75, 0.95)
        row.down_m4.append((x + 0.6, 0.7, bottom_net))

        # top plate lead to TopVia1 over an island of Metal5
        # Magic's GDS input regrows TopVia1 from a 10 nm core, so the lead lands on a 2 x 2 array.
        lead = x + side - 2.6
        box(row.cell, TM1, lead, 6.0, lead + 2.6, -0.2)
        box(row.cell, M5, lead + 0.57, 0.57, lead + 2.03, 2.03)
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                cut(row.cell, TOPVIA1, lead + 1.3 + dx, 1.3 + dy, 0.42)
        cut(row.cell, VIA4, lead + 1.0, 1.0)
        box(row.cell, M4, lead + 0.85, 0.75, lead + 1.15, 1.25)
        row.down_m4.append((lead + 1.0, 1.0, top_net))
        row.top = max(row.top, 4.0 + side + 0.6)
        x += side + 3.0
    row.width = x
    return row


def side_by_side(parts):
    row = Row("level")
    x = 0.0
    for part in parts:
        place(row.cell, part.cell, x, 0)
        for pins, more in ((row.up, part.up), (row.down, part.down), (row.down_m4, part.down_m4)):
            pins += [(x + px, py, net) for px, py, net in more]
        x = snap(x + part.width + 3.0)
    row.parts = parts
    row.bottom, row.top, row.width = min(p.bottom for p in parts), max(p.top for p in parts), x - 3.0
    return row


def build_rows(pump, circuits, kit):
    devices = circuits[pump]["devices"]
    rename = net_map(circuits, pump)

    def one(kind, text, count=1):
        if kind in ("n", "p", "pm"):
            return transistor_rows(kind, text, count, devices, rename, kit)
        maker = {"cells": gate_row, "res": resistor_row, "cap": capacitor_row}[kind]
        return [maker(text, devices, rename, kit)]

    rows, entries = [], []
    for entry in FLOOR[pump]:
        if isinstance(entry, list):
            rows.append(side_by_side([row for part in entry for row in one(*part)]))
            entries += entry
        else:
            rows += one(*entry)
            entries.append(entry)

    # check that every device is placed once
    placed = []
    for _, text, *_ in entries:
        placed += [name for token in text.split() for name in token.partition("/")[0].split(",")]
    missing = sorted(set(devices) - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(devices))
    if missing or doubled or unknown:
        sys.exit(f"{pump}: floor plan misses {missing}, repeats {doubled}, names unknown {unknown}")
    print(f"{pump}: {len(devices)} devices placed in {len(rows)} rows")
    return rows


class Channel:
    """Horizontal Metal3 tracks, bottom to top. Nets whose spans leave room share a track."""

    def __init__(self, groups, y, spans):
        self.tracks, self.y, self.spans, self.stubs, self.landed = {}, y, spans, [], {}
        at = y + 0.5
        for nets, packed in groups:
            lanes = []
            for net in nets:
                low, high = spans[net]
                lane = None
                if packed and net not in QUIET and net not in RAILS:
                    lane = next((lane for lane in lanes if lane["packed"] and lane["end"] < low - 1.0), None)
                if lane is None:
                    lane = {"nets": [], "end": None, "packed": packed and net not in QUIET and net not in RAILS}
                    lanes.append(lane)
                lane["nets"].append(net)
                lane["end"] = high
            for lane in lanes:
                width = max(RAIL_WIDTH if net in RAILS else TRACK_WIDTH for net in lane["nets"])
                space = max(QUIET_SPACE if net in QUIET + DRIVE + SHARED else TRACK_SPACE for net in lane["nets"])
                # keep a shared drain on the first track close to the row below
                if self.tracks or not set(lane["nets"]) & set(SHARED):
                    at += space - TRACK_SPACE
                for net in lane["nets"]:
                    self.tracks[net] = (snap(at + width / 2), width)
                at += width + space
        self.height = snap(max(at - y + 0.2, 1.2))
        self.left = {net: None for net in self.tracks}
        self.right = dict(self.left)

    def reach(self, net, x):
        left, right = self.left[net], self.right[net]
        self.left[net] = x if left is None else min(left, x)
        self.right[net] = x if right is None else max(right, x)


def quiet_last(nets):
    return sorted(nets, key=lambda net: (net not in QUIET, net))


def spans_of(pins, spined):
    """The x extent of each net's track: its stubs, the spine region for joined nets, and twins alike."""
    spans = {}
    for x, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, spined.get(net, x)), max(high, x, spined.get(net, x)))
    for group in TWINS:
        present = [net for net in group if net in spans]
        if present:
            low, high = min(spans[n][0] for n in present), max(spans[n][1] for n in present)
            spans.update({net: (low, high) for net in present})
    return spans


def by_start(nets, spans):
    """Nets in order of their tracks' left ends, the shared drains first."""
    return sorted(nets, key=lambda net: (net not in SHARED, spans[net][0], net))


def track_order(rising, falling):
    """Nets of a channel between two rows, as (reached from below, from both sides, from above),
    or None where no order serves.

    Nets reached only from below take the lowest tracks and those reached only from above the
    highest, so that their stubs never meet. A net reached from both sides whose rising stub
    lies beside another such net's falling stub must sit under that net."""
    up = {net for _, net in rising}
    down = {net for _, net in falling}
    shared = up & down
    over = {net: set() for net in shared}
    falls = sorted((x, net) for x, net in falling if net in shared)
    places = [x for x, _ in falls]
    for x, net in rising:
        if net in shared:
            for at in range(bisect.bisect_left(places, x - 0.45), bisect.bisect_right(places, x + 0.45)):
                if falls[at][1] != net:
                    over[net].add(falls[at][1])
    under = {net: 0 for net in shared}
    for above in over.values():
        for net in above:
            under[net] += 1
    ready, middle = sorted(net for net in shared if under[net] == 0), []
    while ready:
        net = ready.pop(0)
        middle.append(net)
        for above in sorted(over[net]):
            under[above] -= 1
            if under[above] == 0:
                ready = sorted(ready + [above])
    if len(middle) < len(shared):
        return None
    return up - shared, middle, down - shared


def stack(top, pumps, left, spined):
    """Place the rows of each pump upward, with channels of tracks between them.

    One channel serves the row under it and the row over it where their stubs allow it."""
    channels, rings, y = [], [], 2.0
    x0 = snap(left)

    def wire(channel, groups):
        for group, layer, (ox, oy) in groups:
            for px, py, net in group:
                x, y0 = ox + px, oy + py
                track, _ = channel.tracks[net]
                reach = 0.145 if track > y0 else -0.145
                box(top, layer, x - STUB / 2, y0 - reach, x + STUB / 2, track + reach)
                cut(top, VIA2 if layer == M2 else VIA3, x, track)
                channel.reach(net, x)
                if layer == M4:
                    channel.stubs.append(x)
                    continue

                # bridge a stub from the other side that lands beside this one, which would leave an M2 notch
                for other in channel.landed.get(net, []):
                    if abs(other - x) < 0.45:
                        box(top, M2, min(x, other) - STUB / 2, track - 0.145, max(x, other) + STUB / 2, track + 0.145)
                channel.landed.setdefault(net, []).append(x)

    def spans(*groups):
        return spans_of([(x0 + px, net) for group in groups for px, _, net in group], spined)

    def close(row, origin, y):
        extent = spans(row.up)
        channel = Channel([(by_start(extent, extent), True)], y, extent)
        wire(channel, [(row.up, M2, origin)])
        channels.append(channel)
        return y + channel.height

    for pump, rows in pumps:
        bottom = y
        y += 3.0
        overlay, below = None, None
        for index, row in enumerate(rows):
            row.cell.name = f"{pump}_row{index}"
            for at, part in enumerate(getattr(row, "parts", [])):
                part.cell.name = f"{pump}_row{index}_{at}"
            if row.kind == "cap":
                overlay = row
                continue

            # share a channel with the row below, or close that row's own first
            order = None
            if below:
                order = track_order([(x0 + px, net) for px, _, net in below[0].up],
                                    [(x0 + px, net) for px, _, net in row.down])
                if order is None:
                    y = close(*below, y)
            capacitors = overlay.down_m4 if overlay else []
            extent = spans(row.down, row.down_m4, capacitors, below[0].up if order else [])
            if order:
                rising, middle, _ = order
                layers = [(by_start(rising, extent), True), (middle, False),
                          (by_start(set(extent) - rising - set(middle), extent), True)]
            else:
                layers = [(by_start(extent, extent), True)]
            channel = Channel(layers, y, extent)
            cap_origin = (x0, snap(y - 0.35))
            if overlay:
                # the capacitors lie over the rows above, on Metal5 and TopMetal1 only
                place(top, overlay.cell, *cap_origin)
                overlay = None
            y += channel.height
            origin = (x0, snap(y - row.bottom))
            y = snap(y + row.top - row.bottom)
            top.add(gdstk.Reference(row.cell, origin))
            groups = [(row.down, M2, origin), (row.down_m4, M4, origin), (capacitors, M4, cap_origin)]
            if order:
                groups.append((below[0].up, M2, below[1]))
            wire(channel, groups)
            channels.append(channel)
            below = (row, origin)

        y = close(*below, y)
        y += 3.0
        rings.append((pump, bottom, y, left + max(row.width for row in rows)))
        y += 4.0
    return channels, rings


def spines(channels, ports, left):
    """Choose where each net's tracks are joined by a vertical Metal4 spine: {net: x}.

    The rails and the quiet nets run left of the rows, well apart. Every other spine stands among
    the rows near its net's stubs, clear of other spines and of the capacitor stubs."""
    where = {}
    for index, channel in enumerate(channels):
        for net in channel.tracks:
            where.setdefault(net, []).append(index)
    places, x = {}, 1.0
    for net in RAILS:
        places[net] = x + 1.0
        x += 3.0
    for net in sorted(where):
        if net in QUIET and (len(where[net]) > 1 or net in ports):
            places[net] = x + QUIET_PITCH / 2
            x += QUIET_PITCH
    width = x + 1.0

    taken = [(stub, index, index, None) for index, channel in enumerate(channels) for stub in channel.stubs]
    local = [net for net in where if len(where[net]) > 1 and net not in places]
    for net in sorted(local, key=lambda net: (where[net][0] - where[net][-1], net)):
        low, high = where[net][0], where[net][-1]
        spans = [channels[index].spans[net] for index in where[net]]
        start, end = min(span[0] for span in spans), max(span[1] for span in spans)
        inner = (max(span[0] for span in spans) + min(span[1] for span in spans)) / 2

        def cost(x):
            return (sum(max(0.0, span[0] - x) + max(0.0, x - span[1]) for span in spans), abs(x - inner))

        steps = int((end - start + 10.0) / 0.4) + 1
        for x in sorted((snap(start - 5.0 + 0.4 * k) for k in range(steps)), key=cost):
            if x > left and all(abs(x - other) >= (DRIVE_PITCH if {net, owner} & set(DRIVE) else SPINE_PITCH)
                                or high < first or low > last for other, first, last, owner in taken):
                break
        else:
            sys.exit(f"no room for the spine of {net}")
        places[net] = x
        taken.append((x, low, high, net))
    return places, width


def draw_spines(top, channels, places):
    for net, x in places.items():
        width = 2.0 if net in RAILS else 0.3
        tracks = [channel.tracks[net][0] for channel in channels if net in channel.tracks]
        box(top, M4, x - width / 2, min(tracks) - 0.3, x + width / 2, max(tracks) + 0.3)
        for channel in channels:
            if net not in channel.tracks:
                continue
            track, _ = channel.tracks[net]
            for offset in ((-0.6, 0.0, 0.6) if net in RAILS else (0.0,)):
                cut(top, VIA3, x + offset, track)
            channel.reach(net, x - width / 2)
            channel.reach(net, x + width / 2)


def draw_tracks(top, channels):
    for channel in channels:
        for group in TWINS:
            shared = [net for net in group if net in channel.tracks]
            left = min(channel.left[net] for net in shared) if shared else 0
            right = max(channel.right[net] for net in shared) if shared else 0
            for net in shared:
                channel.left[net], channel.right[net] = left, right
        for net, (track, width) in channel.tracks.items():
            box(top, M3, channel.left[net] - 0.2, track - width / 2, channel.right[net] + 0.2, track + width / 2)


def outer_rings(top, kit, rings, left, channels):
    """A ring of substrate ties at vss around each pump, tied to every vss track it passes under."""
    tap = TAP["n"]
    for pump, bottom, ceiling, right in rings:
        x0, x1 = left - 2.0 - tap, right + 2.0
        ring(top, kit, "n", x0, bottom, x1 + tap, ceiling + tap)
        for channel in channels:
            if "vss" in channel.tracks and bottom < channel.y < ceiling:
                track, _ = channel.tracks["vss"]
                for y in (track - 0.25, track + 0.25):
                    cut(top, VIA1, x0 + tap / 2, y)
                    cut(top, VIA2, x0 + tap / 2, y)
                box(top, M2, x0 + tap / 2 - 0.15, track - 0.45, x0 + tap / 2 + 0.15, track + 0.45)
                channel.reach("vss", x0)
        print(f"{pump}: guard ring from y = {bottom:.1f} to {ceiling + tap:.1f} um")


def label_ports(top, ports, places, channels):
    for net in ports:
        if net in places:
            x = places[net]
            y = min(channel.tracks[net][0] for channel in channels if net in channel.tracks)
            pin = M4_PIN
        else:
            channel = next(channel for channel in channels if net in channel.tracks)
            x, y = channel.left[net] + 0.3, channel.tracks[net][0]
            pin = M3_PIN
        box(top, pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/pumps.gds"
    circuits = read_netlist()
    ports = circuits["pumps"]["ports"]
    kit = Kit()
    pumps = [(pump, build_rows(pump, circuits, kit)) for pump in ("cpp", "cpi")]

    # find the width of the spines left of the rows, then their places, from trial placements
    channels, _ = stack(gdstk.Cell("trial"), pumps, 0.0, {})
    _, width = spines(channels, ports, 0.0)
    left = snap(width + 4.0)
    channels, _ = stack(gdstk.Cell("trial"), pumps, left, {})
    places, _ = spines(channels, ports, left)

    library = gdstk.Library("pumps", unit=1e-6, precision=1e-9)
    top = library.new_cell("pumps")
    channels, rings = stack(top, pumps, left, places)
    print(f"stacked rows in {len(channels)} channels, {len(places)} spines")
    draw_spines(top, channels, places)
    outer_rings(top, kit, rings, left, channels)
    draw_tracks(top, channels)
    label_ports(top, ports, places, channels)
    print(f"wired {sum(len(channel.tracks) for channel in channels)} tracks")

    for _, rows in pumps:
        for row in rows:
            library.add(row.cell, *(part.cell for part in getattr(row, "parts", [])))
    kit.build(library)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {output} ({x1 - x0:.1f} x {y1 - y0:.1f} um)")


if __name__ == "__main__":
    main()
