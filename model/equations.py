"""Quiescent-current model equations"""

import math

import numpy as np
from scipy import stats

WINDOW_UA = (75.0, 260.0)


def pair_gain(gm_pair, gm_diode):
    """A_n = gm_pair / (2 gm_diode): PA-PB to GN through one half of ea_n."""
    return gm_pair / (2.0 * gm_diode)


def folded_gain(gm_pair, gm_diode, gm_fold, gm_pdiode):
    """A_p = gm_pair / (2 gm_diode) gm_fold / gm_pdiode: PA-PB to Mp's source-gate voltage through ea_p's fold."""
    return pair_gain(gm_pair, gm_diode) * gm_fold / gm_pdiode


def device_gain(a, gm_id):
    """k = A (gm/ID): the fraction of Iq moved by one volt at PA-PB."""
    return a * gm_id


def amplifier_error(a, gm_id, vos):
    """dIq/Iq of one error amplifier alone, A Vos (gm/ID), which is 2 A Vos / Vov in square law."""
    return device_gain(a, gm_id) * vos


def offset_from_restoring(amplifier, restoring):
    """Vos of an error amplifier from the PA-PB that restores its gate voltage.

    Raising PA lowers Mn's current through ea_n and raises Mp's through ea_p's fold. An ea_n whose
    device runs high needs a positive PA-PB to restore GN, and an ea_p whose device runs high needs a
    negative one to restore GP, so Vos_n = +x and Vos_p = -x, each positive where its device's current
    rises.
    """
    signs = {"ea_n": 1.0, "ea_p": -1.0}
    if amplifier not in signs:
        raise ValueError(f"no error amplifier {amplifier}")
    return signs[amplifier] * np.asarray(restoring, dtype=float)


def loop_weights(k_n, k_p):
    """Shares of Mn's and of Mp's own error in Iq once the main loop has balanced them.

    With x = PA-PB, Mn carries Iq0 (1 + e_n - k_n x) and Mp carries Iq0 (1 + e_p + k_p x), because the
    fold in ea_p inverts. The loop moves x until the two currents agree, x = (e_n - e_p) / (k_n + k_p),
    and then Iq = Iq0 (1 + (k_p e_n + k_n e_p) / (k_n + k_p)).
    """
    total = k_n + k_p
    if total <= 0:
        raise ValueError(f"the error amplifiers give no loop gain (k_n {k_n}, k_p {k_p})")
    return k_p / total, k_n / total


def split_error(k_n, k_p, vos_n, vos_p):
    """dIq/Iq from the two amplifiers' offsets, k_n k_p (Vos_n + Vos_p) / (k_n + k_p)."""
    weight_n, weight_p = loop_weights(k_n, k_p)
    return weight_n * k_n * vos_n + weight_p * k_p * vos_p


def device_error(k_n, k_p, error_n, error_p):
    """dIq/Iq from Mn's and Mp's own current errors at fixed gates, (k_p e_Mn + k_n e_Mp) / (k_n + k_p)."""
    weight_n, weight_p = loop_weights(k_n, k_p)
    return weight_n * error_n + weight_p * error_p


def replica_error(k_n, k_p, s_n, s_p, vsni_shift):
    """dIq/Iq from a replica-chain shift of VSNI, (k_p s_n + k_n s_p) / (k_n + k_p) dVSNI.

    s = d ln(I)/dVSNI of Mn (Mp) through its own error amplifier's sinks. Both amplifiers' sinks follow
    VSNI, so the loop does not halve it.
    """
    weight_n, weight_p = loop_weights(k_n, k_p)
    return (weight_n * s_n + weight_p * s_p) * vsni_shift


def reference_error(iref_error):
    """dIq/Iq from the IREF copy, the whole of its relative error, because the replica scales Iq by IREF."""
    return np.asarray(iref_error, dtype=float)


def balance_shift(k_n, k_p, error_n, error_p):
    """PA-PB with which the main loop balances Mn's and Mp's relative errors, (e_n - e_p) / (k_n + k_p)."""
    return (error_n - error_p) / (k_n + k_p)


def nominal_current(iq_n, iq_p, k_n, k_p):
    """Iq0 from the two nominal copies, ln Iq0 = (k_p ln Iq_n + k_n ln Iq_p) / (k_n + k_p).

    Mn carries Iq_n exp(-k_n x) and Mp carries Iq_p exp(k_p x), and the loop sets x where they agree.
    """
    weight_n, weight_p = loop_weights(k_n, k_p)
    if iq_n <= 0 or iq_p <= 0:
        raise ValueError(f"the output stage carries no current (Mn {iq_n}, Mp {iq_p})")
    return math.exp(weight_n * math.log(iq_n) + weight_p * math.log(iq_p))


def nominal_balance(iq_n, iq_p, k_n, k_p):
    """PA-PB at which the two nominal copies agree, ln(Iq_n / Iq_p) / (k_n + k_p)."""
    return math.log(iq_n / iq_p) / (k_n + k_p)


def amplifier_shares(k_n, k_p, sigma_n, sigma_p):
    """sigma(Iq)/Iq of each amplifier's offset alone, k_n k_p sigmaVos / (k_n + k_p)."""
    return split_error(k_n, k_p, sigma_n, 0.0), split_error(k_n, k_p, 0.0, sigma_p)


def draw_iq(iq0, k_n, k_p, s_n, s_p, spreads, count, seed):
    """Iq samples from the block spreads, and the PA-PB shift of each.

    dIq/Iq = IREF error + replica error + split error + device error. spreads holds a (mean, sigma) pair
    for vos_n, vos_p, vsni (V) and iref, mn, mp (fraction of the nominal current).
    """
    generator = np.random.default_rng(seed)
    draws = {name: generator.normal(*spreads[name], count) for name in ("vos_n", "vos_p", "vsni", "iref", "mn", "mp")}
    relative = (reference_error(draws["iref"])
                + replica_error(k_n, k_p, s_n, s_p, draws["vsni"])
                + split_error(k_n, k_p, draws["vos_n"], draws["vos_p"])
                + device_error(k_n, k_p, draws["mn"], draws["mp"]))

    # leave the reference out of PA-PB, because it moves both devices alike
    error_n = k_n * draws["vos_n"] + draws["mn"] + s_n * draws["vsni"]
    error_p = k_p * draws["vos_p"] + draws["mp"] + s_p * draws["vsni"]
    return iq0 * (1.0 + relative), balance_shift(k_n, k_p, error_n, error_p)


def output_offset(balance, preamp_out, a_pre, beta=0.5):
    """OUT - VCM: the preamplifier input needed for the balance, less its own offset, times the noise gain."""
    return (balance - preamp_out) / (a_pre * beta)


def worst_gain(a_n, a_p):
    """The larger A, which the specification's derivation bounds."""
    return max(a_n, a_p)


def unsplit_spread(k_n, k_p, sigma_n, sigma_p):
    """The specification's form, 2 sqrt2 A sigmaVos / Vov, taken with the worse amplifier's k and offset."""
    return math.sqrt(2.0) * max(k_n, k_p) * max(sigma_n, sigma_p)


def spread(samples):
    """sigma / mean, with the sample sigma."""
    samples = np.asarray(samples, dtype=float)
    return float(np.std(samples, ddof=1) / np.mean(samples))


def window_yield(samples, window=WINDOW_UA):
    """Fraction of the samples inside the quiescent-current window."""
    samples = np.asarray(samples, dtype=float)
    return float(np.mean((samples >= window[0]) & (samples <= window[1])))


def gaussian_yield(mean, sigma, window=WINDOW_UA):
    """Fraction of a normal Iq inside the window, which resolves yields that 10,000 samples cannot."""
    return float(stats.norm.cdf(window[1], mean, sigma) - stats.norm.cdf(window[0], mean, sigma))


def dc_output_impedance(g_out, g_feedback, a_pre, g_m, beta=0.5):
    """1 / (g_open (1 + T0)), with T0 = beta |A_pre| G_m / g_open and g_open the open-loop output conductance."""
    g_open = g_out + g_feedback
    loop_gain = beta * abs(a_pre) * g_m / g_open
    return 1.0 / (g_open * (1.0 + loop_gain)), loop_gain


def closed_loop_impedance(z_open, loop_gain):
    """Z_open / (1 + T), the loop opened at FB with OUT unloaded."""
    return np.asarray(z_open) / (1.0 + np.asarray(loop_gain))


def at_frequency(frequency, values, target):
    """A complex trace at one frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    position = np.log10(target)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(position, np.log10(frequency), values.real),
                   np.interp(position, np.log10(frequency), values.imag))


def closed_loop_noise(frequency, density, loop_gain):
    """RMS of an open-loop output noise density (V/rtHz) once the loop divides it by |1 + T|."""
    frequency = np.asarray(frequency, dtype=float)
    power = (np.asarray(density, dtype=float) / np.abs(1.0 + np.asarray(loop_gain))) ** 2
    return float(math.sqrt(np.trapezoid(power, frequency)))
