"""Model bench"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from model import equations
from model.simulation import Runner, SimulationError, inputs_text, nodesets, output_fingers, progress, read_raw

WORKERS = 4
SEEDS = 200
SAMPLES = 10_000
SAMPLE_SEED = 1
NOISE_BAND_HZ = (1e3, 100e6)
SPOT_HZ = 1e6
BLOCKS = ("xbias", "xpre", "xcore")

OPERATING = ["vtp_v", "vsn_v", "pair_cm_v", "iref_ua", "mn_ua", "mp_ua"]
GAINS = ["mn_ua", "mp_ua", "k_n", "k_p", "balance_x_mv", "iq_balance_ua", "s_n", "s_p", "g_out_s", "a_pre"]
DEVICES = ["gmid_mn", "gmid_mp", "gmid_diode_n", "gmid_diode_p", "gmid_pair", "vov_mn_v", "vov_mp_v",
           "vov_diode_n_v", "vov_diode_p_v", "diode_n_ua", "diode_p_ua", "sink_ua", "pair_ua", "gm_ratio_n",
           "feedback_ohm"]
MISMATCH = ["vsn_v", "mn_ua", "mp_ua", "iref_ua", "preamp_out_mv"]
RPPD = ["rppd_ohm", "rppd_noise_ratio"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run the model as a signoff command bench")
    return {name: os.environ[name] for name in names}


def simulate(runner, kelvin, fingers):
    """Every block simulation, four ngspice processes at a time."""
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        return simulate_on(pool, runner, kelvin, fingers)
    finally:
        # drop the seeds still queued, so that a failed simulation ends the bench at once
        pool.shutdown(wait=True, cancel_futures=True)


def simulate_on(pool, runner, kelvin, fingers):
    # start from the blocks at rest, whose voltages every later deck starts from
    progress("block simulations: operating point, opened main loop, rppd noise")
    operating = pool.submit(runner.run, "operating", "operating", OPERATING)
    loop = pool.submit(runner.run, "loop", "loop", [])
    rppd = pool.submit(runner.run, "rppd_noise", "rppd_noise", RPPD, inputs_text(control={"kelvin": kelvin}))
    rest, where = operating.result()
    nominal = {"vtp_nominal": rest["vtp_v"], "vsni_nominal": rest["vsn_v"], "pair_cm_nominal": rest["pair_cm_v"]}
    shared = inputs_text(nominal, cards=nodesets(where / "operating_nodes.txt"))

    # run the gains, the mismatch seeds and the devices
    progress(f"block simulations: gains, devices and {SEEDS} mismatch seeds on {WORKERS} processes")
    gains = pool.submit(runner.run, "gains", "gains", GAINS, shared)
    reference = pool.submit(runner.run, "mismatch", "mismatch/nominal", MISMATCH, shared)
    seeds = [pool.submit(runner.run, "mismatch", f"mismatch/seed_{seed:04d}", MISMATCH, shared, seed)
             for seed in range(1, SEEDS + 1)]
    gain = gains.result()[0]
    sizes = {"mn_w": fingers["mn"][1], "mn_l": fingers["mn"][2], "mp_w": fingers["mp"][1], "mp_l": fingers["mp"][2]}
    currents = {"mn_finger_a": gain["iq_balance_ua"] * 1e-6 / fingers["mn"][0],
                "mp_finger_a": gain["iq_balance_ua"] * 1e-6 / fingers["mp"][0]}
    devices = pool.submit(runner.run, "devices", "devices", DEVICES, inputs_text(nominal | sizes, currents))
    samples = []
    for done, future in enumerate(seeds, 1):
        samples.append(future.result()[0])
        if done % 50 == 0:
            progress(f"  {done} of {SEEDS} seeds done")
    return {"operating": rest, "gains": gain, "devices": devices.result()[0], "reference": reference.result()[0],
            "seeds": samples, "loop": loop.result()[1], "rppd": rppd.result()[0]}


def block_spreads(results, k_n, k_p):
    """Offsets of each error amplifier and the replica chain's error, from the block Monte Carlo.

    Each sample holds one core with its replica loop closed, so the replica's shift of VSN is taken
    out of Mn's and Mp's currents before they are referred to PA-PB.
    """
    reference, seeds, gain = results["reference"], results["seeds"], results["gains"]
    mn = np.array([seed["mn_ua"] for seed in seeds])
    mp = np.array([seed["mp_ua"] for seed in seeds])
    vsn_shift = np.array([seed["vsn_v"] for seed in seeds]) - reference["vsn_v"]
    preamp = np.array([seed["preamp_out_mv"] for seed in seeds]) - reference["preamp_out_mv"]
    vos_n = (mn / reference["mn_ua"] * np.exp(-gain["s_n"] * vsn_shift) - 1.0) / k_n
    vos_p = (mp / reference["mp_ua"] * np.exp(-gain["s_p"] * vsn_shift) - 1.0) / k_p
    replica = equations.replica_error(k_n, k_p, gain["s_n"], gain["s_p"], vsn_shift)

    def pair(values):
        return float(np.mean(values)), float(np.std(values, ddof=1))

    return {"vos_n": pair(vos_n), "vos_p": pair(vos_p), "replica": pair(replica), "preamp": pair(preamp * 1e-3)}


def block_noise(path):
    """Open-loop output noise density of each block, summed from its devices' .noise contributions."""
    raw = read_raw(path, ["frequency", "onoise_spectrum"])
    names = raw["variables"]
    contributions = [name for name in names
                     if name.startswith("onoise_") and name != "onoise_spectrum" and " " not in name]

    # keep device totals only, because each device also lists its own noise sources under longer names
    known = set(contributions)
    totals = [name for name in contributions
              if not any(name[:cut] in known for cut in range(len(name)) if name[cut] in "_ ")]

    # sum the totals by block, and check them against the whole output noise
    index = {name: position for position, name in enumerate(names)}
    power = {block: np.zeros(len(raw["frequency"])) for block in BLOCKS}
    everything = np.zeros(len(raw["frequency"]))
    for name in totals:
        density = raw["table"][:, index[name]].real
        everything += density ** 2
        path_parts = name.removeprefix("onoise_").split(".")
        if len(path_parts) > 1 and path_parts[1] in power:
            power[path_parts[1]] += density ** 2
    if not np.allclose(everything, raw["onoise_spectrum"].real ** 2, rtol=0.02):
        raise SimulationError(f"{path}: the device contributions do not add up to the total output noise")
    return raw["frequency"].real, {block: np.sqrt(values) for block, values in power.items()}


def quiescent(results):
    """Iq over mismatch, the output offset and the model's own parameters."""
    gain, device = results["gains"], results["devices"]

    # take A of each error amplifier from its gain to the output current and the device's gm/ID
    a_n = abs(gain["k_n"]) / device["gmid_mn"]
    a_p = abs(gain["k_p"]) / device["gmid_mp"]
    k_n = equations.device_gain(a_n, device["gmid_mn"])
    k_p = equations.device_gain(a_p, device["gmid_mp"])
    spreads = block_spreads(results, k_n, k_p)

    # draw Iq and the balance of PA-PB, then the preamplifier's own offset
    iq0 = gain["iq_balance_ua"]
    iq, balance = equations.draw_iq(iq0, k_n, k_p, spreads, SAMPLES, SAMPLE_SEED)
    preamp = np.random.default_rng(SAMPLE_SEED + 1).normal(*spreads["preamp"], SAMPLES)
    vos_out = equations.output_offset(gain["balance_x_mv"] * 1e-3 + balance, preamp, gain["a_pre"])

    # split the spread into the amplifiers' share and the replica's
    sigma_n, sigma_p = spreads["vos_n"][1], spreads["vos_p"][1]
    amplifiers = np.hypot(equations.split_error(k_n, k_p, sigma_n, 0.0), equations.split_error(k_n, k_p, 0.0, sigma_p))

    figures = {
        "iq_mean_ua": float(np.mean(iq)),
        "iq_spread": equations.spread(iq),
        "yield": equations.window_yield(iq),
        "yield_gaussian": equations.gaussian_yield(float(np.mean(iq)), float(np.std(iq, ddof=1))),
        "vos_out_sigma_mv": float(np.std(vos_out, ddof=1) * 1e3),
        "iq_nominal_ua": iq0,
        "iq_spread_amplifiers": float(amplifiers),
        "iq_spread_replica": spreads["replica"][1],
        "iq_spread_unsplit": equations.unsplit_spread(k_n, k_p, sigma_n, sigma_p),
        "a_n": a_n,
        "a_p": a_p,
        "a_max": equations.worst_gain(a_n, a_p),
        "gm_ratio_n": device["gm_ratio_n"],
        "k_n_per_v": k_n,
        "k_p_per_v": k_p,
        "vos_n_sigma_mv": sigma_n * 1e3,
        "vos_p_sigma_mv": sigma_p * 1e3,
        "vos_n_mean_mv": spreads["vos_n"][0] * 1e3,
        "vos_p_mean_mv": spreads["vos_p"][0] * 1e3,
        "replica_mean_pct": spreads["replica"][0] * 100,
        "preamp_vos_sigma_mv": spreads["preamp"][1] / abs(gain["a_pre"]) * 1e3,
    }
    for name in ["gmid_mn", "gmid_mp", "gmid_diode_n", "gmid_diode_p", "gmid_pair",
                 "vov_mn_v", "vov_mp_v", "vov_diode_n_v", "vov_diode_p_v"]:
        figures[name] = device[name]
    return figures, iq, k_n + k_p


def impedance(results, k_total):
    """Closed-loop output impedance from the open-loop output conductance and the return ratio."""
    gain, device, loop = results["gains"], results["devices"], results["loop"]

    # close the loop at DC on the block gains
    g_m = k_total * gain["iq_balance_ua"] * 1e-6
    zout_dc, loop_gain_dc = equations.dc_output_impedance(gain["g_out_s"], 1.0 / device["feedback_ohm"],
                                                          gain["a_pre"], g_m)

    # close it at the spot frequency on the opened loop's AC results
    opened = read_raw(loop / "loop_open.raw", ["frequency", "t_open"])
    unloaded = read_raw(loop / "loop_zout.raw", ["frequency", "v(out)"])
    loop_gain = equations.at_frequency(opened["frequency"].real, opened["t_open"], SPOT_HZ)
    z_open = equations.at_frequency(unloaded["frequency"].real, unloaded["v(out)"], SPOT_HZ)
    return {"zout_dc_ohm": zout_dc,
            "zout_1mhz_ohm": abs(complex(equations.closed_loop_impedance(z_open, loop_gain))),
            "loop_gain_dc": loop_gain_dc,
            "loop_gain_1mhz": abs(loop_gain)}


def output_noise(results):
    """Output-noise estimate over the band, each block's open-loop noise divided by |1 + T| with the load."""
    loop = results["loop"]
    frequency, densities = block_noise(loop / "loop_noise.raw")
    loaded = read_raw(loop / "loop_load.raw", ["frequency", "t_load"])
    band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    loop_gain = np.array([equations.at_frequency(loaded["frequency"].real, loaded["t_load"], spot)
                          for spot in frequency[band]])
    noise = {block: equations.closed_loop_noise(frequency[band], densities[block][band], loop_gain)
             for block in BLOCKS}
    return {"noise_out_uvrms": float(np.sqrt(sum(value ** 2 for value in noise.values())) * 1e6),
            "noise_preamp_uvrms": noise["xpre"] * 1e6,
            "noise_core_uvrms": noise["xcore"] * 1e6,
            "noise_bias_uvrms": noise["xbias"] * 1e6}


def model(results, fingers):
    figures, iq, k_total = quiescent(results)
    figures |= impedance(results, k_total) | output_noise(results)
    figures |= {"rppd_noise_ratio": results["rppd"]["rppd_noise_ratio"], "mn_fingers": fingers["mn"][0],
                "mp_fingers": fingers["mp"][0], "mismatch_seeds": len(results["seeds"])}
    first = ["iq_mean_ua", "iq_spread", "yield", "vos_out_sigma_mv", "zout_dc_ohm", "zout_1mhz_ohm", "noise_out_uvrms"]
    return {name: figures[name] for name in first} | figures, iq


def main():
    try:
        settings = environment()
        folder = pathlib.Path(settings["SIGNOFF_DIR"])
        netlist = pathlib.Path(settings["SIGNOFF_NETLIST"])
        fingers = output_fingers(netlist.read_text())
        progress(f"model at {settings['SIGNOFF_CORNER']}: Mn in {fingers['mn'][0]} fingers, Mp in {fingers['mp'][0]}")
        runner = Runner(folder, settings["SIGNOFF_HEADER"], netlist)
        results = simulate(runner, float(settings["SIGNOFF_TEMP"]) + 273.15, fingers)

        # refuse the noise estimate if rppd is silent in .noise, because the resistors would be left out
        ratio = results["rppd"]["rppd_noise_ratio"]
        if not 0.9 <= ratio <= 1.1:
            raise SimulationError(f"rppd gives {ratio:.3g} of its thermal noise in .noise")
        figures, iq = model(results, fingers)
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the samples for the datasheet's histogram
    samples = folder / "iq_samples_ua.txt"
    header = (f"Iq samples in uA, generated by the eurus-driver model from block simulations at "
              f"{settings['SIGNOFF_CORNER']}, {SAMPLES} draws with seed {SAMPLE_SEED}")
    np.savetxt(samples, iq, fmt="%.4f", header=header, comments="# ")
    progress(f"wrote {samples}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
