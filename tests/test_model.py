"""Quiescent-current model tests"""

import math
import os
import pathlib
import stat
import subprocess
import sys

import numpy as np
import pytest

from model import equations
from model.bench import RESULTS, block_noise, block_spreads, check_fingers
from model.simulation import (SimulationError, block_fingers, corner_header, device_fingers, log_errors,
                              output_fingers, read_figures, read_raw)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EA_P = RESULTS["ea_p"][0] + RESULTS["ea_p"][1]


# error split of the main loop

def test_split_error_hand_computed():
    # k_n k_p (Vos_n + Vos_p) / (k_n + k_p) = 40 * 60 * 3 mV / 100
    assert equations.split_error(40.0, 60.0, 1e-3, 2e-3) == pytest.approx(0.072, rel=1e-12)


def test_balance_gives_mn_and_mp_one_current():
    k_n, k_p, vos_n, vos_p = 40.0, 60.0, 1e-3, 2e-3
    x = equations.balance_shift(k_n, k_p, k_n * vos_n, k_p * vos_p)
    mn = 1 + k_n * vos_n - k_n * x
    mp = 1 + k_p * vos_p + k_p * x
    assert mn == pytest.approx(mp, rel=1e-12)
    assert mn - 1 == pytest.approx(equations.split_error(k_n, k_p, vos_n, vos_p), rel=1e-12)


def test_equal_k_halves_the_sum_of_the_offsets():
    # k (Vos_n + Vos_p) / 2, half of what one amplifier alone would give with both offsets
    k = 58.0
    assert equations.split_error(k, k, 1e-3, 3e-3) == pytest.approx(k * 4e-3 / 2, rel=1e-12)
    assert equations.split_error(k, k, 2e-3, 0.0) == pytest.approx(equations.amplifier_error(3.0, k / 3.0, 2e-3) / 2)


def test_doubling_one_sigma_moves_its_share_as_the_equation_gives():
    # each share is k_n k_p sigma / (k_n + k_p) = 24 sigma with k 40 and 60
    k_n, k_p, sigma_n, sigma_p = 40.0, 60.0, 1.5e-3, 2.0e-3
    share_n, share_p = equations.amplifier_shares(k_n, k_p, sigma_n, sigma_p)
    doubled_n, same_p = equations.amplifier_shares(k_n, k_p, 2 * sigma_n, sigma_p)
    assert share_n == pytest.approx(24 * 1.5e-3, rel=1e-12)
    assert doubled_n == pytest.approx(2 * share_n, rel=1e-12)
    assert same_p == pytest.approx(share_p, rel=1e-12)

    # the drawn spread moves from hypot(a, b) to hypot(2a, b)
    quiet = {"vsni": (0.0, 0.0), "iref": (0.0, 0.0), "mn": (0.0, 0.0), "mp": (0.0, 0.0)}
    before, _ = equations.draw_iq(150.0, k_n, k_p, -44.0, -44.0,
                                  quiet | {"vos_n": (0.0, sigma_n), "vos_p": (0.0, sigma_p)}, 10_000, 3)
    after, _ = equations.draw_iq(150.0, k_n, k_p, -44.0, -44.0,
                                 quiet | {"vos_n": (0.0, 2 * sigma_n), "vos_p": (0.0, sigma_p)}, 10_000, 3)
    expected = math.hypot(2 * share_n, share_p) / math.hypot(share_n, share_p)
    assert equations.spread(after) / equations.spread(before) == pytest.approx(expected, rel=0.03)


def test_swapped_sign_of_ea_p_is_caught():
    # a stand-in pair of amplifiers whose ea_p raises Mp's current by k_p * 1 mV
    k_n, k_p, offset_p = 40.0, 60.0, 1e-3

    def mn(x):
        return 150.0 * math.exp(-k_n * x)

    def mp(x, offset=offset_p):
        return 150.0 * math.exp(k_p * (x + offset))

    # Iq where the loop balances the two devices, found by bisection
    low, high = -0.01, 0.01
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if mn(middle) > mp(middle) else (low, middle)
    balanced = mn(low)

    # the block run sees the PA-PB that brings Mp back to its nominal current
    restoring = -offset_p
    assert mp(restoring) == pytest.approx(150.0)
    vos_p = float(equations.offset_from_restoring("ea_p", restoring))
    modelled = 150.0 * (1 + equations.split_error(k_n, k_p, 0.0, vos_p))
    swapped = 150.0 * (1 + equations.split_error(k_n, k_p, 0.0, -vos_p))
    assert balanced > 150.0
    assert modelled == pytest.approx(balanced, rel=2e-3)
    assert abs(swapped - balanced) > 0.02 * balanced


def test_offset_signs_of_the_two_amplifiers():
    assert float(equations.offset_from_restoring("ea_n", 1e-3)) == 1e-3
    assert float(equations.offset_from_restoring("ea_p", 1e-3)) == -1e-3
    with pytest.raises(ValueError):
        equations.offset_from_restoring("ea_q", 1e-3)


def test_device_errors_weighted_in_both_orders():
    # Mn's error counts k_p / (k_n + k_p), Mp's k_n / (k_n + k_p)
    assert equations.device_error(40.0, 60.0, 0.01, 0.0) == pytest.approx(0.006, rel=1e-12)
    assert equations.device_error(40.0, 60.0, 0.0, 0.01) == pytest.approx(0.004, rel=1e-12)
    assert equations.device_error(60.0, 40.0, 0.01, 0.0) == pytest.approx(0.004, rel=1e-12)


def test_nominal_current_where_the_copies_balance():
    k_n, k_p, iq_n, iq_p = 40.0, 60.0, 150.0, 165.0
    iq0 = equations.nominal_current(iq_n, iq_p, k_n, k_p)
    x = equations.nominal_balance(iq_n, iq_p, k_n, k_p)
    assert iq_n * math.exp(-k_n * x) == pytest.approx(iq0, rel=1e-12)
    assert iq_p * math.exp(k_p * x) == pytest.approx(iq0, rel=1e-12)
    assert x < 0
    assert equations.nominal_current(150.0, 165.0, 50.0, 50.0) == pytest.approx(math.sqrt(150.0 * 165.0))
    assert equations.nominal_current(165.0, 150.0, 40.0, 60.0) == pytest.approx(165.0 ** 0.6 * 150.0 ** 0.4)
    with pytest.raises(ValueError):
        equations.nominal_current(0.0, 165.0, k_n, k_p)


def test_gm_ratios_of_the_two_amplifiers():
    # 2 mS / (2 * 0.25 mS) = 4, then the fold's 0.2 mS into the PMOS diode's 0.25 mS
    assert equations.pair_gain(2e-3, 0.25e-3) == pytest.approx(4.0, rel=1e-12)
    assert equations.folded_gain(2e-3, 0.25e-3, 0.2e-3, 0.25e-3) == pytest.approx(3.2, rel=1e-12)
    assert equations.folded_gain(2e-3, 0.25e-3, 0.25e-3, 0.2e-3) == pytest.approx(5.0, rel=1e-12)


def test_amplifier_error_in_square_law():
    # gm/ID = 2/Vov, so A Vos (gm/ID) = 2 A Vos / Vov: 2 * 3 * 2.5 mV / 0.1 V
    assert equations.amplifier_error(3.0, 2 / 0.1, 2.5e-3) == pytest.approx(0.15, rel=1e-12)


def test_unsplit_spread_is_the_specification_bound():
    # 2 sqrt2 A sigmaVos / Vov with A = 3.5, 2.5 mV and 0.1 V is just under 25 %
    k = equations.device_gain(3.5, 2 / 0.1)
    assert equations.unsplit_spread(k, k, 2.5e-3, 2.5e-3) == pytest.approx(2 * math.sqrt(2) * 3.5 * 2.5e-3 / 0.1)
    assert equations.unsplit_spread(k, k, 2.5e-3, 2.5e-3) == pytest.approx(0.2475, abs=1e-4)


def test_equal_amplifiers_halve_their_spread_and_the_replica_adds_whole():
    # sigma = k sigmaVos / sqrt2 for two equal amplifiers, and a 5 % IREF error is not halved
    k, sigma = 60.0, 1e-3
    alone = {"vos_n": (0.0, sigma), "vos_p": (0.0, sigma), "vsni": (0.0, 0.0), "iref": (0.0, 0.0),
             "mn": (0.0, 0.0), "mp": (0.0, 0.0)}
    iq, _ = equations.draw_iq(150.0, k, k, -44.0, -44.0, alone, 10_000, 7)
    assert equations.spread(iq) == pytest.approx(k * sigma / math.sqrt(2), rel=0.03)
    with_reference = alone | {"iref": (0.0, 0.05)}
    iq, _ = equations.draw_iq(150.0, k, k, -44.0, -44.0, with_reference, 10_000, 7)
    assert equations.spread(iq) == pytest.approx(math.hypot(k * sigma / math.sqrt(2), 0.05), rel=0.03)
    assert np.mean(iq) == pytest.approx(150.0, rel=0.01)


def test_replica_shift_moves_iq_whole_and_leaves_the_balance():
    # 1 mV of VSNI at s = -44 /V on both sides is -4.4 % of Iq, with PA-PB unmoved
    still = {name: (0.0, 0.0) for name in ("vos_n", "vos_p", "iref", "mn", "mp")}
    iq, balance = equations.draw_iq(150.0, 40.0, 60.0, -44.0, -44.0, still | {"vsni": (1e-3, 0.0)}, 10, 1)
    assert iq == pytest.approx(np.full(10, 150.0 * (1 - 0.044)))
    assert balance == pytest.approx(np.zeros(10), abs=1e-15)


def test_replica_error_follows_both_sinks():
    assert equations.replica_error(60.0, 60.0, -44.0, -44.0, 1e-3) == pytest.approx(-0.044, rel=1e-12)
    assert equations.replica_error(40.0, 60.0, -40.0, -50.0, 1e-3) == pytest.approx(-(0.6 * 40 + 0.4 * 50) * 1e-3)


def test_window_yield_counts_the_limits_in():
    assert equations.window_yield([70.0, 75.0, 150.0, 260.0, 261.0]) == pytest.approx(0.6)


def test_gaussian_yield_of_a_centred_window():
    # the window 75 to 260 uA around 167.5 uA is +-92.5 uA, so +-1 sigma at 92.5 uA
    assert equations.gaussian_yield(167.5, 92.5) == pytest.approx(0.682689, rel=1e-5)
    assert equations.gaussian_yield(167.5, 46.25) == pytest.approx(0.954500, rel=1e-5)


def test_output_offset_through_the_noise_gain():
    # (1 mV - 0.2 mV) / (-10 * 0.5)
    assert equations.output_offset(1e-3, 0.2e-3, -10.0) == pytest.approx(-0.16e-3, rel=1e-12)


# worst picks, both orders

def test_worst_gain_in_both_orders():
    assert equations.worst_gain(3.16, 2.65) == 3.16
    assert equations.worst_gain(2.65, 3.16) == 3.16


def test_unsplit_spread_takes_the_worse_of_each_in_both_orders():
    first = equations.unsplit_spread(60.0, 50.0, 1e-3, 2e-3)
    second = equations.unsplit_spread(50.0, 60.0, 2e-3, 1e-3)
    assert first == pytest.approx(math.sqrt(2) * 60.0 * 2e-3)
    assert second == pytest.approx(first)


# output impedance and noise

def test_dc_output_impedance_hand_computed():
    # g_open 200 uS, T0 = 0.5 * 10 * 18 mS / 200 uS = 450, Z = 1 / (200 uS * 451)
    impedance, loop_gain = equations.dc_output_impedance(180e-6, 20e-6, -10.0, 18e-3)
    assert loop_gain == pytest.approx(450.0)
    assert impedance == pytest.approx(1 / (200e-6 * 451), rel=1e-12)


def test_closed_loop_impedance():
    assert complex(equations.closed_loop_impedance(5000.0, 499.0)) == pytest.approx(10.0)
    assert abs(complex(equations.closed_loop_impedance(5000.0, 1000j))) == pytest.approx(5.0, rel=1e-5)


def test_at_frequency_reads_the_sweep_and_refuses_outside_it():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    values = np.array([1, 2, 3, 4, 5]) + 1j * np.array([0, 0, 0, -1, -2])
    assert equations.at_frequency(frequency, values, 1e6) == pytest.approx(4 - 1j)
    assert equations.at_frequency(frequency, values, math.sqrt(1e6 * 1e7)) == pytest.approx(4.5 - 1.5j)
    with pytest.raises(ValueError):
        equations.at_frequency(frequency, values, 1e8)


def test_flat_noise_over_the_band():
    # 10 nV/rtHz over 1 kHz to 100 MHz is 100 uV, and a loop gain of 1 halves it
    frequency = np.logspace(3, 8, 51)
    density = np.full(frequency.size, 10e-9)
    assert equations.closed_loop_noise(frequency, density, np.zeros(frequency.size)) == pytest.approx(100e-6, rel=1e-4)
    assert equations.closed_loop_noise(frequency, density, np.ones(frequency.size)) == pytest.approx(50e-6, rel=1e-4)


def test_block_noise_sums_device_totals_by_block():
    frequency, blocks = block_noise(CASES / "model_noise_raw.txt")
    assert list(frequency) == [1e3, 1e6, 1e9]
    assert blocks["xpre"] == pytest.approx([5e-8] * 3)
    assert blocks["xcore"] == pytest.approx([2e-8] * 3)
    assert blocks["xbias"] == pytest.approx([0.0] * 3)


# block results

def test_read_figures_of_a_block_log():
    figures = read_figures((CASES / "model_ea_p.log").read_text(), EA_P, "ea_p/nominal")
    assert figures["gain"] == pytest.approx(2.67975)
    assert figures["restore_v"] == pytest.approx(-5.10438e-06)
    assert figures["gp_v"] == pytest.approx(0.66328)


def test_missing_block_result_names_the_block():
    with pytest.raises(SimulationError, match="ea_p/nominal: block result gain is missing"):
        read_figures((CASES / "model_ea_p_missing.log").read_text(), EA_P, "ea_p/nominal")


def test_garbled_block_result_names_the_block():
    with pytest.raises(SimulationError, match="ea_p/nominal: block result gain = 2.67o75 is not a number"):
        read_figures((CASES / "model_ea_p_garbled.log").read_text(), EA_P, "ea_p/nominal")


def test_result_that_is_not_finite_fails():
    with pytest.raises(SimulationError, match="not finite"):
        read_figures("mn_ua = nan\n", ["mn_ua"], "output/seed_0001")


def test_ngspice_errors_are_found():
    log = "Doing analysis\nError: measure  balance_x  when(WHEN) : out of interval\nk_n = 1\n"
    assert log_errors(log) == ["Error: measure  balance_x  when(WHEN) : out of interval"]
    assert log_errors((CASES / "model_ea_p.log").read_text()) == []


def test_garbled_raw_file_fails():
    with pytest.raises(SimulationError):
        read_raw(CASES / "model_noise_garbled_raw.txt", ["frequency", "onoise_spectrum"])


def test_raw_file_names_with_spaces():
    raw = read_raw(CASES / "model_noise_raw.txt", ["frequency", "onoise_n.xpre.xrin.nr1_body thermal noise"])
    assert raw["onoise_n.xpre.xrin.nr1_body thermal noise"] == pytest.approx([4e-8] * 3)


def test_mismatch_header_from_the_corner():
    nominal = (CASES / "model_header.spice").read_text()
    sample = corner_header(nominal, seed=17)
    assert "cornerMOSlv.lib mos_ss_mismatch" in sample
    assert "cornerRES.lib res_wcs_mismatch" in sample
    assert "cornerDIO.lib dio_ss\n" in sample
    assert ".option seed=17 " in sample
    assert "_mismatch" not in corner_header(sample)
    with pytest.raises(SimulationError):
        corner_header(".temp 0\n", seed=3)


def test_output_fingers_extracted_and_schematic():
    extracted = output_fingers((CASES / "model_netlist_extracted.spice").read_text())
    assert extracted["mn"] == (2, pytest.approx(3.2e-6), pytest.approx(0.25e-6))
    assert extracted["mp"] == (3, pytest.approx(6.4e-6), pytest.approx(0.25e-6))
    schematic = output_fingers((CASES / "model_netlist_schematic.spice").read_text())
    assert schematic["mn"] == (15, pytest.approx(3.2e-6), pytest.approx(0.25e-6))
    assert schematic["mp"] == (38, pytest.approx(6.4e-6), pytest.approx(0.25e-6))


def test_block_fingers_from_the_schematics(tmp_path):
    assert block_fingers() == {"mn": 15, "mp": 38, "diode_n": 1, "diode_p": 2}
    with pytest.raises(SimulationError, match="eurus_output: no schematic"):
        block_fingers(tmp_path)
    with pytest.raises(SimulationError, match="eurus_ea_n: no device XMda"):
        device_fingers("XMdb drain_b drain_b VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1\n", "XMda", "eurus_ea_n")


def test_core_that_differs_from_the_block_schematics_fails():
    schematic = {"mn": 15, "mp": 38, "diode_n": 1, "diode_p": 2}
    check_fingers(schematic, output_fingers((CASES / "model_netlist_schematic.spice").read_text()))
    with pytest.raises(SimulationError, match="mn has 2 fingers in the simulated core and 15"):
        check_fingers(schematic, output_fingers((CASES / "model_netlist_extracted.spice").read_text()))


# block spreads

def block_results(restore_n, restore_p):
    """Two mismatch seeds of every block around a nominal run."""
    nominal = {"bias": {"vtp_v": 0.64, "iref_ua": 10.0}, "preamp": {"preamp_out_mv": 0.0, "pair_cm_v": 0.37},
               "replica": {"vsni_v": 0.42, "iref_node_v": 0.57}, "ea_n": {"restore_v": 1e-5, "gn_v": 0.44},
               "ea_p": {"restore_v": 1e-5, "gp_v": 0.66}, "output": {"mn_ua": 150.0, "mp_ua": 160.0}}
    seeds = {"bias": [{"iref_ua": 10.1}, {"iref_ua": 9.7}],
             "preamp": [{"preamp_out_mv": 2.0}, {"preamp_out_mv": -6.0}],
             "replica": [{"vsni_v": 0.423}, {"vsni_v": 0.419}],
             "ea_n": [{"restore_v": 1e-5 + value} for value in restore_n],
             "ea_p": [{"restore_v": 1e-5 + value} for value in restore_p],
             "output": [{"mn_ua": 153.0, "mp_ua": 160.0}, {"mn_ua": 150.0, "mp_ua": 156.0}]}
    return {"nominal": nominal, "seeds": seeds}


def test_block_spreads_against_the_nominal_runs():
    spreads = block_spreads(block_results([1e-3, 3e-3], [1e-3, 3e-3]))
    assert spreads["vos_n"] == (pytest.approx(2e-3), pytest.approx(math.sqrt(2) * 1e-3))
    assert spreads["vos_p"] == (pytest.approx(-2e-3), pytest.approx(math.sqrt(2) * 1e-3))
    assert spreads["vsni"] == (pytest.approx(1e-3), pytest.approx(math.sqrt(8) * 1e-3))
    assert spreads["iref"][0] == pytest.approx(-0.01)
    assert spreads["mn"][0] == pytest.approx(0.01)
    assert spreads["mp"][0] == pytest.approx(-0.0125)
    assert spreads["preamp"][0] == pytest.approx(-2e-3)


def test_block_spreads_refuse_a_missing_block():
    results = block_results([1e-3, 3e-3], [1e-3, 3e-3])
    del results["seeds"]["replica"]
    with pytest.raises(SimulationError, match="replica"):
        block_spreads(results)
    results = block_results([1e-3, 3e-3], [1e-3, 3e-3])
    results["seeds"]["ea_p"] = results["seeds"]["ea_p"][:1]
    with pytest.raises(SimulationError, match="ea_p"):
        block_spreads(results)


# the bench against a stand-in simulator

FAKE_NGSPICE = """#!/bin/sh
case "$FAKE_MODE" in
    fails) echo "Error: simulation interrupted"; exit 1 ;;
    garbled) echo "vtp_v = 0.6o"; exit 0 ;;
    *) echo "Note: Simulation executed from .control section"; exit 0 ;;
esac
"""


@pytest.mark.parametrize("mode, message", [("missing", "bias/nominal: block result vtp_v is missing"),
                                           ("garbled", "bias/nominal: block result vtp_v = 0.6o is not a number"),
                                           ("fails", "exited with 1")])
def test_bench_exits_non_zero(tmp_path, mode, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    environment = os.environ | {
        "PATH": f"{fake.parent}{os.pathsep}{os.environ['PATH']}", "FAKE_MODE": mode,
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "model_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "model_netlist_schematic.spice"), "SIGNOFF_TEMP": "0",
        "SIGNOFF_CORNER": "ss_cold"}
    run = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert message in run.stderr
    assert " = " not in run.stdout
    assert not (tmp_path / "iq_samples_ua.txt").exists()
