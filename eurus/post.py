"""Figures from a bench's raw file"""

import argparse
import os
import pathlib
import sys

import numpy as np

from eurus.measure import (MeasurementError, check_logic_levels, first_edge, harmonic_dbc, least, loop_margin,
                           mode_switching, settle_after, step_settling, wake_settling, worst)
from eurus.waveform import RawFileError, read_traces


def settle(folder):
    traces = read_traces(folder / "settle.raw", ["time", "v(in)", "v(out)"])
    results = step_settling(traces["time"], traces["v(in)"], traces["v(out)"])
    for entry in results:
        kind = "rise" if entry["sign"] > 0 else "fall"
        print(f"edge at {entry['edge'] * 1e9:.1f} ns ({kind} at IN): step {entry['step']:.4f} V, "
              f"settles in {entry['settle'] * 1e9:.2f} ns", file=sys.stderr)
    return {"settle_ns": worst(results, "settle")["settle"] * 1e9}


def loop(folder, filename, probes):
    names = [f"t_{probe}" for probe in probes]
    traces = read_traces(folder / filename, ["frequency"] + names)
    frequency = np.real(traces["frequency"])
    figures = {}
    margins = []
    for probe, name in zip(probes, names):
        margin = loop_margin(frequency, traces[name])
        margin["probe"] = probe
        margins.append(margin)
        figures[f"pm_{probe}_deg"] = margin["pm_deg"]
        figures[f"crossover_{probe}_mhz"] = margin["crossover_hz"] / 1e6
        figures[f"dc_gain_{probe}_db"] = margin["dc_gain_db"]
    figures["pm_deg"] = least(margins, "pm_deg")["pm_deg"]
    return figures


def startup_settling(time, current, tolerance=0.01, tail=0.1):
    """Time from the record's start until the current stays within tolerance of its final value, and that value."""
    settled = time >= time[-1] - tail * (time[-1] - time[0])
    if np.count_nonzero(settled) < 3:
        raise MeasurementError("the record's tail holds fewer than three points")
    final = float(np.mean(current[settled]))
    if final <= 0:
        raise MeasurementError(f"final quiescent current {final:.3g} A is not positive")
    band = tolerance * final

    # refuse a record that ends still moving
    # The tail's trend is carried over the whole record: a current that would cross half the band in
    # that time gives no final value, however short the record.
    slope = np.polyfit(time[settled], current[settled], 1)[0]
    if abs(slope) * (time[-1] - time[0]) > 0.5 * band:
        raise MeasurementError(f"the current still moves {slope:.3g} A/s at the end of the record, "
                               f"{abs(slope) * (time[-1] - time[0]) / final * 100:.2f} % of its final value "
                               f"over the record")
    return settle_after(time, current, time[0], final, band), final


def startup(folder):
    figures = {}
    for case in ["clocked", "stopped"]:
        path = folder / f"startup_{case}.raw"
        traces = read_traces(path, ["time", "iq"])
        try:
            settle, final = startup_settling(traces["time"], traces["iq"])
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from error
        print(f"clock {case}: Iq settles at {final * 1e6:.2f} uA, {settle * 1e6:.3f} us after the supplies start",
              file=sys.stderr)
        figures[f"settle_{case}_us"] = settle * 1e6
        figures[f"iq_final_{case}_ua"] = final * 1e6
    figures["settle_us"] = max(figures["settle_clocked_us"], figures["settle_stopped_us"])
    return figures


# sequencer outputs on both sides of their buffers
LOGIC_NETS = ["v(xdut.en)", "v(xdut.mode)", "v(ready)",
              "v(xdut.en_bridge)", "v(xdut.mode_bridge)", "v(xdut.ready_bridge)"]


def logic_levels(traces):
    supply = float(np.median(traces["v(vdd)"]))
    dwells = check_logic_levels(traces["time"], {name: traces[name] for name in LOGIC_NETS}, supply)
    for name, dwell in dwells.items():
        print(f"{name} spends at most {dwell * 1e9:.2f} ns between 0.2 and 0.8 VDD", file=sys.stderr)


def wake(folder):
    traces = read_traces(folder / "wake.raw", ["time", "v(pd)", "iq", "v(out)", "v(vdd)"] + LOGIC_NETS)
    logic_levels(traces)
    release, results = wake_settling(traces["time"], traces["v(pd)"], {"iq": traces["iq"], "out": traces["v(out)"]})
    if results["iq"]["final"] <= 0:
        raise MeasurementError(f"final quiescent current {results['iq']['final']:.3g} A is not positive")
    for name, entry in results.items():
        print(f"{name} settles at {entry['final']:.6g} in {entry['settle'] * 1e9:.1f} ns after the release at "
              f"{release * 1e9:.1f} ns", file=sys.stderr)
    settled = max(entry["settle"] for entry in results.values())
    ready = first_edge(traces["time"], traces["v(ready)"], release, +1) - release
    print(f"READY rises {ready * 1e9:.1f} ns after the release", file=sys.stderr)
    return {"wake_us": settled * 1e6,
            "ready_us": ready * 1e6,
            "ready_margin_us": (ready - settled) * 1e6,
            "wake_iq_us": results["iq"]["settle"] * 1e6,
            "wake_out_us": results["out"]["settle"] * 1e6,
            "iq_final_ua": results["iq"]["final"] * 1e6,
            "out_final_v": results["out"]["final"]}


def mode_change(folder):
    traces = read_traces(folder / "mode_change.raw", ["time", "v(fol)", "v(out)", "v(vdd)"] + LOGIC_NETS)
    logic_levels(traces)
    results = mode_switching(traces["time"], traces["v(fol)"], traces["v(ready)"], traces["v(out)"])
    for entry in results:
        kind = "rise" if entry["sign"] > 0 else "fall"
        print(f"FOL {kind} at {entry['edge'] * 1e6:.3f} us: READY falls at {entry['ready_fall'] * 1e6:.3f} us, "
              f"OUT leaves at {entry['leave'] * 1e6:.3f} us and settles at {entry['settled'] * 1e6:.3f} us "
              f"({entry['step'] * 1e3:.1f} mV), READY rises at {entry['ready_rise'] * 1e6:.3f} us", file=sys.stderr)
    return {"switch_us": max(entry["settled"] - entry["edge"] for entry in results) * 1e6,
            "ready_lead_ns": min(entry["leave"] - entry["ready_fall"] for entry in results) * 1e9,
            "ready_margin_us": min(entry["ready_rise"] - entry["settled"] for entry in results) * 1e6,
            "out_step_mv": min(abs(entry["step"]) for entry in results) * 1e3}


def hd3(folder, fundamental):
    traces = read_traces(folder / "hd3.raw", ["time", "v(out)"])
    return {"hd3_dbc": harmonic_dbc(traces["time"], traces["v(out)"], fundamental, harmonic=3)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["settle", "loop", "rloop", "startup", "wake", "mode_change", "hd3"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--fundamental", type=float, default=1e6)
    options = parser.parse_args(arguments)
    if not options.dir:
        print("error: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    folder = pathlib.Path(options.dir)

    try:
        if options.bench == "settle":
            figures = settle(folder)
        elif options.bench == "loop":
            figures = loop(folder, "loop.raw", ["fb", "out"])
        elif options.bench == "rloop":
            figures = loop(folder, "rloop.raw", ["rep"])
        elif options.bench == "startup":
            figures = startup(folder)
        elif options.bench == "wake":
            figures = wake(folder)
        elif options.bench == "mode_change":
            figures = mode_change(folder)
        else:
            figures = hd3(folder, options.fundamental)
    except (RawFileError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
