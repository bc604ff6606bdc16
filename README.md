# eurus-driver

eurus-driver is a class-AB inverting driver with a gain of -1 for the monitor pin of an
optical-transceiver chip in IHP SG13G2. It carries the received-signal strength and the laser bias
to the module controller. It uses sg13_lv devices only, runs from 1.14 to 1.32 V over 0 to 85 C, and
drives 1 kOhm returned to the common-mode reference in parallel with 2 to 20 pF (10 pF nominal).

The output stage is a split-amplifier stage. Each output device has its own error amplifier of gain
A = 3, so an error amplifier's offset moves the quiescent current by only A Vos / Vov, and a replica
loop copies the quiescent current of 150 uA from a 10 uA reference. A preamplifier with about 17 dB
of gain in front of the two error amplifiers supplies the loop gain.

```
            Rin 20k            Rf 20k
   IN ──/\/\──X──/\/\───────────────────────────────────── OUT (FB)
              │
   VCM ──► [preamp] PMOS pair, rppd loads
              │ PA, PB (0.35 V)
              ├──► [ea_n] PMOS pair, NMOS diode + sink ──────── GN ─► Mn ─┐
              └──► [ea_p] same, folded into a PMOS diode ────── GP ─► Mp ─┴─ OUT ─ 1k ∥ CL ─ VCM
                         ▲ sink gates (VSN)                  [output] + Cc from OUT to PB
   VCM ──► [replica] copy of one ea_n half, Mn/15, loop amplifier ─ VSN
                         ▲ IREF = Iq/15
   IBIAS ─► [bias] cascoded PMOS reference: IBIAS line (tail gates), IREF
```

## Results

Every row of the specification, from `signoff run signoff/eurus.toml` on the schematic netlists
(junction areas and estimated wire loads included), from the local run of `make test` before this
version landed.
CI repeats the run on every landing. The worst value over the corners is given. No row is yet judged
on an extracted layout, because the core is not drawn.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| iq_nominal | 135 to 165 uA | 152.1 uA | tt | schematic | met |
| iq_window (100 samples) | at least 0.95 in 75-260 uA | 1.00 | ss_cold | schematic | met on the schematic, layout pending |
| iq_mc_mean (100 samples) | 75 to 260 uA | 155.8 uA | ss_cold | schematic | met |
| iq_mc_spread (100 samples) | at most 0.25 | 0.081 | ss_cold | schematic | met |
| function_typ | at most 6 % | 2.30 % | tt | schematic | met |
| function | at most 6 % | 2.92 % | ss_hot | schematic | met |
| swing | at most 6 % | 2.54 % | ss_hot, 1.14 V | schematic | met |
| settle | at most 150 ns | 117.1 ns | ss_hot | schematic | met on the schematic, layout pending |
| pm_main (2 and 20 pF) | at least 50 deg | 55.1 deg | ff_cold, 20 pF | schematic | met |
| pm_replica (2 and 20 pF) | at least 50 deg | 77.1 deg | ff_cold, 2 pF | schematic | met |
| startup | at most 2 us | 0.64 us | ss_cold | schematic | met |
| offset (50 samples, 3 sigma) | within 15 mV | -4.8 mV | tt, 1.14 V | schematic | met |
| supply | at most 600 uA | 500.0 uA | tt | schematic | met |
| model_mean | 75 to 260 uA | not measured | ss_cold | model | pending, model not built |
| model_spread | at most 0.25 | not measured | ss_cold | model | pending, model not built |
| hd3 (stretch) | at most -50 dBc | -42.3 dBc | tt | schematic | missed |
| model_yield (stretch) | at least 0.99 | not measured | ss_cold | model | pending, model not built |

`signoff/pending` lists every figure not yet met and every part not yet built. CI prints it.

## Pins

| Pin | Direction | Use |
|---|---|---|
| IN | input | signal, 20 kOhm input resistance to the summing node |
| OUT | output | 1 kOhm to VCM in parallel with 2 to 20 pF |
| VCM | input | common-mode reference, VDD/2, gate current only |
| IBIAS | bias | 10 uA drawn out of the pin by the chip |
| VDD, VSS | supply | 1.14 to 1.32 V |
| VDDO, VSSO | supply | output devices only; the chip ties them to VDD and VSS |

The load returns to the same reference node as the VCM pin. That node must have a source impedance
of 5 Ohm or less. The load current flows into the reference, and a 100 Ohm source would turn the gain
into -1.22. Every testbench feeds VCM and the load from one VDD/2 source through 5 Ohm.

## Running it

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | runs the driver's main benches at the typical corner and prints their figures |
| `make test` | builds the sizing tables, runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make tables` | writes the gm/ID tables used for sizing to `build/gmid/` |
| `make polarity` | sweeps PA-PB with OUT held at VCM and prints the output-device currents |
| `make crossings` | runs the shortest block benches at the crossings of the specification's ranges (`doc/crossings.md`) |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core and the top `eurus_driver` |
| `benches/` | the testbenches that `signoff` runs, one per bench name of the limits file |
| `benches/blocks/` | block testbenches used while sizing, each with its own configuration |
| `eurus/` | the measurement code for settling, phase margin, start-up and distortion |
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | the gm/ID sweep |
| `tests/` | tests of the measurement code, test cases and planted faults |
| `doc/` | the design review table, the design notes and the crossing results |
