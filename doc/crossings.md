# Crossings

The signoff corners hold process, supply, temperature and passives together. The crossings below
pull them apart, at the combinations that the specification's ranges allow and that the corners do
not reach. They run outside CI, once before the corners are closed, with `make crossings`
(`benches/crossings/crossings.toml`). Every figure here is from the schematic netlists (the crossing
configuration has no layout key, so the core is simulated as its schematic too), without mismatch,
from the run on commit 80206ce. The benches of every block changed since the first cut, and those of
power-down and the follower, were run again for it.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.14 V | 0 C | bcs |
| ff_cold_wcs | ff | 1.32 V | 0 C | wcs |
| sf_cold_low | sf | 1.14 V | 0 C | typical |
| fs_cold_low | fs | 1.14 V | 0 C | typical |

## Results

| Bench and figure | ff_hot_low | ss_cold_bcs | ff_cold_wcs | sf_cold_low | fs_cold_low |
|---|---|---|---|---|---|
| bias_dc: IREF (uA) | 10.09 | 10.06 | 10.10 | 10.08 | 10.07 |
| preamp_dc: output common mode (V) | 0.323 | 0.308 | 0.389 | 0.349 | 0.343 |
| preamp_dc: gain | -6.8 | -8.3 | -10.3 | -9.2 | -9.2 |
| preamp_dc: tail Vsd (V) | 0.314 | 0.156 | 0.338 | 0.225 | 0.178 |
| preamp_dc: X pole (MHz) | 169 | 188 | 144 | 166 | 164 |
| ea_gain: A of ea_n, ea_p | -3.11, -2.68 | -2.98, -2.56 | -3.35, -2.93 | -2.98, -2.58 | -3.16, -2.70 |
| replica_dc: V(IREF) - VCM (mV) | -1.5 | -0.7 | -0.9 | -0.7 | -0.8 |
| idle: Iq (uA) | 150.1 | 157.4 | 150.7 | 157.8 | 152.7 |
| idle: supply current (uA) | 499 | 505 | 501 | 505 | 498 |
| function: error (% of amplitude) | 3.60 | 2.85 | 2.11 | 2.68 | 2.43 |
| swing: gain error at 1.14 V (%) | 3.76 | 2.30 | 1.93 | 1.99 | 1.88 |
| pd_current: power-down current, analog part alone, VDD + VDDO + IBIAS (uA) | 0.413 | 0.005 | 0.028 | 0.011 | 0.008 |
| wake: wake-up (us) | 0.38 | 0.35 | 0.48 | 0.44 | 0.39 |
| follower: gain error at 1.14 V (%) | 4.61 | 3.08 | 2.67 | 2.93 | 2.75 |
| loop: margin, 2 / 5 / 20 pF (deg) | 83.4 / 77.9 / 70.6 | 77.8 / 75.2 / 68.8 | 74.7 / 69.6 / 67.3 | 79.2 / 73.8 / 69.2 | 76.8 / 72.2 / 68.8 |
| fol_loop: margin, 2 / 5 / 20 pF (deg) | 80.2 / 78.7 / 70.3 | 77.0 / 75.3 / 67.5 | 75.8 / 70.7 / 67.5 | 78.8 / 74.6 / 68.5 | 77.9 / 73.1 / 68.4 |

Every block works at every crossing. The follower first missed its 6 % at ff_hot_low (6.47 %), where
its input pair ran near triode at the low end of the range. The pair's n-well is now lifted to VDD in
follower mode, which gives 4.61 % (see the design notes). That case is kept as the row
`follower_ff_hot_low` of `signoff/eurus_crossing.toml`, which CI runs on the extracted core. The
`pd_current` figures predate the sequencer's gates in that bench. The whole driver misses the 1 uA
row at ff_hot_low, as at ff, 1.32 V, 85 C, with CLK at 20 MHz and with CLK stopped
(`signoff/pending`). The loop margins here are lower on the extracted core of the sign-off run, where
the least is 59.6 degrees at ff_cold with 20 pF.
