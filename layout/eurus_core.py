"""Layout of eurus_core

Draws the core (ea_n, ea_p, replica and output) as rows of identical unit fingers, each unit one
kit PCell with its own gate contact, and routes every net on fixed tracks: gates on Metal2 above
each row, sources and drains on Metal2 below it, and one Metal3 spine per net beside the rows. The
MIM capacitors stand in a column beside the spine and reach it on Metal4. Device sizes are read from
the core's schematic, so that the layout cannot drift from it. Nothing is extracted or checked here.

    python3 layout/eurus_core.py [--out build/layout/eurus_core.gds]
"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SCHEMATIC = ["eurus_core", "eurus_ea_n", "eurus_ea_p", "eurus_replica", "eurus_output"]

# placement and routing parameters (um)
UNIT_GAP = 0.30        # active to active between units
TAP_GAP = 0.60         # unit to tap
GROUP_GAP = 3.00       # between n-wells of different nets
TRACK_WIDTH = 0.31
POWER_WIDTH = 0.80
TRACK_SPACE = 0.30
CHANNEL_MARGIN = 0.60  # active edge to the first track
ROW_SPACE = 1.60
SPINE_PITCH = 0.75
SPINE_MARGIN = 2.0
TAP_EVERY = 14.0       # longest run of units between taps
MIM_GAP = 4.0
POWER_NETS = {"VDD", "VSS", "VDDO", "VSSO", "OUT"}


# layers from the kit's layer properties
def read_layers():
    text = (KIT / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    layers = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.match(r"(\d+)/(\d+)", source)
        if match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


LAYERS = read_layers()


def layer(name):
    return LAYERS[name]


# schematic devices
@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"([-+0-9.e]+)([a-z]?)", text.lower())
    number = float(match.group(1))
    return number * scale.get(match.group(2), 1.0) if match.group(2) else number


def read_subcircuits():
    subcircuits = {}
    for cell in SCHEMATIC:
        current = None
        for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], {"ports": words[2:], "lines": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, cell="eurus_core", prefix="", mapping=None):
    mapping = mapping or {port.lower(): port for port in subcircuits[cell]["ports"]}
    devices = []

    # SPICE names are not case sensitive
    def net(name):
        return mapping.get(name.lower(), prefix + name)

    for words in subcircuits[cell]["lines"]:
        name = words[0]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        nodes = nodes[:-1]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            inner = {port.lower(): net(node) for port, node in zip(ports, nodes)}
            devices += flatten(subcircuits, model, prefix + name.lower() + ".", inner)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append(Device(prefix + name, model[-4:], dict(zip("dgsb", map(net, nodes))),
                                  value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6,
                                  int(parameters.get("ng", 1))))
        elif model == "rppd":
            devices.append(Device(prefix + name, "rppd", {"plus": net(nodes[0]), "minus": net(nodes[1])},
                                  value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6))
        elif model == "cap_cmim":
            devices.append(Device(prefix + name, "cmim", {"top": net(nodes[0]), "bottom": net(nodes[1])},
                                  value(parameters["w"]) * 1e6, value(parameters["l"]) * 1e6))
        elif name[0].upper() == "C":
            raise SystemExit(f"error: {prefix}{name} is an ideal capacitor, which a drawn core cannot hold")
        else:
            raise SystemExit(f"error: {prefix}{name}: model {model} is not drawn here")
    return devices


# placement table, keyed by the schematic's instance names
DUMMY = "dummy"
TAP = "tap"


def abba(first, second, count):
    order = []
    for index in range(count // 2):
        order += [first, second, second, first] if index % 2 == 0 else [second, first, first, second]
    return order


def spread(main, count, others):
    """Place the other units evenly among count units of main."""
    order = [main] * count
    step = (count + len(others)) / (len(others) + 1)
    for index, other in enumerate(others):
        order.insert(round(step * (index + 1)), other)
    return order


def repeat(name, count):
    return [name] * count


# each row: kind, then groups of (well net, units); a matched group gets dummies at both ends
ROWS = [
    ("nmos", [(None, [DUMMY] + spread("xout.XMn", 15, ["xean.XMda", "xrep.Xdiode", "xeap.XMda", "xeap.XMfold",
                                                        "xeap.XMsl", "xeap.XMst", "xeap.XMcas", "xrep.Xreplica",
                                                        "xean.XMdb", "xeap.XMdb"]) + [DUMMY])]),
    ("nmos", [(None, [DUMMY] + abba("xean.XMsa", "xean.XMsb", 2) + abba("xeap.XMsa", "xeap.XMsb", 2)
               + ["xrep.Xsink", "xrep.Xsink", DUMMY]),
              (None, [DUMMY, "xrep.Xmirror_in", "xrep.Xmirror_out", DUMMY]),
              (None, ["xout.XMclamp_gn", "xrep.XMclamp_vsn"])]),
    ("pmos", [("VDD", [DUMMY] + spread("xout.XMp", 38, ["xeap.XMdp", "xeap.XMdp"]) + [DUMMY, "xout.XMclamp_gp"])]),
    ("pmos", [("EAN_COMMON", [DUMMY] + abba("xean.XMpa", "xean.XMpb", 24) + [DUMMY]),
              ("REP_COMMON", [DUMMY] + repeat("xrep.Xpair", 24) + [DUMMY])]),
    ("pmos", [("EAP_COMMON", [DUMMY] + abba("xeap.XMpa", "xeap.XMpb", 24) + [DUMMY]),
              ("xrep.copy_source", [DUMMY] + repeat("xrep.Xcopy_pair", 4) + [DUMMY])]),
    ("pmos", [("xrep.loop_common", [DUMMY] + abba("xrep.Xloop_ref", "xrep.Xloop_sense", 20) + [DUMMY])]),
    ("pmos", [("VDD", [DUMMY] + repeat("xean.XMtail", 48) + [DUMMY])]),
    ("pmos", [("VDD", [DUMMY] + repeat("xeap.XMtail", 48) + [DUMMY])]),
    ("pmos", [("VDD", [DUMMY] + repeat("xrep.Xtail", 24) + repeat("xrep.Xloop_tail", 20)
               + repeat("xrep.Xcopy_tail", 2) + ["xeap.XMbias", DUMMY])]),
    ("rppd", [(None, ["xrep.Xnulling"] + ["xrep.Xcopy_load"] * 20)]),
]
COPY_LOAD_SEGMENTS = 20


# kit cells, made by the kit's PCells in KLayout's Python
PCELL_SCRIPT = """
import sys, json
kit = sys.argv[1]
sys.path += [kit + '/libs.tech/klayout/python', kit + '/libs.tech/klayout/python/pycell4klayout-api/source/python']
import klayout.db as db
import sg13g2_pycell_lib
for name, cell, parameters in json.loads(sys.argv[2]):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    variant = layout.create_cell(cell, 'SG13_dev', parameters)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(sys.argv[3] + '/' + name + '.gds', options)
    print('made', name, flush=True)
"""


def make_pcells(requests, folder):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

    # Give the PCells a temporary folder of this build's own
    # The kit's library writes and deletes fixed file names in TMPDIR, so two builds at once
    # (two layout faults in one sign-off run) would delete each other's files.
    scratch = folder / "pcell_tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch), TMP=str(scratch), TEMP=str(scratch))
    result = subprocess.run([python, "-c", PCELL_SCRIPT, str(KIT), json.dumps(requests), str(folder)],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise SystemExit(f"error: the kit's PCells failed:\n{result.stderr}")
    cells = {}
    for name, _, _ in requests:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cell = [c for c in library.top_level() if c.name == name][0]
        cell.name = name
        # The row's own n-well holds each n-tap, so the PCell's buried layer goes, because it breaks NBL.a.
        if name.startswith("ntap1"):
            buried = layer("nBuLay.drawing")
            cell.filter([buried], remove=True)
        cells[name] = cell
    return cells


def fmt(number):
    return f"{number:.3f}".rstrip("0").rstrip(".") + "u"


# drawing helpers
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, name, x0, y0, x1, y1):
        number, datatype = layer(name)
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=number, datatype=datatype))

    def via(self, below, cut, above, x, y, size=0.19, pad=0.31):
        half, edge = size / 2, pad / 2
        self.box(below, x - edge, y - edge, x + edge, y + edge)
        self.box(cut, x - half, y - half, x + half, y + half)
        self.box(above, x - edge, y - edge, x + edge, y + edge)

    def via1(self, x, y):
        self.via("Metal1.drawing", "Via1.drawing", "Metal2.drawing", x, y)

    def via2(self, x, y):
        self.via("Metal2.drawing", "Via2.drawing", "Metal3.drawing", x, y)

    def via3(self, x, y):
        self.via("Metal3.drawing", "Via3.drawing", "Metal4.drawing", x, y)

    def via4(self, x, y):
        self.via("Metal4.drawing", "Via4.drawing", "Metal5.drawing", x, y)

    def label(self, name, text, x, y):
        number, _ = layer(name)
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))


@dataclass
class Unit:
    device: str
    kind: str
    width: float
    length: float
    nets: dict
    x: float = 0.0
    cell: str = ""


@dataclass
class Track:
    net: str
    y: float
    width: float
    x0: float = 1e9
    x1: float = -1e9


@dataclass
class Row:
    kind: str
    units: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    bottom: dict = field(default_factory=dict)
    top: dict = field(default_factory=dict)
    y: float = 0.0
    height: float = 0.0


def track_width(net):
    return POWER_WIDTH if net in POWER_NETS else TRACK_WIDTH


def stack_tracks(nets, start, direction):
    tracks = {}
    edge = start
    for net in nets:
        width = track_width(net)
        centre = edge + direction * width / 2
        tracks[net] = Track(net, centre, width)
        edge = centre + direction * (width / 2 + TRACK_SPACE)
    return tracks, edge


def unit_width(kind, length):
    return 0.68 + length if kind in ("nmos", "pmos") else 1.0


def build_rows(devices):
    by_name = {device.name: device for device in devices}
    used = {}
    rows = []
    for kind, groups in ROWS:
        row = Row(kind)
        x = 0.0
        for well, names in groups:
            if row.units:
                x += GROUP_GAP
            start = x
            real = [by_name[name] for name in names if name not in (DUMMY, TAP)]
            size = (real[0].width / real[0].fingers, real[0].length) if real else (1.0, 0.5)
            since_tap = 0.0
            if kind != "rppd":
                row.units.append(Unit(TAP, kind, 1.0, 0.0, {"tap": well or "VSS"}, x))
                x += 1.0 + TAP_GAP
            for name in names:
                if kind == "rppd":
                    device = by_name[name]
                    segments = COPY_LOAD_SEGMENTS if name.endswith("copy_load") else 1
                    index = used.get(name, 0)
                    used[name] = index + 1
                    row.units.append(Unit(name, "rppd", device.width, device.length / segments,
                                          {"index": index, "segments": segments, **device.nets}, x))
                    x += device.width + 2.0
                    continue
                if name == DUMMY:
                    dummy = well or "VSS"
                    nets = {"d": dummy, "g": dummy, "s": dummy}
                    width, length = size
                else:
                    device = by_name[name]
                    width, length = device.width / device.fingers, device.length
                    nets = {key: device.nets[key] for key in "dgs"}
                    used[name] = used.get(name, 0) + 1
                span = unit_width(kind, length)
                if since_tap + span > TAP_EVERY and kind != "rppd":
                    x += TAP_GAP - UNIT_GAP
                    row.units.append(Unit(TAP, kind, 1.0, 0.0, {"tap": well or "VSS"}, x))
                    x += 1.0 + TAP_GAP
                    since_tap = 0.0
                row.units.append(Unit(name, kind, width, length, nets, x))
                x += span + UNIT_GAP
                since_tap += span + UNIT_GAP
            if kind != "rppd":
                x += TAP_GAP - UNIT_GAP
                row.units.append(Unit(TAP, kind, 1.0, 0.0, {"tap": well or "VSS"}, x))
                x += 1.0
            if kind == "pmos":
                row.wells.append((well, start, x))
        rows.append(row)

    # every finger drawn, and no more
    for device in devices:
        if device.kind in ("nmos", "pmos"):
            if used.get(device.name, 0) != device.fingers:
                raise SystemExit(f"error: {device.name} has {device.fingers} fingers in the schematic "
                                 f"and {used.get(device.name, 0)} in the placement")
        elif device.kind == "rppd":
            expected = COPY_LOAD_SEGMENTS if device.name.endswith("copy_load") else 1
            if used.get(device.name, 0) != expected:
                raise SystemExit(f"error: {device.name} is not placed as planned")
    return rows


def assign_tracks(row):
    bottom_nets, top_nets = [], []
    for unit in row.units:
        if unit.kind == "rppd":
            continue
        nets = [unit.nets["tap"]] if unit.device == TAP else [unit.nets["s"], unit.nets["d"]]
        for net in nets:
            if net not in bottom_nets:
                bottom_nets.append(net)
        if unit.device != TAP and unit.nets["g"] not in top_nets:
            top_nets.append(unit.nets["g"])
    row.height = max(unit.width for unit in row.units)
    row.bottom, bottom_edge = stack_tracks(bottom_nets, -CHANNEL_MARGIN, -1)
    row.top, top_edge = stack_tracks(top_nets, row.height + CHANNEL_MARGIN + 0.3, +1)
    return -bottom_edge, top_edge


def series_free_end(segments):
    """Where the last segment of a series chain ends: joints alternate bottom, top, ..."""
    return "top" if (segments - 2) % 2 == 0 else "bottom"


def resistor_tracks(row):
    top, bottom = [], []
    for unit in row.units:
        segments, index = unit.nets["segments"], unit.nets["index"]
        if segments == 1:
            top.append(unit.nets["plus"])
            bottom.append(unit.nets["minus"])
        elif index == 0:
            top.append(unit.nets["plus"])
            (top if series_free_end(segments) == "top" else bottom).append(unit.nets["minus"])
    row.height = max(unit.length for unit in row.units)
    row.bottom, bottom_edge = stack_tracks(list(dict.fromkeys(bottom)), -1.0, -1)
    row.top, top_edge = stack_tracks(list(dict.fromkeys(top)), row.height + 1.0, +1)
    return -bottom_edge, top_edge


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draws eurus_core")
    parser.add_argument("--out", default=str(ROOT / "build/layout/eurus_core.gds"))
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)

    print("reading the core's schematic", flush=True)
    subcircuits = read_subcircuits()
    devices = flatten(subcircuits)
    ports = subcircuits["eurus_core"]["ports"]
    rows = build_rows(devices)

    # kit cells
    requests, names = [], {}
    for row in rows:
        for unit in row.units:
            if unit.device == TAP:
                key = ("ptap1" if unit.kind == "nmos" else "ntap1", 1.0, 1.0)
            elif unit.kind == "rppd":
                key = ("rppd", unit.width, unit.length)
            else:
                key = (unit.kind, unit.width, unit.length)
            if key not in names:
                name = f"{key[0]}_{fmt(key[1])}_{fmt(key[2])}".replace(".", "p")
                names[key] = name
                if key[0] in ("nmos", "pmos"):
                    parameters = {"w": fmt(key[1]), "l": fmt(key[2]), "ng": "1"}
                elif key[0] == "rppd":
                    parameters = {"w": fmt(key[1]), "l": fmt(key[2]), "b": "0"}
                else:
                    parameters = {"w": "1u", "l": "1u"}
                requests.append((name, key[0], parameters))
            unit.cell = names[key]
    mims = [device for device in devices if device.kind == "cmim"]
    for device in mims:
        name = f"cmim_{fmt(device.width)}_{fmt(device.length)}".replace(".", "p")
        if name not in [request[0] for request in requests]:
            requests.append((name, "cmim", {"w": fmt(device.width), "l": fmt(device.length)}))
    print(f"making {len(requests)} kit cells", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        kit_cells = make_pcells(requests, pathlib.Path(folder))

    library = gdstk.Library("eurus", unit=1e-6, precision=1e-9)
    top = library.new_cell("eurus_core")
    for cell in kit_cells.values():
        library.add(cell)
    draw = Drawing(top)
    spine = {}  # net -> list of y

    # rows, stacked upward
    y = 0.0
    for row in rows:
        below, above = resistor_tracks(row) if row.kind == "rppd" else assign_tracks(row)
        y += below
        row.y = y
        draw_row(draw, row, kit_cells, spine)
        y += above + ROW_SPACE
    rows_top = y
    rows_right = max(unit.x + unit_width(unit.kind, unit.length) for row in rows for unit in row.units)

    # spine, one Metal3 line per net left of the rows
    nets = list(dict.fromkeys(ports + sorted(spine)))
    mim_nets = [device.nets[key] for device in mims for key in ("top", "bottom")]
    for net in mim_nets:
        nets.append(net) if net not in nets else None
    spine_x = {}
    x = -SPINE_MARGIN
    for net in reversed(nets):
        width = track_width(net)
        x -= width / 2
        spine_x[net] = x
        x -= width / 2 + SPINE_PITCH - TRACK_WIDTH
    spine_left = x

    # capacitors in a column left of the spine, each plate reached on Metal4
    mim_right = spine_left - MIM_GAP
    y_mim = 0.0
    for device in mims:
        name = f"cmim_{fmt(device.width)}_{fmt(device.length)}".replace(".", "p")
        x0 = mim_right - 4.6 - device.width
        top.add(gdstk.Reference(kit_cells[name], (x0, y_mim)))
        # bottom plate on Metal5, from its right margin
        yb = y_mim + 1.0
        draw.via4(x0 + device.width + 0.3, yb)
        draw.box("Metal4.drawing", x0 + device.width + 0.3, yb - 0.155, spine_x[device.nets["bottom"]], yb + 0.155)
        spine.setdefault(device.nets["bottom"], []).append(yb)
        # top plate on TopMetal1, out to an island of Metal5
        yt = y_mim + device.length / 2
        island = x0 + device.width + 2.6
        draw.box("TopMetal1.drawing", x0 + device.width - 2.0, yt - 1.0, island + 1.0, yt + 1.0)
        draw.box("TopVia1.drawing", island + 0.3 - 0.21, yt - 0.21, island + 0.3 + 0.21, yt + 0.21)
        draw.box("Metal5.drawing", island - 0.7, yt - 1.0, island + 1.0, yt + 1.0)
        draw.via4(island + 0.6, yt)
        draw.box("Metal4.drawing", island + 0.6, yt - 0.155, spine_x[device.nets["top"]], yt + 0.155)
        spine.setdefault(device.nets["top"], []).append(yt)
        y_mim += device.length + 1.2 + MIM_GAP

    # spine lines, vias and port labels
    for net in nets:
        levels = spine.get(net, [])
        if not levels:
            raise SystemExit(f"error: net {net} reaches nothing")
        x = spine_x[net]
        width = track_width(net)
        low, high = min(levels) - 0.4, max(levels) + 0.4
        if net in ports:
            high = max(high, rows_top)
        draw.box("Metal3.drawing", x - width / 2, low, x + width / 2, high)
        if net in ports:
            draw.label("Metal3.text", net, x, high - 0.3)
    for row in rows:
        for track in list(row.bottom.values()) + list(row.top.values()):
            if track.x1 < track.x0:
                continue
            x = spine_x[track.net]
            draw.box("Metal2.drawing", x - 0.2, row.y + track.y - track.width / 2,
                     track.x1, row.y + track.y + track.width / 2)
            draw.via2(x, row.y + track.y)
    for net, levels in spine.items():
        for level in levels:
            if any(abs(level - (row.y + track.y)) < 1e-6 for row in rows for track in
                   list(row.bottom.values()) + list(row.top.values()) if track.net == net):
                continue
            draw.via3(spine_x[net], level)

    # area table
    box = top.bounding_box()
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"{'part':<12}{'width um':>10}{'height um':>11}")
    print(f"{'rows':<12}{rows_right:>10.1f}{rows_top:>11.1f}")
    print(f"{'core':<12}{width:>10.1f}{height:>11.1f}")
    print(f"area_um2 = {width * height:.0f}")
    library.write_gds(str(out))
    print(f"wrote {out}")
    return 0


def draw_row(draw, row, kit_cells, spine):
    base = row.y
    cell_of = {}
    for unit in row.units:
        cell = kit_cells[unit.cell]
        draw.cell.add(gdstk.Reference(cell, (unit.x, base)))
        if unit.kind == "rppd":
            draw_resistor(draw, row, unit)
            continue
        if unit.device == TAP:
            track = row.bottom[unit.nets["tap"]]
            xc = unit.x + 0.5
            draw.box("Metal1.drawing", xc - 0.2, base + 0.1, xc + 0.2, base + track.y)
            draw.via1(xc, base + track.y)
            track.x0, track.x1 = min(track.x0, xc), max(track.x1, xc)
            continue
        length = unit.length
        # sources and drains down to their tracks
        for key, xc in (("s", unit.x + 0.15), ("d", unit.x + 0.53 + length)):
            track = row.bottom[unit.nets[key]]
            draw.box("Metal1.drawing", xc - 0.08, base + track.y, xc + 0.08, base + 0.2)
            draw.via1(xc, base + track.y)
            track.x0, track.x1 = min(track.x0, xc), max(track.x1, xc)
        # gate contact and its line up to the gate track
        xc = unit.x + 0.34 + length / 2
        pad = max(length, 0.30)
        top_active = base + unit.width
        draw.box("GatPoly.drawing", xc - length / 2, top_active + 0.1, xc + length / 2, top_active + 0.3)
        draw.box("GatPoly.drawing", xc - pad / 2, top_active + 0.23, xc + pad / 2, top_active + 0.53)
        draw.box("Cont.drawing", xc - 0.08, top_active + 0.30, xc + 0.08, top_active + 0.46)
        track = row.top[unit.nets["g"]]
        draw.box("Metal1.drawing", xc - 0.155, top_active + 0.25, xc + 0.155, base + track.y)
        draw.via1(xc, base + track.y)
        track.x0, track.x1 = min(track.x0, xc), max(track.x1, xc)
    # n-wells over each group
    for well, start, end in row.wells:
        draw.box("NWell.drawing", start - 0.4, base - 0.4, end + 0.4, base + row.height + 0.4)
    # tracks, from their first unit to the spine side
    for track in list(row.bottom.values()) + list(row.top.values()):
        if track.x1 >= track.x0:
            draw.box("Metal2.drawing", track.x0 - 0.155, base + track.y - track.width / 2,
                     track.x1 + 0.155, base + track.y + track.width / 2)
            spine.setdefault(track.net, []).append(base + track.y)


def draw_resistor(draw, row, unit):
    base = row.y
    xc = unit.x + unit.width / 2
    ends = {"bottom": (base - 0.28, row.bottom), "top": (base + unit.length + 0.28, row.top)}
    segments, index = unit.nets["segments"], unit.nets["index"]

    def reach(side, net):
        end, tracks = ends[side]
        track = tracks[net]
        draw.box("Metal1.drawing", xc - 0.2, end, xc + 0.2, base + track.y)
        draw.via1(xc, base + track.y)
        track.x0, track.x1 = min(track.x0, xc), max(track.x1, xc)

    if segments == 1:
        reach("top", unit.nets["plus"])
        reach("bottom", unit.nets["minus"])
        return

    # series segments joined at alternate ends, from plus on the first to minus on the last
    if index == 0:
        reach("top", unit.nets["plus"])
    if index < segments - 1:
        end = ends["bottom" if index % 2 == 0 else "top"][0]
        draw.box("Metal1.drawing", unit.x + 0.02, end - 0.15, unit.x + unit.width + 2.0 + 0.98, end + 0.15)
    if index == segments - 1:
        reach(series_free_end(segments), unit.nets["minus"])


if __name__ == "__main__":
    sys.exit(main())
