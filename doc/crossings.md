# Crossings

The signoff corners hold process, supply, temperature and passives together. The crossings below
pull them apart, at the combinations that the specification's ranges allow and that the corners do
not reach. They run outside CI, once before the corners are closed, with `make crossings`
(`benches/crossings/crossings.toml`). Every figure here is from the schematic netlists, without
mismatch, from the run on the commit that added this page.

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
| bias_dc: IREF (uA) | 10.09 | 10.07 | 10.10 | 10.08 | 10.07 |
| bias_dc: IREF spread over 0.3-0.9 V (%) | 0.35 to 0.94 | 0.34 to 0.76 | 0.92 to 1.04 | 0.48 to 0.83 | 0.40 to 0.76 |
| preamp_dc: output common mode (V) | 0.323 | 0.308 | 0.389 | 0.349 | 0.343 |
| preamp_dc: gain | -6.8 | -8.3 | -10.3 | -9.2 | -9.2 |
| preamp_dc: tail Vsd (V) | 0.314 | 0.156 | 0.338 | 0.225 | 0.178 |
| ea_gain: A of ea_n, ea_p | -2.77, -2.53 | -2.93, -2.75 | -3.18, -3.08 | -2.91, -2.79 | -3.03, -2.88 |
| replica_dc: V(IREF) - VCM (mV) | -1.6 | -0.7 | -1.0 | -0.8 | -0.9 |
| idle: Iq (uA) | 149.4 | 156.6 | 149.7 | 156.1 | 152.9 |
| idle: supply current (uA) | 498 | 505 | 500 | 504 | 498 |
| function: error (% of amplitude) | 3.50 | 2.39 | 1.81 | 2.23 | 2.05 |
| loop: phase margin, 2 pF / 20 pF (deg) | 69.3 / 62.1 | 59.4 / 57.6 | 56.3 / 56.2 | 59.2 / 57.9 | 57.2 / 57.4 |

Every block works at every crossing, and no figure misses its row's limit. The largest function
error is at ff_hot_low (3.50 %, limit 6 %), where the preamplifier gain is lowest.
