"""Block simulations for the model"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# model files whose sections have a mismatch variant
MISMATCH_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|no such vector|no such variable|"
                   r"is not available or has zero length", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    """A block simulation that failed, or a block result that is missing or unparsable."""


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def read_figures(text, names, source):
    """The named figures that a deck printed as name = number, each finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    figures = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"{source}: block result {name} is missing")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"{source}: block result {name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: block result {name} = {value} is not finite")
        figures[name] = value
    return figures


def corner_header(text, seed=None):
    """The corner's header, nominal or with the kit's mismatch sections and one seed."""
    lines, changed = [], set()
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(\w+)\.lib\s+)(\w+?)(_mismatch)?\s*$", line, re.IGNORECASE)
        if match and match[2] in MISMATCH_FILES:
            line = match[1] + match[3] + ("_mismatch" if seed is not None else "")
            changed.add(match[2])
        if seed is not None and re.match(r"\.option\s.*\bseed=\d+", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            changed.add("seed")
        lines.append(line)
    missing = set(MISMATCH_FILES) - changed
    if seed is not None:
        missing |= {"seed"} - changed
    if missing:
        raise SimulationError(f"the corner header lacks {', '.join(sorted(missing))}, so no mismatch sample can be drawn")
    return "\n".join(lines) + "\n"


def inputs_text(parameters=None, control=None):
    """An include file of deck parameters and control-section parameters."""
    lines = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    lines += [f".csparam {name}={value:.9g}" for name, value in (control or {}).items()]
    return "\n".join(lines) + "\n"


def output_fingers(netlist):
    """Finger count, finger width and length of Mn and Mp, from the core as simulated."""
    fingers = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[1] != "OUT":
            continue
        kind = {("VSSO", "sg13_lv_nmos"): "mn", ("VDDO", "sg13_lv_pmos"): "mp"}.get((words[3], words[5]))
        if kind is None:
            continue
        sizes = dict(re.findall(r"(\w+)=([-+.\w]+)", line))
        count = int(sizes.get("ng", "1"))
        width, length = spice_number(sizes["w"]) / count, spice_number(sizes["l"])
        total, seen_width, seen_length = fingers.get(kind, (0, width, length))
        if not (math.isclose(seen_width, width) and math.isclose(seen_length, length)):
            raise SimulationError(f"{kind} has fingers of more than one size in the simulated core")
        fingers[kind] = (total + count, width, length)
    for kind in ("mn", "mp"):
        if kind not in fingers:
            raise SimulationError(f"no {kind} finger (drain OUT, source {'VSSO' if kind == 'mn' else 'VDDO'}) in the simulated core")
    return fingers


def device_fingers(netlist, device, source):
    """Finger count of one named device in a block's schematic."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == device.lower():
            sizes = dict(re.findall(r"(\w+)=([-+.\w]+)", line))
            try:
                return int(sizes.get("ng", "1"))
            except ValueError:
                raise SimulationError(f"{source}: {device} has an unreadable finger count {sizes['ng']}") from None
    raise SimulationError(f"{source}: no device {device}")


def block_fingers(root=ROOT):
    """Fingers of the output devices and of the diodes that they copy, from the block schematics."""
    spice = pathlib.Path(root) / "spice"
    texts = {}
    for block in ("eurus_output", "eurus_ea_n", "eurus_ea_p"):
        path = spice / f"{block}.spice"
        if not path.is_file():
            raise SimulationError(f"{block}: no schematic at {path}")
        texts[block] = path.read_text()
    return {"mn": device_fingers(texts["eurus_output"], "XMn", "eurus_output"),
            "mp": device_fingers(texts["eurus_output"], "XMp", "eurus_output"),
            "diode_n": device_fingers(texts["eurus_ea_n"], "XMda", "eurus_ea_n"),
            "diode_p": device_fingers(texts["eurus_ea_p"], "XMdp", "eurus_ea_p")}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SimulationError(f"unreadable size {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_raw(path, names):
    """Named traces of an ngspice ASCII raw file, whose variable names may hold spaces."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise SimulationError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: unreadable header") from None
    complex_values = "complex" in fields.get("Flags", "")
    variables = re.findall(r"(?m)^\t(\d+)\t([^\t\n]+)\t", head.partition("Variables:")[2])
    if len(variables) != count:
        raise SimulationError(f"{path}: header lists {len(variables)} of {count} variables")

    # read each point as its index and then one value per variable
    tokens = body.split()
    if len(tokens) < points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError(f"point {row[0]} where {point} was due")
            for column, token in enumerate(row[1:]):
                if complex_values:
                    real, _, imaginary = token.partition(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(token)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable values ({error})") from None
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: values that are not finite")

    index = {name.strip().lower(): int(number) for number, name in variables}
    traces = {}
    for name in names:
        if name.lower() not in index:
            raise SimulationError(f"{path}: trace {name} is missing")
        traces[name] = table[:, index[name.lower()]]
    traces["variables"] = [name.strip() for _, name in variables]
    traces["table"] = table
    return traces


class Runner:
    """Runs the model's decks at one corner, each in its own folder under the bench's run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist)

    def run(self, deck, name, expect, inputs="", seed=None):
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / "header.spice").write_text(corner_header(self.header, seed))
        (where / "inputs.spice").write_text(inputs or "* no inputs\n")
        text = (DECKS / f"{deck}.sp").read_text()
        for key, path in (("SIGNOFF_HEADER", where / "header.spice"), ("SIGNOFF_NETLIST", self.netlist),
                          ("MODEL_INPUTS", where / "inputs.spice"), ("ROOT", ROOT)):
            text = text.replace(f"${key}", str(path))
        (where / f"{deck}.sp").write_text(text)

        # run one ngspice process, on one thread, per deck and seed
        try:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=where, capture_output=True, text=True,
                                  env=os.environ | {"OMP_NUM_THREADS": "1"}, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"{name}: ngspice did not run ({error})") from None
        log = done.stdout + done.stderr
        (where / f"{deck}.log").write_text(log)
        if done.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {where / deck}.log")
        if errors := log_errors(log):
            raise SimulationError(f"{name}: {errors[0]}; see {where / deck}.log")
        return read_figures(log, expect, name), where


def progress(text):
    print(text, file=sys.stderr, flush=True)
