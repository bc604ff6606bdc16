"""Model bench"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from model import equations
from model.simulation import (Runner, SimulationError, block_fingers, inputs_text, output_fingers, progress,
                              read_raw)

WORKERS = 4
SEEDS = 200
SAMPLES = 10_000
SAMPLE_SEED = 1
NOISE_BAND_HZ = (1e3, 100e6)
SPOT_HZ = 1e6
BLOCKS = ("xbias", "xpre", "xcore")

# figures of every run of a block, then those of its nominal run alone
RESULTS = {
    "bias": (["vtp_v", "iref_ua"], []),
    "preamp": (["preamp_out_mv", "pair_cm_v"], ["a_pre", "feedback_ohm"]),
    "replica": (["vsni_v", "iref_node_v"], []),
    "ea_n": (["restore_v", "gn_v"], ["diode_ua", "sink_ua", "pair_ua", "gm_pair_s", "gm_diode_s", "gm_ratio_gds",
                                     "gmid_diode", "gmid_pair", "sink_ratio", "gain", "sink_gain"]),
    "ea_p": (["restore_v", "gp_v"], ["diode_ua", "fold_ua", "sink_ua", "pair_ua", "gm_pair_s", "gm_diode_s",
                                     "gm_fold_s", "gm_pdiode_s", "gm_ratio_gds", "gmid_diode", "gmid_pair",
                                     "sink_ratio", "gain", "sink_gain"]),
    "output": (["mn_ua", "mp_ua"], ["gmid_mn", "gmid_mp", "vov_mn_v", "vov_mp_v", "gmid_mn_step", "gmid_mp_step",
                                    "g_out_s"]),
}
RPPD = ["rppd_ohm", "rppd_noise_ratio"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run the model as a signoff command bench")
    return {name: os.environ[name] for name in names}


class Blocks:
    """Runs of each block alone, nominal first, then one process per mismatch seed."""

    def __init__(self, runner, pool):
        self.runner = runner
        self.pool = pool

    def nominal(self, block, parameters):
        every, alone = RESULTS[block]
        inputs = inputs_text(parameters, {"nominal": 1, "gate_nominal": 0.0})
        return self.pool.submit(lambda: self.runner.run(block, f"{block}/nominal", every + alone, inputs)[0])

    def seeds(self, block, parameters, gate=0.0):
        inputs = inputs_text(parameters, {"nominal": 0, "gate_nominal": gate})
        return [self.pool.submit(lambda seed=seed: self.runner.run(block, f"{block}/seed_{seed:04d}", RESULTS[block][0],
                                                                   inputs, seed)[0])
                for seed in range(1, SEEDS + 1)]


def simulate(runner, kelvin):
    """Every block simulation, four ngspice processes at a time."""
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        return simulate_on(pool, runner, kelvin)
    finally:
        # drop the runs still queued, so that a failed simulation ends the bench at once
        pool.shutdown(wait=True, cancel_futures=True)


def simulate_on(pool, runner, kelvin):
    blocks = Blocks(runner, pool)
    rppd = pool.submit(runner.run, "rppd_noise", "rppd_noise", RPPD, inputs_text(control={"kelvin": kelvin}))

    # pass each block's nominal output to the blocks that it feeds
    progress("nominal block runs: bias, preamplifier and replica, error amplifiers, output")
    nominal = {"bias": blocks.nominal("bias", {}).result()}
    voltages = {"vtp_nominal": nominal["bias"]["vtp_v"], "iref_nominal": nominal["bias"]["iref_ua"] * 1e-6}
    preamp, replica = blocks.nominal("preamp", voltages), blocks.nominal("replica", voltages)
    nominal |= {"preamp": preamp.result(), "replica": replica.result()}
    voltages |= {"pair_cm_nominal": nominal["preamp"]["pair_cm_v"], "vsni_nominal": nominal["replica"]["vsni_v"]}
    ea_n, ea_p = blocks.nominal("ea_n", voltages), blocks.nominal("ea_p", voltages)
    nominal |= {"ea_n": ea_n.result(), "ea_p": ea_p.result()}
    voltages |= {"gn_nominal": nominal["ea_n"]["gn_v"], "gp_nominal": nominal["ea_p"]["gp_v"]}
    nominal["output"] = blocks.nominal("output", voltages).result()

    # open the main loop of the error amplifiers and the output pair at the replica block's VSNI
    loop = pool.submit(runner.run, "loop", "loop", [], inputs_text(voltages))

    # run every block's mismatch seeds on the nominal voltages of its neighbours
    progress(f"block Monte Carlo: {SEEDS} seeds of each of {len(RESULTS)} blocks on {WORKERS} processes")
    gates = {"ea_n": voltages["gn_nominal"], "ea_p": voltages["gp_nominal"]}
    pending = {block: blocks.seeds(block, voltages, gates.get(block, 0.0)) for block in RESULTS}
    seeds = {}
    for block, futures in pending.items():
        seeds[block] = [future.result() for future in futures]
        progress(f"  {block}: {len(futures)} seeds done")
    return {"nominal": nominal, "seeds": seeds, "loop": loop.result()[1], "rppd": rppd.result()[0]}


def block_spreads(results):
    """Mean and sigma of each block's Monte Carlo against its own nominal run."""
    nominal, seeds = results["nominal"], results["seeds"]

    def values(block, name):
        return np.array([seed[name] for seed in seeds[block]])

    def pair(samples):
        return float(np.mean(samples)), float(np.std(samples, ddof=1))

    def offset(block):
        return pair(equations.offset_from_restoring(block, values(block, "restore_v") - nominal[block]["restore_v"]))

    missing = [block for block in RESULTS if block not in nominal or len(seeds.get(block, ())) < 2]
    if missing:
        raise SimulationError(f"too few block results of {', '.join(missing)} for a spread")
    return {
        "vos_n": offset("ea_n"),
        "vos_p": offset("ea_p"),
        "vsni": pair(values("replica", "vsni_v") - nominal["replica"]["vsni_v"]),
        "iref": pair(values("bias", "iref_ua") / nominal["bias"]["iref_ua"] - 1.0),
        "mn": pair(values("output", "mn_ua") / nominal["output"]["mn_ua"] - 1.0),
        "mp": pair(values("output", "mp_ua") / nominal["output"]["mp_ua"] - 1.0),
        "preamp": pair((values("preamp", "preamp_out_mv") - nominal["preamp"]["preamp_out_mv"]) * 1e-3),
    }


def amplifier_gains(nominal):
    """A of each error amplifier from its gm ratio, k = A (gm/ID) of its output device, and the sink terms."""
    ea_n, ea_p, output = nominal["ea_n"], nominal["ea_p"], nominal["output"]
    a_n = equations.pair_gain(ea_n["gm_pair_s"], ea_n["gm_diode_s"])
    a_p = equations.folded_gain(ea_p["gm_pair_s"], ea_p["gm_diode_s"], ea_p["gm_fold_s"], ea_p["gm_pdiode_s"])
    return {"a_n": a_n, "a_p": a_p,
            "k_n": equations.device_gain(a_n, output["gmid_mn"]),
            "k_p": equations.device_gain(a_p, output["gmid_mp"]),
            "s_n": ea_n["sink_gain"] * output["gmid_mn"],
            "s_p": ea_p["sink_gain"] * output["gmid_mp"]}


def quiescent(results, fingers):
    """Iq over mismatch, the output offset and the model's own parameters."""
    nominal = results["nominal"]
    ea_n, ea_p, output = nominal["ea_n"], nominal["ea_p"], nominal["output"]
    gains = amplifier_gains(nominal)
    k_n, k_p, s_n, s_p = gains["k_n"], gains["k_p"], gains["s_n"], gains["s_p"]
    spreads = block_spreads(results)

    # compose Iq0 from the replica's VSNI, each diode at that VSNI and the output's copy of it
    iq0 = equations.nominal_current(output["mn_ua"], output["mp_ua"], k_n, k_p)
    balance0 = equations.nominal_balance(output["mn_ua"], output["mp_ua"], k_n, k_p)

    # draw Iq and the balance of PA-PB, then the preamplifier's own offset
    iq, balance = equations.draw_iq(iq0, k_n, k_p, s_n, s_p, spreads, SAMPLES, SAMPLE_SEED)
    preamp = np.random.default_rng(SAMPLE_SEED + 1).normal(*spreads["preamp"], SAMPLES)
    a_pre = nominal["preamp"]["a_pre"]
    vos_out = equations.output_offset(balance0 + balance, preamp, a_pre)

    # split the spread by mechanism
    sigma_n, sigma_p = spreads["vos_n"][1], spreads["vos_p"][1]
    share_n, share_p = equations.amplifier_shares(k_n, k_p, sigma_n, sigma_p)
    weight_n, weight_p = equations.loop_weights(k_n, k_p)

    figures = {
        "iq_mean_ua": float(np.mean(iq)),
        "iq_spread": equations.spread(iq),
        "yield": equations.window_yield(iq),
        "yield_gaussian": equations.gaussian_yield(float(np.mean(iq)), float(np.std(iq, ddof=1))),
        "vos_out_mean_mv": float(np.mean(vos_out) * 1e3),
        "vos_out_sigma_mv": float(np.std(vos_out, ddof=1) * 1e3),
        "iq_nominal_ua": iq0,
        "iq_nominal_n_ua": output["mn_ua"],
        "iq_nominal_p_ua": output["mp_ua"],
        "vsni_nominal_v": nominal["replica"]["vsni_v"],
        "iref_nominal_ua": nominal["bias"]["iref_ua"],
        "copy_n": output["mn_ua"] / ea_n["diode_ua"],
        "copy_n_fingers": fingers["mn"] / fingers["diode_n"],
        "copy_p": output["mp_ua"] / ea_p["fold_ua"],
        "copy_p_fingers": fingers["mp"] / fingers["diode_p"],
        "iq_spread_amplifiers": float(np.hypot(share_n, share_p)),
        "iq_spread_ea_n": share_n,
        "iq_spread_ea_p": share_p,
        "iq_spread_replica": abs(equations.replica_error(k_n, k_p, s_n, s_p, spreads["vsni"][1])),
        "iq_spread_iref": spreads["iref"][1],
        "iq_spread_devices": float(np.hypot(weight_n * spreads["mn"][1], weight_p * spreads["mp"][1])),
        "iq_spread_unsplit": equations.unsplit_spread(k_n, k_p, sigma_n, sigma_p),
        "a_n": gains["a_n"],
        "a_n_gds": ea_n["gm_ratio_gds"],
        "a_n_measured": ea_n["gain"],
        "a_p": gains["a_p"],
        "a_p_gds": ea_p["gm_ratio_gds"],
        "a_p_measured": ea_p["gain"],
        "a_max": equations.worst_gain(gains["a_n"], gains["a_p"]),
        "k_n_per_v": k_n,
        "k_p_per_v": k_p,
        "s_n_per_v": s_n,
        "s_p_per_v": s_p,
        "vos_n_sigma_mv": sigma_n * 1e3,
        "vos_p_sigma_mv": sigma_p * 1e3,
        "vos_n_mean_mv": spreads["vos_n"][0] * 1e3,
        "vos_p_mean_mv": spreads["vos_p"][0] * 1e3,
        "vsni_sigma_mv": spreads["vsni"][1] * 1e3,
        "vsni_mean_mv": spreads["vsni"][0] * 1e3,
        "iref_sigma_pct": spreads["iref"][1] * 100,
        "mn_sigma_pct": spreads["mn"][1] * 100,
        "mp_sigma_pct": spreads["mp"][1] * 100,
        "preamp_vos_sigma_mv": spreads["preamp"][1] / abs(a_pre) * 1e3,
        "a_pre": a_pre,
        "gmid_mn": output["gmid_mn"],
        "gmid_mp": output["gmid_mp"],
        "gmid_mn_step": output["gmid_mn_step"],
        "gmid_mp_step": output["gmid_mp_step"],
        "vov_mn_v": output["vov_mn_v"],
        "vov_mp_v": output["vov_mp_v"],
        "gmid_diode_n": ea_n["gmid_diode"],
        "gmid_diode_p": ea_p["gmid_diode"],
        "gmid_pair": ea_n["gmid_pair"],
    }
    return figures, iq, k_n + k_p, iq0


def impedance(results, k_total, iq0):
    """Closed-loop output impedance, at DC from the block gains, at the spot frequency from the opened loop."""
    nominal, loop = results["nominal"], results["loop"]

    # close the loop at DC on the block gains
    g_m = k_total * iq0 * 1e-6
    zout_dc, loop_gain_dc = equations.dc_output_impedance(nominal["output"]["g_out_s"],
                                                          1.0 / nominal["preamp"]["feedback_ohm"],
                                                          nominal["preamp"]["a_pre"], g_m)

    # close it at the spot frequency on the opened loop's AC results
    opened = read_raw(loop / "loop_open.raw", ["frequency", "t_open"])
    unloaded = read_raw(loop / "loop_zout.raw", ["frequency", "v(out)"])
    loop_gain = equations.at_frequency(opened["frequency"].real, opened["t_open"], SPOT_HZ)
    z_open = equations.at_frequency(unloaded["frequency"].real, unloaded["v(out)"], SPOT_HZ)
    return {"zout_dc_ohm": zout_dc,
            "zout_1mhz_ohm": abs(complex(equations.closed_loop_impedance(z_open, loop_gain))),
            "loop_gain_dc": loop_gain_dc,
            "loop_gain_1mhz": abs(loop_gain)}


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
    figures, iq, k_total, iq0 = quiescent(results, fingers)
    figures |= impedance(results, k_total, iq0) | output_noise(results)
    figures |= {"rppd_noise_ratio": results["rppd"]["rppd_noise_ratio"], "mn_fingers": fingers["mn"],
                "mp_fingers": fingers["mp"], "mismatch_seeds": SEEDS}
    first = ["iq_mean_ua", "iq_spread", "yield", "vos_out_sigma_mv", "zout_dc_ohm", "zout_1mhz_ohm",
             "noise_out_uvrms"]
    return {name: figures[name] for name in first} | figures, iq


def check_fingers(schematic, simulated):
    """Refuse a simulated core whose Mn or Mp differs from the schematics that the block runs take."""
    for device in ("mn", "mp"):
        if simulated[device][0] != schematic[device]:
            raise SimulationError(f"{device} has {simulated[device][0]} fingers in the simulated core and "
                                  f"{schematic[device]} in the block schematics")


def main():
    try:
        settings = environment()
        folder = pathlib.Path(settings["SIGNOFF_DIR"])
        netlist = pathlib.Path(settings["SIGNOFF_NETLIST"])
        fingers = block_fingers()
        check_fingers(fingers, output_fingers(netlist.read_text()))
        progress(f"model at {settings['SIGNOFF_CORNER']}: Mn in {fingers['mn']} fingers, Mp in {fingers['mp']}")
        runner = Runner(folder, settings["SIGNOFF_HEADER"], netlist)
        results = simulate(runner, float(settings["SIGNOFF_TEMP"]) + 273.15)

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
