"""Settling, loop margin and distortion"""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform from which the figure can't be taken."""


def edges(time, stimulus):
    """Times and signs of the stimulus crossing its mid level."""
    middle = 0.5 * (np.max(stimulus) + np.min(stimulus))
    if np.max(stimulus) - np.min(stimulus) <= 0:
        raise MeasurementError("the stimulus has no edge")
    above = stimulus > middle
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - stimulus[index]) / (stimulus[index + 1] - stimulus[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        found.append((crossing, 1 if above[index + 1] else -1))
    return found


def settle_after(time, signal, start, final, band):
    """Time from start until signal stays within band of final for good."""
    window = time >= start
    outside = np.flatnonzero(np.abs(signal[window] - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    if last == times.size - 1:
        raise MeasurementError("the signal never settles inside the window")
    return times[last + 1] - start


def step_settling(time, stimulus, response, tolerance=0.01, tail=0.1):
    """Settling time of every edge: to tolerance of the step, with the final value from each segment's tail."""
    found = edges(time, stimulus)
    if not found:
        raise MeasurementError("the stimulus has no edge")
    bounds = [edge for edge, _ in found] + [time[-1]]
    results = []
    for number, (edge, sign) in enumerate(found):
        end = bounds[number + 1]
        before = (time < edge) & (time >= edge - tail * (end - edge))
        after = (time > end - tail * (end - edge)) & (time <= end)
        if not before.any() or not after.any():
            raise MeasurementError(f"edge at {edge:.4g} s has no settled segment around it")
        initial = np.mean(response[before])
        final = np.mean(response[after])
        step = final - initial
        if abs(step) <= 0:
            raise MeasurementError(f"edge at {edge:.4g} s moves the response by nothing")
        segment = (time >= edge) & (time <= end)
        settling = settle_after(time[segment], response[segment], edge, final, tolerance * abs(step))
        results.append({"edge": edge, "sign": sign, "initial": initial, "step": step, "settle": settling})
    return results


def wake_settling(time, power_down, signals, tolerance=0.01, tail=0.1):
    """Time from the last fall of power_down until each signal stays within tolerance of its final value, taken from the record's tail."""
    released = [edge for edge, sign in edges(time, power_down) if sign < 0]
    if not released:
        raise MeasurementError("power-down is never released")
    start = released[-1]
    settled = time >= time[-1] - tail * (time[-1] - start)
    results = {}
    for name, signal in signals.items():
        final = float(np.mean(signal[settled]))
        if final == 0:
            raise MeasurementError(f"{name} settles at zero, so it has no relative band")
        results[name] = {"final": final, "settle": settle_after(time, signal, start, final, tolerance * abs(final))}
    return start, results


def first_edge(time, signal, start, sign):
    """Time of the signal's first mid-level crossing of the given sign (+1 rising, -1 falling) after start."""
    for crossing, direction in edges(time, signal):
        if crossing > start and direction == sign:
            return crossing
    kind = "rise" if sign > 0 else "fall"
    raise MeasurementError(f"the signal does not {kind} after {start:.4g} s")


def leave_after(time, signal, start, initial, band):
    """Time at which the signal first leaves band around initial after start."""
    window = time >= start
    outside = np.flatnonzero(np.abs(signal[window] - initial) > band)
    if outside.size == 0:
        raise MeasurementError(f"the signal never leaves its band after {start:.4g} s")
    return time[window][outside[0]]


def mode_switching(time, mode, ready, out, tolerance=0.01):
    """For every edge of the mode pin: when READY falls and rises again, when OUT leaves its old value and settles."""
    results = []
    for entry in step_settling(time, mode, out, tolerance):
        edge = entry["edge"]
        band = tolerance * abs(entry["step"])
        ready_fall = first_edge(time, ready, edge, -1)
        results.append({
            "edge": edge,
            "sign": entry["sign"],
            "step": entry["step"],
            "settled": edge + entry["settle"],
            "leave": leave_after(time, out, edge, entry["initial"], band),
            "ready_fall": ready_fall,
            "ready_rise": first_edge(time, ready, ready_fall, +1),
        })
    return results


def midrail_dwell(time, signal, supply, low=0.2, high=0.8):
    """Longest stretch, and its start, that a piecewise-linear signal spends between low and high fractions of the supply."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("the logic trace is too short or differs in length from its time axis")
    if not supply > 0:
        raise MeasurementError(f"the supply of {supply:.3g} V gives no logic levels")
    bottom, top = low * supply, high * supply

    # band crossings on every segment, as fractions of the segment
    first, last = signal[:-1], signal[1:]
    change = last - first
    flat = change == 0
    step = np.where(flat, 1.0, change)
    enter = np.where(flat, 0.0, np.minimum((bottom - first) / step, (top - first) / step))
    leave = np.where(flat, 1.0, np.maximum((bottom - first) / step, (top - first) / step))
    enter = np.clip(enter, 0.0, 1.0)
    leave = np.clip(leave, 0.0, 1.0)
    inside = np.where(flat, (first >= bottom) & (first <= top), enter <= leave)
    span = np.diff(time)
    starts = time[:-1] + enter * span
    ends = time[:-1] + leave * span

    # join segments whose in-band stretches meet at a sample
    longest, longest_start = 0.0, time[0]
    run_start, previous = None, -2
    for index in np.flatnonzero(inside):
        if previous != index - 1 or leave[previous] < 1.0 or enter[index] > 0.0:
            run_start = starts[index]
        previous = index
        if ends[index] - run_start > longest:
            longest, longest_start = ends[index] - run_start, run_start
    return longest, longest_start


def check_logic_levels(time, signals, supply, limit=5e-9, low=0.2, high=0.8):
    """Longest mid-rail stretch of every logic net, failing when one lasts longer than limit (an unknown level or a stuck bridge)."""
    if not signals:
        raise MeasurementError("no logic net to check")
    dwells = {}
    for name, signal in signals.items():
        dwell, start = midrail_dwell(time, signal, supply, low, high)
        if dwell > limit:
            raise MeasurementError(f"{name} stays between {low:g} and {high:g} VDD for {dwell * 1e9:.1f} ns from "
                                   f"{start * 1e6:.4f} us (limit {limit * 1e9:g} ns): an unknown level or a stuck bridge")
        dwells[name] = dwell
    return dwells


def worst(values, key):
    """The entry with the largest value of key."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=lambda entry: entry[key])


def least(values, key):
    """The entry with the smallest value of key."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return min(values, key=lambda entry: entry[key])


def loop_margin(frequency, return_ratio):
    """Phase margin, crossover and DC gain of a return ratio that is positive at DC for negative feedback."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(return_ratio, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency axis is not a rising sweep")
    if ratio[0].real <= 0:
        raise MeasurementError(f"the return ratio at {frequency[0]:.3g} Hz is {ratio[0]:.3g}: not negative feedback")

    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError("the loop gain never falls below one in the sweep")
    index = below[0]

    # interpolate on log frequency and log magnitude
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return {
        "pm_deg": 180.0 + phase_at,
        "crossover_hz": crossover,
        "dc_gain_db": 20 * np.log10(magnitude[0]),
    }


def harmonic_dbc(time, signal, fundamental, harmonic=3, periods=4):
    """Level of one harmonic against the fundamental over the last whole periods."""
    period = 1.0 / fundamental
    end = time[-1]
    start = end - periods * period
    if start < time[0]:
        raise MeasurementError("the run is shorter than the periods asked for")
    samples = 256 * periods
    grid = start + np.arange(samples) * (periods * period / samples)
    values = np.interp(grid, time, signal)
    values = values - np.mean(values)

    def level(order):
        phasor = np.exp(-2j * np.pi * order * fundamental * (grid - start))
        return abs(2.0 / samples * np.sum(values * phasor))

    first = level(1)
    if first <= 0:
        raise MeasurementError("no fundamental in the signal")
    return 20 * np.log10(max(level(harmonic), 1e-30) / first)
