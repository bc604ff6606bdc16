"""Measurement code tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from eurus.measure import MeasurementError, harmonic_dbc, least, loop_margin, step_settling, worst
from eurus.measure import check_logic_levels, first_edge, leave_after, midrail_dwell, mode_switching, wake_settling
from eurus.post import startup_settling

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(bench, folder, *extra):
    """Run the post step as a bench does and return its exit code and figures."""
    run = subprocess.run([sys.executable, "-m", "eurus.post", bench, "--dir", str(folder), *extra],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return run.returncode, figures, run.stderr


def spice(deck, folder):
    """Simulate a test case deck in folder."""
    shutil.copy(CASES / deck, folder / deck)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def two_edges(rise_tau, fall_tau):
    """An inverting single-pole response to a 0.4 V pulse, with a time constant per edge."""
    time = np.linspace(0, 2e-6, 40001)
    stimulus = np.where((time >= 0.5e-6) & (time < 1.25e-6), 0.8, 0.4)
    response = np.full_like(time, -0.4)
    rising = (time >= 0.5e-6) & (time < 1.25e-6)
    response[rising] = -0.4 - 0.4 * (1 - np.exp(-(time[rising] - 0.5e-6) / rise_tau))
    falling = time >= 1.25e-6
    start = -0.4 - 0.4 * (1 - np.exp(-0.75e-6 / rise_tau))
    response[falling] = start + (-0.4 - start) * (1 - np.exp(-(time[falling] - 1.25e-6) / fall_tau))
    return time, stimulus, response


# settling

def test_single_pole_step_through_ngspice(tmp_path):
    print("simulating a single-pole step, tau 10 ns")
    spice("single_pole_step.sp", tmp_path)
    code, figures, _ = post("settle", tmp_path)
    assert code == 0
    expected = 10e-9 * math.log(100) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_worst_edge_in_both_orders(rise_tau, fall_tau):
    print(f"rise tau {rise_tau * 1e9:.0f} ns, fall tau {fall_tau * 1e9:.0f} ns")
    results = step_settling(*two_edges(rise_tau, fall_tau))
    assert len(results) == 2
    assert results[0]["sign"] == 1 and results[1]["sign"] == -1
    assert results[0]["step"] < 0 < results[1]["step"]
    slowest = worst(results, "settle")
    assert slowest["settle"] == pytest.approx(max(rise_tau, fall_tau) * math.log(100), rel=0.02)
    assert slowest["sign"] == (1 if rise_tau > fall_tau else -1)


def test_response_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    stimulus = np.where(time >= 0.2e-6, 1.0, 0.0)
    response = np.where(time >= 0.2e-6, np.sin(2 * np.pi * 20e6 * time), 0.0)
    with pytest.raises(MeasurementError):
        step_settling(time, stimulus, response)


# loop margin

def test_single_pole_loop_through_ngspice(tmp_path):
    print("simulating a single-pole loop and a two-pole loop with Tian's probe")
    spice("single_pole_loop.sp", tmp_path)
    code, figures, _ = post("loop", tmp_path)
    assert code == 0
    crossover = 1e6 * math.sqrt(100 ** 2 - 1)
    assert figures["crossover_fb_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert figures["pm_fb_deg"] == pytest.approx(180 - math.degrees(math.atan(crossover / 1e6)), abs=0.5)
    assert figures["dc_gain_fb_db"] == pytest.approx(40, abs=0.1)
    assert figures["pm_out_deg"] == pytest.approx(60.66, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(figures["pm_out_deg"])


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_margin():
    frequency = np.logspace(2, 10, 801)
    margin = loop_margin(frequency, two_pole(frequency, 1000, 1e4, 10e6))
    crossover = margin["crossover_hz"]
    assert abs(two_pole(crossover, 1000, 1e4, 10e6)) == pytest.approx(1, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 10e6))
    assert margin["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert 45 < margin["pm_deg"] < 60


def test_positive_feedback_fails():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(MeasurementError):
        loop_margin(frequency, -two_pole(frequency, 1000, 1e4, 10e6))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_margin_in_both_orders(order):
    margins = [{"probe": "fb", "pm_deg": 72.0}, {"probe": "out", "pm_deg": 48.0}]
    ordered = [margins[index] for index in order]
    assert least(ordered, "pm_deg")["probe"] == "out"


# distortion

@pytest.mark.parametrize("third", [0.01, 0.001])
def test_third_harmonic(third):
    time = np.linspace(0, 5e-6, 50001)
    signal = 0.6 + 0.3 * np.sin(2 * np.pi * 1e6 * time) + 0.3 * third * np.sin(2 * np.pi * 3e6 * time + 0.4)
    assert harmonic_dbc(time, signal, 1e6) == pytest.approx(20 * math.log10(third), abs=0.2)


# start-up from zero

def startup_pair(folder, tau_clocked, tau_stopped):
    """Simulate both start-up records, Iq rising to 150 uA from 0.1 us with one time constant each."""
    deck = (CASES / "startup_pair.sp").read_text()
    deck = deck.replace("tau_clocked=200n tau_stopped=100n",
                        f"tau_clocked={tau_clocked * 1e9:g}n tau_stopped={tau_stopped * 1e9:g}n")
    (folder / "startup_pair.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "startup_pair.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("tau_clocked, tau_stopped", [(200e-9, 100e-9), (100e-9, 200e-9)])
def test_startup_known_answer_in_both_orders(tmp_path, tau_clocked, tau_stopped):
    print(f"simulating start-up records, tau {tau_clocked * 1e9:.0f} ns clocked and {tau_stopped * 1e9:.0f} ns stopped")
    startup_pair(tmp_path, tau_clocked, tau_stopped)
    code, figures, _ = post("startup", tmp_path)
    assert code == 0
    for case, tau in (("clocked", tau_clocked), ("stopped", tau_stopped)):
        assert figures[f"settle_{case}_us"] == pytest.approx(0.1 + tau * 1e6 * math.log(100), rel=0.02)
        assert figures[f"iq_final_{case}_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(0.1 + 0.2 * math.log(100), rel=0.02)


def test_startup_record_that_ends_moving_fails(tmp_path):
    print("simulating a start-up record that still rises at its end, tau 1.5 us in 2.5 us")
    startup_pair(tmp_path, 100e-9, 1.5e-6)
    code, figures, message = post("startup", tmp_path)
    assert code != 0
    assert figures == {}
    assert "startup_stopped.raw" in message and "still moves" in message


def test_startup_slow_drift_fails_and_flat_tail_passes():
    time = np.linspace(0, 2.5e-6, 25001)
    rise = 150e-6 * (1 - np.exp(-time / 100e-9))
    settle, final = startup_settling(time, rise)
    assert settle == pytest.approx(100e-9 * math.log(100), rel=0.02)
    assert final == pytest.approx(150e-6, rel=1e-6)
    print("drifts of 0.2 % and 1 % over the record, against half the 1 % band")
    settle, _ = startup_settling(time, rise * (1 + 0.002 * time / 2.5e-6))
    assert settle == pytest.approx(100e-9 * math.log(100), rel=0.05)
    with pytest.raises(MeasurementError):
        startup_settling(time, rise * (1 + 0.01 * time / 2.5e-6))
    with pytest.raises(MeasurementError):
        startup_settling(time, -rise)


# power-down current

def pd_current_run(folder, ready_on=1):
    """Run the pd_current deck on a stand-in driver, which has no flip-flops to set, and return its exit code and figures."""
    deck = (ROOT / "benches" / "pd_current.sp").read_text().splitlines()
    driver = (CASES / "pd_current_driver.spice").read_text().replace("ready_on=1", f"ready_on={ready_on}")
    (folder / "driver.spice").write_text(driver)
    lines = [deck[0], ".param vdd=1.2"]
    for line in deck[1:]:
        if line.startswith(".ic "):
            continue
        if line.startswith(".include") and "eurus_driver" in line:
            line = ".include driver.spice"
        lines.append(line.replace("$ROOT", str(ROOT)))
    (folder / "pd_current.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "pd_current.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.endswith("_ua"):
            figures[name.strip()] = float(value)
    return run.returncode, figures, run.stdout + run.stderr


def test_pd_current_counts_every_pin(tmp_path):
    print("running pd_current on a stand-in driver with known pin currents")
    code, figures, output = pd_current_run(tmp_path)
    assert code == 0, output
    assert "error" not in output.lower() and "not available" not in output, output
    assert figures["idd_run_ua"] == pytest.approx(460, rel=1e-3)
    assert figures["vdd_pd_ua"] == pytest.approx(0.304, rel=0.01)
    assert figures["vddo_pd_ua"] == pytest.approx(0.02, rel=0.01)
    assert abs(figures["vsso_pd_ua"]) == pytest.approx(0.07, rel=0.01)
    assert figures["ibias_pd_ua"] == pytest.approx(0.004, rel=0.01)
    assert figures["idd_pd_ua"] == pytest.approx(0.304 + 0.02 + 0.07 + 0.004, rel=0.01)


def test_pd_current_fails_when_ready_is_low(tmp_path):
    print("running pd_current on a stand-in driver whose READY stays low")
    code, _, output = pd_current_run(tmp_path, ready_on=0)
    assert code != 0
    assert "error: the sequencer is not running" in output


# missing and garbled inputs

@pytest.mark.parametrize("bench", ["settle", "loop", "startup", "hd3"])
def test_missing_raw_file_fails(tmp_path, bench):
    code, figures, message = post(bench, tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such raw file" in message


@pytest.mark.parametrize("bench, name", [("settle", "settle.raw"), ("loop", "loop.raw"),
                                         ("startup", "startup_clocked.raw")])
def test_garbled_raw_file_fails(tmp_path, bench, name):
    shutil.copy(CASES / "garbled_raw.txt", tmp_path / name)
    code, figures, message = post(bench, tmp_path)
    assert code != 0
    assert figures == {}
    assert "error:" in message


# wake-up from power-down

def wake_record(iq_tau, out_tau):
    """PD released at 1 us; Iq starts at four times its final value and OUT 50 mV low."""
    time = np.linspace(0, 5e-6, 50001)
    power_down = np.interp(time, [0, 1e-6, 1.001e-6, 5e-6], [1.2, 1.2, 0, 0])
    after = np.clip(time - 1e-6, 0, None)
    iq = np.where(time > 1e-6, 150e-6 * (1 + 3 * np.exp(-after / iq_tau)), 0.0)
    out = np.where(time > 1e-6, 0.6 - 0.05 * np.exp(-after / out_tau), 0.6)
    return time, power_down, {"iq": iq, "out": out}


@pytest.mark.parametrize("iq_tau, out_tau", [(100e-9, 40e-9), (20e-9, 100e-9)])
def test_wake_known_answer_in_both_orders(iq_tau, out_tau):
    print(f"Iq tau {iq_tau * 1e9:.0f} ns, OUT tau {out_tau * 1e9:.0f} ns")
    release, results = wake_settling(*wake_record(iq_tau, out_tau))
    assert release == pytest.approx(1.0005e-6, rel=1e-4)
    assert results["iq"]["final"] == pytest.approx(150e-6, rel=1e-3)
    assert results["iq"]["settle"] == pytest.approx(iq_tau * math.log(300), rel=0.02)
    assert results["out"]["settle"] == pytest.approx(out_tau * math.log(0.05 / 0.006), rel=0.02)
    slowest = max(results, key=lambda name: results[name]["settle"])
    assert slowest == ("iq" if iq_tau > out_tau else "out")


def test_wake_without_release_fails():
    time, power_down, signals = wake_record(100e-9, 40e-9)
    with pytest.raises(MeasurementError):
        wake_settling(time, np.where(time < 1e-6, 0.0, 1.2), signals)
    with pytest.raises(MeasurementError):
        wake_settling(time, np.full_like(time, 1.2), signals)


@pytest.mark.parametrize("bench", ["wake", "mode_change"])
def test_sequenced_missing_and_garbled_raw_fail(tmp_path, bench):
    code, figures, message = post(bench, tmp_path)
    assert code != 0 and figures == {} and "no such raw file" in message
    shutil.copy(CASES / "garbled_raw.txt", tmp_path / f"{bench}.raw")
    code, figures, message = post(bench, tmp_path)
    assert code != 0 and figures == {} and "error:" in message


# mode change while running

def mode_record(first_tau, second_tau, ready_delay=1.1e-6):
    """FOL rises at 3 us and falls at 6 us; OUT moves 0.2 V after a 100 ns synchroniser delay; READY drops at each edge."""
    time = np.linspace(0, 8.5e-6, 85001)
    fol = np.interp(time, [0, 3e-6, 3.001e-6, 6e-6, 6.001e-6, 8.5e-6], [0, 0, 1.2, 1.2, 0, 0])
    out = np.full_like(time, 0.5)
    first = (time >= 3.1e-6) & (time < 6.1e-6)
    out[first] = 0.5 + 0.2 * (1 - np.exp(-(time[first] - 3.1e-6) / first_tau))
    top = 0.5 + 0.2 * (1 - np.exp(-3e-6 / first_tau))
    second = time >= 6.1e-6
    out[second] = top + (0.5 - top) * (1 - np.exp(-(time[second] - 6.1e-6) / second_tau))
    ready = np.full_like(time, 1.2)
    for edge in (3e-6, 6e-6):
        ready[(time >= edge + 50e-9) & (time < edge + ready_delay)] = 0.0
    return time, fol, ready, out


@pytest.mark.parametrize("first_tau, second_tau", [(150e-9, 50e-9), (50e-9, 150e-9)])
def test_mode_change_known_answer_in_both_orders(first_tau, second_tau):
    print(f"first tau {first_tau * 1e9:.0f} ns, second tau {second_tau * 1e9:.0f} ns")
    results = mode_switching(*mode_record(first_tau, second_tau))
    assert [entry["sign"] for entry in results] == [1, -1]
    for entry, tau in zip(results, (first_tau, second_tau)):
        assert entry["ready_fall"] - entry["edge"] == pytest.approx(50e-9, abs=1e-9)
        assert entry["leave"] - entry["edge"] == pytest.approx(100e-9 + tau * 0.01, abs=1.5e-9)
        assert entry["settled"] - entry["edge"] == pytest.approx(100e-9 + tau * math.log(100), rel=0.02)
        assert entry["ready_rise"] - entry["edge"] == pytest.approx(1.1e-6, abs=1e-9)
    slowest = max(results, key=lambda entry: entry["settled"] - entry["edge"])
    assert slowest["sign"] == (1 if first_tau > second_tau else -1)


def test_mode_change_ready_that_never_drops_fails():
    time, fol, ready, out = mode_record(100e-9, 100e-9)
    with pytest.raises(MeasurementError):
        mode_switching(time, fol, np.full_like(time, 1.2), out)


def test_mode_change_ready_that_never_returns_fails():
    time, fol, ready, out = mode_record(100e-9, 100e-9)
    ready[time >= 6e-6] = 0.0
    with pytest.raises(MeasurementError):
        mode_switching(time, fol, ready, out)


def test_edge_and_band_helpers():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where((time > 0.3e-6) & (time < 0.7e-6), 1.0, 0.0)
    assert first_edge(time, signal, 0, +1) == pytest.approx(0.3005e-6, abs=1e-9)
    assert first_edge(time, signal, 0, -1) == pytest.approx(0.7005e-6, abs=1e-9)
    assert first_edge(time, signal, 0.4e-6, -1) == pytest.approx(0.7005e-6, abs=1e-9)
    with pytest.raises(MeasurementError):
        first_edge(time, signal, 0.8e-6, +1)
    assert leave_after(time, signal, 0, 0.0, 0.5) == pytest.approx(0.301e-6, abs=1e-9)
    with pytest.raises(MeasurementError):
        leave_after(time, signal, 0.75e-6, 0.0, 0.5)


# logic levels of the sequencer's outputs

LOGIC_NETS = ["v(xdut.en)", "v(xdut.mode)", "v(ready)",
              "v(xdut.en_bridge)", "v(xdut.mode_bridge)", "v(xdut.ready_bridge)"]


def write_raw(path, traces):
    """Write traces as an ngspice ASCII raw file."""
    names = list(traces)
    lines = ["Title: synthetic record for the measurement tests", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(traces['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(traces["time"])):
        lines.append(f" {point}\t{traces['time'][point]:.12e}")
        lines += [f"\t{traces[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def logic_record(plateau=None, net="v(xdut.ready_bridge)"):
    """A wake-up with clean 100 ps edges: PD falls at 0.3 us, EN rises with it, READY 1.1 us later; optionally a 20 ns mid-rail plateau on one net."""
    time = np.linspace(0, 2.8e-6, 28001)
    pd = np.interp(time, [0, 0.3e-6, 0.301e-6, 2.8e-6], [1.2, 1.2, 0, 0])
    en = np.interp(time, [0, 0.3015e-6, 0.3016e-6, 2.8e-6], [0, 0, 1.2, 1.2])
    ready = np.interp(time, [0, 1.4e-6, 1.4001e-6, 2.8e-6], [0, 0, 1.2, 1.2])
    traces = {"time": time, "v(pd)": pd,
              "iq": np.where(time > 0.3e-6, 150e-6 * (1 + np.exp(-np.clip(time - 0.3e-6, 0, None) / 80e-9)), 0.0),
              "v(out)": np.where(time > 0.3e-6, 0.3 + 0.3 * np.exp(-np.clip(time - 0.3e-6, 0, None) / 60e-9), 0.6),
              "v(vdd)": np.full_like(time, 1.2),
              "v(xdut.en)": en, "v(xdut.mode)": np.zeros_like(time), "v(ready)": ready,
              "v(xdut.en_bridge)": en.copy(), "v(xdut.mode_bridge)": np.zeros_like(time),
              "v(xdut.ready_bridge)": ready.copy()}
    if plateau is not None:
        stuck = (time >= plateau) & (time < plateau + 20e-9)
        traces[net] = np.where(stuck, 0.6, traces[net])
    return traces


def test_midrail_dwell_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    rising = np.interp(time, [0, 40e-9, 50e-9, 100e-9], [0, 0, 1.2, 1.2])
    dwell, start = midrail_dwell(time, rising, 1.2)
    assert dwell == pytest.approx(6e-9, rel=1e-3)
    assert start == pytest.approx(42e-9, rel=1e-3)
    dwell, _ = midrail_dwell(time, 1.2 - rising, 1.2)
    assert dwell == pytest.approx(6e-9, rel=1e-3)
    print("a 10 ns edge to 1.2 V spends 6 ns between 0.2 and 0.8 VDD, and ends mid-rail against a 4 V supply")
    dwell, start = midrail_dwell(time, rising, 4.0)
    assert start == pytest.approx(40e-9 + 10e-9 * 0.8 / 1.2, rel=1e-3)
    assert dwell == pytest.approx(100e-9 - start, rel=1e-3)


def test_midrail_dwell_jumping_over_the_band():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    dwell, start = midrail_dwell(time, np.array([0.0, 0.0, 1.2, 1.2]), 1.2)
    assert dwell == pytest.approx(0.6e-9)
    assert start == pytest.approx(1.2e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_plateau_in_both_orders(order):
    time = np.linspace(0, 200e-9, 20001)
    plateaus = [(30e-9, 3e-9), (120e-9, 8e-9)]
    first, second = [plateaus[index] for index in order]
    starts = [40e-9, 140e-9]
    signal = np.zeros_like(time)
    for begin, (_, length) in zip(starts, (first, second)):
        signal[(time >= begin) & (time < begin + length)] = 0.6
    dwell, start = midrail_dwell(time, signal, 1.2)
    longest = max(first[1], second[1])
    assert dwell == pytest.approx(longest, abs=0.05e-9)
    assert start == pytest.approx(starts[[first[1], second[1]].index(longest)], abs=0.05e-9)


def test_clean_edges_pass_the_logic_check():
    traces = logic_record()
    dwells = check_logic_levels(traces["time"], {name: traces[name] for name in LOGIC_NETS}, 1.2)
    assert set(dwells) == set(LOGIC_NETS)
    assert max(dwells.values()) < 0.1e-9


@pytest.mark.parametrize("net", ["v(ready)", "v(xdut.mode_bridge)"])
def test_midrail_plateau_fails_the_logic_check(net):
    traces = logic_record(plateau=1.0e-6, net=net)
    with pytest.raises(MeasurementError, match="stays between"):
        check_logic_levels(traces["time"], {name: traces[name] for name in LOGIC_NETS}, 1.2)
    short = logic_record(plateau=1.0e-6, net=net)
    short[net] = np.where((short["time"] >= 1.0e-6 + 4e-9) & (short["time"] < 1.0e-6 + 20e-9), 0.0, short[net])
    check_logic_levels(short["time"], {name: short[name] for name in LOGIC_NETS}, 1.2)


def test_logic_check_without_nets_fails():
    with pytest.raises(MeasurementError):
        check_logic_levels(np.linspace(0, 1e-6, 11), {}, 1.2)
    with pytest.raises(MeasurementError):
        midrail_dwell(np.linspace(0, 1e-6, 11), np.zeros(11), 0.0)


def test_wake_post_with_clean_logic(tmp_path):
    print("post step on a synthetic wake-up with clean logic edges")
    write_raw(tmp_path / "wake.raw", logic_record())
    code, figures, message = post("wake", tmp_path)
    assert code == 0, message
    assert figures["ready_us"] == pytest.approx(1.0995, abs=1e-3)
    assert figures["out_final_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["wake_out_us"] == pytest.approx(0.06 * math.log(100), rel=0.02)
    assert "idd_run_ua" not in figures


def test_wake_post_with_midrail_plateau_fails(tmp_path):
    write_raw(tmp_path / "wake.raw", logic_record(plateau=2.0e-6, net="v(xdut.ready_bridge)"))
    code, figures, message = post("wake", tmp_path)
    assert code != 0 and figures == {}
    assert "v(xdut.ready_bridge) stays between" in message


def test_wake_post_without_a_logic_trace_fails(tmp_path):
    shutil.copy(CASES / "wake_without_mode_raw.txt", tmp_path / "wake.raw")
    code, figures, message = post("wake", tmp_path)
    assert code != 0 and figures == {}
    assert "v(xdut.mode) missing" in message


def test_mode_change_post_without_a_logic_trace_fails(tmp_path):
    traces = logic_record()
    traces["v(fol)"] = traces.pop("v(pd)")
    del traces["v(xdut.en_bridge)"]
    write_raw(tmp_path / "mode_change.raw", traces)
    code, figures, message = post("mode_change", tmp_path)
    assert code != 0 and figures == {}
    assert "v(xdut.en_bridge) missing" in message
