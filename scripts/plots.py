"""Datasheet plots"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from eurus.measure import MeasurementError, edges, loop_margin, step_settling, wake_settling  # noqa: E402
from eurus.waveform import RawFileError, read_traces  # noqa: E402

CONFIG = "signoff/eurus.toml"
OWN_CONFIG = "scripts/plot_decks/plots.toml"
LIMITS = ROOT / "signoff" / "eurus.limits.toml"
RUNS = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
MOST_JOBS = 4
MOST_BYTES = 100_000
OUTPUT_MARGIN_V = 0.15
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "D", "ff_cold": "^"}
SPOTS_HZ = (1e3, 1e6)
SPOT_TOLERANCE = 0.01
PSRR_TARGET_DB = 60
MODEL_RUNS = RUNS / "iq_model" / "spec" / "model"


class PlotError(RuntimeError):
    """A run, file or trace that a plot needs and does not have."""


# ---- runs ----------------------------------------------------------------------------------------

def relative(path):
    return os.path.relpath(path, ROOT)


def simulate(name, benches, corners, options, config=CONFIG, samples=None, at=(), runs=1):
    """Run benches through signoff sim into build/plots/NAME and return its spec folder."""
    out = RUNS / name
    if options.from_runs:
        print(f"plots: {name}: using the runs already in {relative(out)}", flush=True)
        return out / "spec"

    jobs = max(1, min(options.jobs, MOST_JOBS, runs))
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", relative(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    for condition in at:
        command += ["--at", condition]
    print(f"plots: {name}: {' '.join(command)}", flush=True)

    # keep signoff's own output beside the runs
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / f"{name}.log"
    lines = []
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            lines.append(line.rstrip("\n"))
            print(f"  {line.rstrip()}", flush=True)
        code = process.wait()

    # Judge the run by its exit status here and by its raw files where each plot reads them
    # A missed limit gives exit 1 as well, and its runs are still plotted. A run that faulted leaves
    # no raw file or a broken one, which stops the plot that needs it.
    if code not in (0, 1):
        reason = lines[-1] if lines else "no output"
        raise PlotError(f"signoff sim of {' '.join(benches)} failed (exit {code}): {reason}; see {relative(log)}")
    if code == 1:
        print(f"plots: {name}: exit 1, a row outside its limit or a run that faulted; "
              "every raw file is checked as it is read", flush=True)
    return out / "spec"


def run_folder(spec, bench, point):
    folder = spec / bench / point
    if not any((folder / log).is_file() for log in ("run.log", "command.log")):
        raise PlotError(f"{relative(folder)}: no run of bench {bench} at {point}")
    return folder


def traces(folder, filename, names):
    try:
        return read_traces(folder / filename, names)
    except RawFileError as error:
        raise PlotError(str(error)) from error


def conditions(folder):
    """Supply and temperature of a run, from the first line of its deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"{relative(folder)}: no run.sp")
    match = re.match(r"\* run at [^,]+, ([-\d.]+) V, ([-\d.]+) C", path.read_text().split("\n", 1)[0])
    if not match:
        raise PlotError(f"{relative(path)}: no supply and temperature on its first line")
    return float(match[1]), float(match[2])


def netlist_kind(folders):
    """The core's netlist in the runs: extracted core or schematic."""
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{relative(folder)}: no cells.spice")
        extracted = re.search(r"(?m)^\* eurus_core, extracted", path.read_text())
        kinds.add("extracted core" if extracted else "schematic core")
    return " and ".join(sorted(kinds))


def printed(folder, name, log="run.log"):
    """The one value that a run printed under name."""
    path = folder / log
    if not path.is_file():
        raise PlotError(f"{relative(path)}: no such file")
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", path.read_text())
    if len(values) != 1:
        raise PlotError(f"{relative(path)}: {len(values)} values of {name}, not one")
    try:
        value = float(values[0])
    except ValueError as error:
        raise PlotError(f"{relative(path)}: {name} = {values[0]} is no number") from error
    if not np.isfinite(value):
        raise PlotError(f"{relative(path)}: {name} = {values[0]} is not finite")
    return value


def model_samples(path):
    """The model's samples: a comment line, then one value a line."""
    if not path.is_file():
        raise PlotError(f"{relative(path)}: no such file")
    lines = path.read_text().splitlines()[1:]
    try:
        values = np.array([float(line) for line in lines if line.strip()])
    except ValueError as error:
        raise PlotError(f"{relative(path)}: a line is no number ({error})") from error
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise PlotError(f"{relative(path)}: {values.size} finite samples")
    return values


def toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def row(name, key):
    """One setting of a specification row, from the locked limits or the project's own rows."""
    for path in (LIMITS, ROOT / CONFIG):
        for entry in toml(path).get("spec", []):
            if entry["name"] == name and key in entry:
                return entry[key]
    raise PlotError(f"no row {name} with a {key} in {relative(LIMITS)} or {CONFIG}")


def corner_label(corner, folder):
    vdd, temp = conditions(folder)
    return f"{corner}, {vdd:g} V, {temp:g} C"


# ---- drawing -------------------------------------------------------------------------------------

def figure(rows=1, heights=None):
    plt.style.use("default")
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8,
                         "legend.framealpha": 0.9})
    fig, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": heights} if heights else None, layout="constrained")
    return fig, list(axes[:, 0])


def save(fig, name, footnote):
    """Write the PNG through a temporary file, so that a failed plot leaves no partial one."""
    lines = textwrap.wrap(footnote, 145)
    fig.get_layout_engine().set(rect=(0, 0.012 + 0.028 * len(lines), 1, 0.988 - 0.028 * len(lines)))
    fig.text(0.01, 0.012, "\n".join(lines), fontsize=7.5, color="0.3", ha="left", va="bottom")
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"{name}.png"
    partial = path.with_suffix(".part.png")
    fig.savefig(partial, dpi=100, format="png",
                metadata={"Comment": "Generated by scripts/plots.py from signoff sim runs under build/plots",
                          "Software": None})
    plt.close(fig)
    size = partial.stat().st_size
    if size > MOST_BYTES:
        partial.unlink()
        raise PlotError(f"{relative(path)} would take {size} bytes, more than {MOST_BYTES}")
    partial.replace(path)
    print(f"plots: wrote {relative(path)} ({size // 1000} kB)", flush=True)
    return path


# ---- plots ---------------------------------------------------------------------------------------

def transfer_curve(options):
    corners = ["tt", "ss_hot"]
    spec = simulate("transfer_curve", ["transfer"], corners, options, config=OWN_CONFIG, runs=len(corners))
    folders = {corner: run_folder(spec, "transfer", corner) for corner in corners}
    curves = {corner: traces(folder, "transfer.raw", ["v(in)", "v(out)", "v(ref)"])
              for corner, folder in folders.items()}
    fig, (upper, lower) = figure(2, [3, 2])

    # plot both corners about their own reference
    upper.plot([-0.5, 0.5], [0.5, -0.5], color="0.6", linestyle="--", linewidth=1, label="gain -1")
    for corner, curve in curves.items():
        vdd, _ = conditions(folders[corner])
        inside = vdd / 2 - OUTPUT_MARGIN_V
        colour = COLOURS[corner]
        vin = curve["v(in)"] - curve["v(ref)"]
        vout = curve["v(out)"] - curve["v(ref)"]
        upper.plot(vin, vout, color=colour, label=corner_label(corner, folders[corner]))
        swing = np.abs(vin) <= inside
        lower.plot(vin[swing], (vout[swing] + vin[swing]) * 1e3, color=colour)
        for axis in (upper, lower):
            for edge in (-inside, inside):
                axis.axvline(edge, color=colour, linestyle=":", linewidth=1)

    upper.set_ylabel("OUT - VCM (V)")
    upper.set_title("Transfer curve and its deviation from the gain -1 line")
    upper.legend(loc="upper right")
    lower.set_ylabel("OUT + IN - 2 VCM (mV)")
    lower.set_xlabel("IN - VCM (V)")
    lower.set_xlim(-0.5, 0.5)
    save(fig, "transfer_curve",
         f"DC sweep of IN through 50 Ohm into 1 kOhm to VCM, bench transfer (scripts/plot_decks), "
         f"{netlist_kind(folders.values())}. Dotted lines: OUT at 0.15 V and VDD - 0.15 V.")


def step_response(options):
    corners = ["tt", "ss_hot", "ff_cold"]
    limit = row("settle", "max")
    spec = simulate("step_response", ["settle"], corners, options, runs=len(corners))
    folders = {corner: run_folder(spec, "settle", corner) for corner in corners}
    fig, (upper, lower) = figure(2, [3, 2])

    for corner, folder in folders.items():
        wave = traces(folder, "settle.raw", ["time", "v(in)", "v(out)"])
        time, vin, vout = wave["time"], wave["v(in)"], wave["v(out)"]
        vdd, _ = conditions(folder)
        try:
            steps = step_settling(time, vin, vout)
        except MeasurementError as error:
            raise PlotError(f"{relative(folder)}: {error}") from error
        settle_ns = max(edge["settle"] for edge in steps) * 1e9
        colour = COLOURS[corner]

        # waveform about mid-supply, then the error after each edge in % of its step
        upper.plot(time * 1e6, vout - vdd / 2, color=colour,
                   label=f"{corner_label(corner, folder)}: {settle_ns:.0f} ns")
        if corner == corners[0]:
            upper.plot(time * 1e6, vin - vdd / 2, color="0.6", linewidth=1)
        bounds = [edge["edge"] for edge in steps] + [time[-1]]
        for number, edge in enumerate(steps):
            end = bounds[number + 1]
            window = (time >= edge["edge"]) & (time <= end)
            final = np.mean(vout[(time > end - 0.1 * (end - edge["edge"])) & (time <= end)])
            error = (vout[window] - final) / abs(edge["step"]) * 100
            lower.plot(time[window] * 1e6, error, color=colour, linewidth=1)

    for edge in steps:
        for axis in (upper, lower):
            axis.axvline((edge["edge"] + limit * 1e-9) * 1e6, color="black", linestyle=":", linewidth=1)
    upper.plot([], [], color="black", linestyle=":", linewidth=1, label=f"{limit:g} ns after each edge")
    lower.axhline(1, color="0.4", linewidth=0.8)
    lower.axhline(-1, color="0.4", linewidth=0.8)
    upper.set_title("Step response, 0.4 V into 10 pF and 1 kOhm")
    upper.set_ylabel("OUT - VDD/2 (V)")
    upper.legend(loc="center", bbox_to_anchor=(0.385, 0.5), title="worst settling to 1 %", title_fontsize=8)
    lower.set_ylabel("error (% of step)")
    lower.set_ylim(-5, 5)
    lower.set_xlabel("time (us)")
    lower.set_xlim(0.9, 2.0)
    save(fig, "step_response",
         f"Bench settle at {', '.join(corners)}, {netlist_kind(folders.values())}. Grey: IN at {corners[0]}. "
         f"The error is taken from the mean of each segment's last tenth, and the band is +-1 %.")


def loop_gain(options):
    corner = "ff_cold"
    loads = row("pm_main", "at")["cload"]
    limit = row("pm_main", "min")
    spec = simulate("loop_gain", ["loop"], [corner], options, samples=0, at=[f"cload={','.join(loads)}"],
                    runs=len(loads))
    folders = {load: run_folder(spec, "loop", f"{corner}_cload_{load}") for load in loads}
    fig, (upper, lower) = figure(2, [1, 1])
    picofarads = np.array([float(load.rstrip("p")) for load in loads])
    scale = matplotlib.colors.LogNorm(picofarads.min(), picofarads.max())
    colours = plt.get_cmap("viridis")
    margins = {"fb": {}, "out": {}}

    for picofarad, (load, folder) in zip(picofarads, folders.items()):
        loop = traces(folder, "loop.raw", ["frequency", "t_fb", "t_out"])
        frequency = np.real(loop["frequency"])
        try:
            for probe in margins:
                margins[probe][load] = loop_margin(frequency, loop[f"t_{probe}"])
        except MeasurementError as error:
            raise PlotError(f"{relative(folder)}: {error}") from error

        # draw the main loop, probed between OUT and the feedback resistor
        ratio = np.asarray(loop["t_fb"], dtype=complex)
        colour = colours(scale(picofarad))
        margin = margins["fb"][load]
        upper.semilogx(frequency, 20 * np.log10(np.abs(ratio)), color=colour)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), color=colour)
        lower.plot(margin["crossover_hz"], margin["pm_deg"] - 180, "o", color=colour, markersize=4)

    upper.axhline(0, color="black", linewidth=0.8)
    lower.axhline(limit - 180, color="black", linestyle=":", linewidth=1)
    lower.text(frequency[0] * 1.5, limit - 180 - 14, f"phase at a {limit:g} deg margin", fontsize=8)
    least = {probe: min(found, key=lambda load: found[load]["pm_deg"]) for probe, found in margins.items()}
    bar = fig.colorbar(matplotlib.cm.ScalarMappable(scale, colours), ax=[upper, lower], pad=0.01, aspect=40)
    bar.set_ticks(picofarads, labels=[f"{value:g}" for value in picofarads])
    bar.minorticks_off()
    bar.set_label("CL (pF)")
    upper.set_title(f"Main loop gain at {corner_label(corner, folders[least['fb']])}, CL from 2 to 20 pF")
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_ylim(-270, 15)
    lower.set_yticks(np.arange(-270, 1, 45))
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(frequency[0], frequency[-1])

    def worst(probe):
        load = least[probe]
        return f"{margins[probe][load]['pm_deg']:.1f} deg at {load.replace('p', ' pF')}"

    save(fig, "loop_gain",
         f"Bench loop at {corner}, {netlist_kind(folders.values())}, return ratio t_fb (probe between OUT and the "
         f"feedback resistor). Dots mark the crossovers. Least margin {worst('fb')} here, and {worst('out')} "
         f"with the probe at OUT (t_out, all loops through OUT), of which row pm_main takes the lesser.")


def iq_mc_hist(options):
    corner = "ss_cold"
    count = row("iq_window", "samples")
    window = iq_window()

    # The offset row asks for its own samples at vdd = 1.14 V, and the same --at folds them onto the window's.
    vdd = next(entry["vdd"] for entry in toml(LIMITS)["corner"] if entry["name"] == corner)
    model_spec = simulate("iq_model", ["model"], [corner], options, runs=1)
    spec = simulate("iq_mc_hist", ["idle"], [corner], options, samples=count, at=[f"vdd={vdd:g}"], runs=count)

    folders = sorted(path for path in (spec / "idle").glob(f"{corner}*_sample_*")
                     if re.fullmatch(rf"{corner}(_vdd_[\d.]+)?_sample_\d+", path.name))
    if len(folders) != count:
        raise PlotError(f"{relative(spec / 'idle')}: {len(folders)} sample runs at {corner}, not {count}")
    measured = np.array([printed(folder, "iq_ua") for folder in folders])
    model = model_samples(run_folder(model_spec, "model", corner) / "iq_samples_ua.txt")

    # draw the model as the counts that it expects from the same number of samples
    fig, (axis,) = figure(1)
    low = min(measured.min(), np.percentile(model, 0.05), window[0])
    high = max(measured.max(), np.percentile(model, 99.95), window[1])
    bins = np.linspace(low - 5, high + 5, 41)
    axis.hist(measured, bins=bins, color="tab:blue", alpha=0.6,
              label=f"transistors, {count} samples: mean {measured.mean():.1f} uA, "
                    f"sigma/mean {measured.std(ddof=1) / measured.mean():.3f}")
    axis.hist(model, bins=bins, weights=np.full(model.size, count / model.size), histtype="step", color="black",
              linewidth=1.2, label=f"model, {model.size:,} samples scaled to {count}: mean {model.mean():.1f} uA, "
                                   f"sigma/mean {model.std(ddof=1) / model.mean():.3f}")
    for edge in window:
        axis.axvline(edge, color="tab:red", linestyle=":", linewidth=1.2)
    axis.plot([], [], color="tab:red", linestyle=":", label=f"window {window[0]:g} to {window[1]:g} uA")
    axis.set_title(f"Quiescent current over mismatch at {corner_label(corner, folders[0])}")
    axis.set_xlabel("Iq (uA)")
    axis.set_ylabel("samples per bin")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.2)
    axis.legend(loc="upper left")
    save(fig, "iq_mc_hist",
         f"Bench idle at {corner}, {count} mismatch samples, {netlist_kind(folders)}. "
         f"Model: bench model at {corner}, {model.size:,} samples.")


def iq_window():
    """The window that the idle bench judges each sample against."""
    deck = (ROOT / "benches" / "idle.sp").read_text()
    match = re.search(r"\(iq ge ([\d.]+)\) and \(iq le ([\d.]+)\)", deck)
    if not match:
        raise PlotError("benches/idle.sp: no Iq window (iq ge ... and iq le ...)")
    return float(match[1]), float(match[2])


def wake_up(options):
    corner = "tt"
    limit = row("wake", "max")
    spec = simulate("wake_up", ["wake"], [corner], options)
    folder = run_folder(spec, "wake", corner)
    wave = traces(folder, "wake.raw", ["time", "v(pd)", "v(ready)", "iq", "v(out)"])
    time = wave["time"]
    try:
        release, settled = wake_settling(time, wave["v(pd)"], {"iq": wave["iq"], "out": wave["v(out)"]})
    except MeasurementError as error:
        raise PlotError(f"{relative(folder)}: {error}") from error
    wake = max(entry["settle"] for entry in settled.values())
    fig, (pins, current, output) = figure(3, [1, 1.4, 1.4])
    micro = time * 1e6

    pins.plot(micro, wave["v(pd)"], color="tab:gray", label="PD")
    pins.plot(micro, wave["v(ready)"], color="tab:orange", label="READY")
    current.plot(micro, wave["iq"] * 1e6, color="tab:blue")
    output.plot(micro, wave["v(out)"], color="tab:green")
    for axis in (pins, current, output):
        axis.axvline((release + wake) * 1e6, color="black", linestyle="--", linewidth=1)
        axis.axvline((release + limit * 1e-6) * 1e6, color="tab:red", linestyle=":", linewidth=1.2)
    pins.plot([], [], color="black", linestyle="--", label=f"settled to 1 %, {wake * 1e6:.2f} us")
    pins.plot([], [], color="tab:red", linestyle=":", label=f"{limit:g} us after PD falls")
    pins.set_title(f"Wake-up at {corner_label(corner, folder)}")
    pins.set_ylabel("pins (V)")
    pins.legend(loc="center right")
    current.set_ylabel("Iq (uA)")
    output.set_ylabel("OUT (V)")
    output.set_xlabel("time (us)")
    output.set_xlim(micro[0], micro[-1])
    save(fig, "wake_up", f"Bench wake at {corner}, IN at VDD - 0.3 V, 10 pF and 1 kOhm, {netlist_kind([folder])}.")


def mode_change(options):
    corner = "tt"
    spec = simulate("mode_change", ["mode_change"], [corner], options)
    folder = run_folder(spec, "mode_change", corner)
    wave = traces(folder, "mode_change.raw", ["time", "v(fol)", "v(ready)", "v(out)", "v(in)"])
    micro = wave["time"] * 1e6
    fig, (pins, signal) = figure(2, [1, 2])

    pins.plot(micro, wave["v(fol)"], color="tab:gray", label="FOL")
    pins.plot(micro, wave["v(ready)"], color="tab:orange", label="READY")
    signal.plot(micro, wave["v(in)"], color="0.6", label="IN")
    signal.plot(micro, wave["v(out)"], color="tab:green", label="OUT")

    # name the mode between the edges of FOL
    vdd, _ = conditions(folder)
    try:
        crossings = [crossing * 1e6 for crossing, _ in edges(wave["time"], wave["v(fol)"])]
    except MeasurementError as error:
        raise PlotError(f"{relative(folder)}: FOL: {error}") from error
    bounds = [micro[0], *crossings, micro[-1]]
    for start, end in zip(bounds[:-1], bounds[1:]):
        middle = (start + end) / 2
        mode = "follower" if np.interp(middle, micro, wave["v(fol)"]) > vdd / 2 else "inverting"
        signal.text(middle, 0.04, mode, transform=signal.get_xaxis_transform(), ha="center", fontsize=8, color="0.3")
    pins.set_title(f"Mode change, inverting to follower and back, at {corner_label(corner, folder)}")
    pins.set_ylabel("pins (V)")
    pins.legend(loc="center right")
    signal.set_ylabel("volts (V)")
    signal.set_xlabel("time (us)")
    signal.legend(loc="center right")
    signal.set_xlim(micro[0], micro[-1])
    save(fig, "mode_change",
         f"Bench mode_change at {corner}, IN 0.1 V above VCM, 10 pF and 1 kOhm, {netlist_kind([folder])}.")


def at_spot(frequency, values, spot):
    """Magnitude of a complex trace at one frequency, interpolated on log scales."""
    frequency = np.real(np.asarray(frequency))
    if not frequency[0] <= spot <= frequency[-1]:
        raise PlotError(f"{spot:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.log10(np.abs(np.asarray(values)))
    return float(10 ** np.interp(np.log10(spot), np.log10(frequency), magnitude))


def rejection_db(ratio):
    """Supply rejection in dB from the ratio of supply ripple to output ripple."""
    return 20 * np.log10(np.abs(np.asarray(ratio)))


def worst_corner(figures, lowest):
    """The corner whose figure is lowest (or highest) of all, as a name."""
    if not figures:
        raise PlotError("no corner to pick the worst from")
    return min(figures, key=figures.get) if lowest else max(figures, key=figures.get)


def check_spot(folder, name, printed_value, curve_value):
    """Refuse a curve that disagrees with the figure the deck printed from it."""
    if abs(curve_value - printed_value) > SPOT_TOLERANCE * max(abs(printed_value), 1e-12):
        raise PlotError(f"{relative(folder)}: {name} printed {printed_value:.4g}, the curve gives {curve_value:.4g}")


def model_impedance(options):
    """The model's output impedance at 1 kHz (its DC figure) and 1 MHz, from its run or the command line."""
    corner = row("model_mean", "corners")[0]
    folder = MODEL_RUNS / corner
    if (folder / "command.log").is_file():
        values = [printed(folder, name, "command.log") for name in ("zout_dc_ohm", "zout_1mhz_ohm")]
        return f"bench model at {corner}", values
    given = getattr(options, "model_zout", None)
    if given:
        return "given on the command line", list(given)
    raise PlotError(f"no model run in {relative(folder)} and no --model-zout OHM_1KHZ OHM_1MHZ")


def spot_markers(axis, corner, values):
    axis.plot(SPOTS_HZ, values, linestyle="none", marker=MARKERS[corner], color=COLOURS[corner], markersize=5,
              markerfacecolor="none" if corner != "tt" else COLOURS[corner])


def output_impedance(options):
    corners = list(COLOURS)
    source, model = model_impedance(options)
    spec = simulate("output_impedance", ["zout"], corners, options, runs=len(corners))
    folders = {corner: run_folder(spec, "zout", corner) for corner in corners}
    names = ["zout_1khz_ohm", "zout_1mhz_ohm"]
    spots = {corner: [printed(folder, name) for name in names] for corner, folder in folders.items()}
    worst = worst_corner({corner: values[1] for corner, values in spots.items()}, lowest=False)
    fig, (axis,) = figure(1)

    # draw tt and the worst corner, and every corner's printed figures as markers
    for corner in dict.fromkeys(["tt", worst]):
        folder = folders[corner]
        curve = traces(folder, "zout.raw", ["frequency", "zout"])
        for name, spot, value in zip(names, SPOTS_HZ, spots[corner]):
            check_spot(folder, name, value, at_spot(curve["frequency"], curve["zout"], spot))
        axis.loglog(np.real(curve["frequency"]), np.abs(curve["zout"]), color=COLOURS[corner],
                    label=f"{corner_label(corner, folder)}: {spots[corner][0]:.1f} Ohm at 1 kHz, "
                          f"{spots[corner][1]:.1f} Ohm at 1 MHz")
    for corner in corners:
        spot_markers(axis, corner, spots[corner])
        axis.plot([], [], linestyle="none", marker=MARKERS[corner], color=COLOURS[corner], label=corner)
    axis.plot(SPOTS_HZ, model, linestyle="none", marker="x", color="black", markersize=9, markeredgewidth=1.5,
              label=f"model: {model[0]:.1f} and {model[1]:.1f} Ohm")

    axis.set_title("Closed-loop output impedance, IN held at VCM through 50 Ohm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| (Ohm)")
    axis.set_xlim(8e2, 1.25e8)
    axis.legend(loc="upper left")
    save(fig, "zout",
         f"Bench zout at {', '.join(corners)} (curves at tt and at {worst}, the highest at 1 MHz), "
         f"{netlist_kind(folders.values())}, 1 kOhm and 10 pF to VCM in parallel. Markers: the figures the deck "
         f"printed at 1 kHz and 1 MHz. Crosses: the model's DC and 1 MHz figures ({source}), the DC one at 1 kHz.")


def supply_rejection(options):
    corners = list(COLOURS)
    supplies = {"vdd": ("VDD", "-"), "vddo": ("VDDO", "--"), "both": ("VDD and VDDO together", ":")}
    spec = simulate("supply_rejection", ["psrr"], corners, options, runs=len(corners))
    folders = {corner: run_folder(spec, "psrr", corner) for corner in corners}
    spots = {corner: {supply: [printed(folder, f"psrr_{supply}_{spot}_db") for spot in ("1khz", "1mhz")]
                      for supply in supplies}
             for corner, folder in folders.items()}
    worst = worst_corner({corner: min(values[1] for values in found.values()) for corner, found in spots.items()},
                         lowest=True)
    fig, (axis,) = figure(1)

    # draw each supply at tt and the worst corner, and every corner's printed figures as markers
    for corner in dict.fromkeys(["tt", worst]):
        folder = folders[corner]
        curve = traces(folder, "psrr.raw", ["frequency", *(f"psrr_{supply}" for supply in supplies)])
        frequency = np.real(curve["frequency"])
        for supply, (label, style) in supplies.items():
            ratio = curve[f"psrr_{supply}"]
            for spot, value in zip(SPOTS_HZ, spots[corner][supply]):
                check_spot(folder, f"psrr_{supply} at {spot:g} Hz", value, float(rejection_db(at_spot(frequency, ratio, spot))))
            axis.semilogx(frequency, rejection_db(ratio), color=COLOURS[corner], linestyle=style,
                          label=f"{label}, {corner_label(corner, folder)}: {spots[corner][supply][1]:.1f} dB at 1 MHz")
    for corner in corners:
        for values in spots[corner].values():
            spot_markers(axis, corner, values)
        axis.plot([], [], linestyle="none", marker=MARKERS[corner], color=COLOURS[corner], label=corner)
    axis.axhline(PSRR_TARGET_DB, color="black", linestyle=":", linewidth=1.2)
    axis.plot([], [], color="black", linestyle=":", linewidth=1.2, label=f"target {PSRR_TARGET_DB} dB at 1 MHz")

    axis.set_title("Supply rejection to OUT, IN held at VCM through 50 Ohm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlim(8e2, 1.25e8)
    axis.set_ylim(0, 90)
    axis.legend(loc="lower left", ncols=2, fontsize=7)
    save(fig, "psrr",
         f"Bench psrr at {', '.join(corners)} (curves at tt and at {worst}, the least at 1 MHz), "
         f"{netlist_kind(folders.values())}, 1 kOhm and 10 pF to VCM. Each supply is rippled alone with the other "
         f"held, then both together. Markers: the figures the deck printed at 1 kHz and 1 MHz.")


PLOTS_BY_NAME = {
    "transfer_curve": transfer_curve,
    "step_response": step_response,
    "loop_gain": loop_gain,
    "iq_mc_hist": iq_mc_hist,
    "wake_up": wake_up,
    "mode_change": mode_change,
    "zout": output_impedance,
    "psrr": supply_rejection,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS_BY_NAME)} (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_JOBS, help=f"parallel runs, at most {MOST_JOBS}")
    parser.add_argument("--from-runs", action="store_true", help="plot the runs already in build/plots")
    parser.add_argument("--model-zout", type=float, nargs=2, metavar=("OHM_1KHZ", "OHM_1MHZ"),
                        help=f"the model's output impedance, used when {relative(MODEL_RUNS)} holds no model run")
    options = parser.parse_args(arguments)
    if unknown := [name for name in options.plots if name not in PLOTS_BY_NAME]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS_BY_NAME)}")
    chosen = options.plots or list(PLOTS_BY_NAME)

    for number, name in enumerate(chosen, 1):
        print(f"plots: [{number}/{len(chosen)}] {name}", flush=True)
        try:
            PLOTS_BY_NAME[name](options)
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr, flush=True)
            return 1
    print(f"plots: done, {', '.join(chosen)} in {relative(PLOTS)} (the layout picture is doc/eurus_core_layout.png)",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
