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
   VCM ─[sel]─► [preamp] PMOS pair, rppd loads; NMOS pair folded in for the follower
              │ PA, PB (0.35 V)
              ├──► [ea_n] PMOS pair, NMOS diode + sink ──────── GN ─► Mn ─┐
              └──► [ea_p] same, folded into a PMOS diode ────── GP ─► Mp ─┴─ OUT ─ 1k ∥ CL ─ VCM
                         ▲ sink gates (VSN)                  [output] + Cc from OUT to PB
   VCM ──► [replica] copy of one ea_n half, Mn/15, loop amplifier ─ VSN
                         ▲ IREF = Iq/15
   IBIAS ─[switch]─► [bias] cascoded PMOS reference: VTP (tail gates), IREF
   PD ──► inverter ──► EN, ENB (bias switch, clamps on GN, GP and VSN)
```

The core (ea_n, ea_p, replica and output) is drawn by `layout/eurus_core.py` and every sign-off
bench simulates it extracted. The bias cell, the preamplifier and the enable inverters stay
schematics with estimated wire loads.

## Modes

| PD | FOL | Mode | OUT |
|---|---|---|---|
| low | low | inverting, OUT - VCM = -(IN - VCM) | driven |
| low | high | unity-gain follower, OUT = IN, from 0.15 V to VDD - 0.15 V | driven |
| high | either | power-down, leakage only | high impedance, held at VCM by the load |

In follower mode a transmission gate moves the preamplifier's non-inverting input from VCM to IN, and
a complementary NMOS pair, folded into PA and PB through cascoded PMOS sources, takes over as the
input common mode rises. The feedback network is not switched, so the main loop keeps its feedback
factor of 0.5.

When PD is asserted, EN falls at once and without a clock. A transmission gate cuts the IBIAS pin
from the internal tail gate line, which is pulled to VDD, so the chip's bias sink draws nothing
through the driver. GN is clamped to VSS, GP to VDDO and VSN to VSS. The clamps only hold nodes whose
error amplifiers are already off, and the replica loop restarts from zero at every wake-up. OUT and
Iq are back within 1 % in at most 0.6 us after PD falls.

## Pins

| Pin | Direction | Use |
|---|---|---|
| IN | input | signal, 20 kOhm input resistance to the summing node in inverting mode |
| OUT | output | 1 kOhm to VCM in parallel with 2 to 20 pF |
| VCM | input | common-mode reference, VDD/2, gate current only |
| IBIAS | bias | 10 uA drawn out of the pin by the chip; open in power-down |
| PD | input | power-down, active high, VDD logic level |
| FOL | input | follower mode, active high, VDD logic level |
| VDD, VSS | supply | 1.14 to 1.32 V |
| VDDO, VSSO | supply | output devices only; the chip ties them to VDD and VSS |

The load returns to the same reference node as the VCM pin. That node must have a source impedance
of 5 Ohm or less. The load current flows into the reference, and a 100 Ohm source would turn the gain
into -1.22. Every testbench feeds VCM and the load from one VDD/2 source through 5 Ohm, and draws
IBIAS through a 10 uA sink with a 50 mV knee.

## Results

Every row of the specification, from the local run of `make test` (`signoff run signoff/eurus.toml`,
four corners) on the commit that added this table. Every bench simulates the extracted core
(capacitance only) with the bias cell, the preamplifier and the enable inverters as schematics; the
sign-off tool prints such a row as met on the schematic, because not every block is drawn. CI repeats
the run on every landing. The worst value over the corners is given, and the margin is its distance
from the limit.

| Row | Limit | Worst value | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| iq_nominal | 135 to 165 uA | 153.6 uA | tt | 11.4 uA | extracted core | met |
| iq_window (100 samples) | at least 0.95 in 75 to 260 uA | 1.00 | ss_cold | 0.05 | extracted core | met |
| iq_mc_mean (100 samples) | 75 to 260 uA | 157.8 uA | ss_cold | 82.8 uA | extracted core | met |
| iq_mc_spread (100 samples) | at most 0.25 | 0.122 | ss_cold | 0.128 | extracted core | met |
| function_typ | at most 6 % | 2.66 % | tt | 3.34 % | extracted core | met |
| function | at most 6 % | 3.31 % | ss_hot | 2.69 % | extracted core | met |
| swing | at most 6 % | 3.13 % | ss_hot, 1.14 V | 2.87 % | extracted core | met |
| settle | at most 150 ns | 121.5 ns | ss_hot | 28.5 ns | extracted core | met |
| pm_main (2 to 20 pF) | at least 50 deg | 59.6 deg | ff_cold, 20 pF | 9.6 deg | extracted core | met |
| pm_replica (2 to 20 pF) | at least 50 deg | 75.3 deg | ff_cold, 2 pF | 25.3 deg | extracted core | met |
| startup | at most 2 us | 0.50 us | ss_cold | 1.50 us | extracted core | met |
| offset (50 samples, 3 sigma) | within 15 mV | 5.65 mV | tt, 1.14 V | 9.35 mV | extracted core | met |
| supply | at most 600 uA | 501.2 uA | tt | 98.8 uA | extracted core | met |
| model_mean | 75 to 260 uA | not measured | ss_cold | | model | pending, model not built |
| model_spread | at most 0.25 | not measured | ss_cold | | model | pending, model not built |
| hd3 (stretch) | at most -50 dBc | -37.7 dBc | tt | missed by 12.3 dB | extracted core | missed, printed |
| model_yield (stretch) | at least 0.99 | not measured | ss_cold | | model | pending, model not built |

The project's own rows for phase margin over mismatch, power-down and the follower come from the same
run, at every corner unless the row names one. The follower row at fast, 1.14 V and 85 C is a crossing
that once failed (`doc/crossings.md`), kept in its own configuration.

| Row | Limit | Worst value | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| pm_main_mc (30 samples) | at least 50 deg | 57.7 deg | ff_cold, 20 pF | 7.7 deg | extracted core | met |
| pd_current | at most 1 uA | 0.033 uA | ss_hot | 0.967 uA | extracted core | met |
| pd_current_target (stretch) | at most 0.1 uA | 0.018 uA | tt | 0.082 uA | extracted core | met |
| wake | at most 2 us | 0.58 us | ss_cold | 1.42 us | extracted core | met |
| pd_toggle, Iq spread over three wakes | at most 1 % | 0 % | every corner | 1 % | extracted core | met |
| pd_toggle, OUT spread over three wakes | at most 1 mV | 0 mV | every corner | 1 mV | extracted core | met |
| pd_sweep_vddo, PD high, IN swept | at most 1 uA | 0.0068 uA | ss_hot | 0.993 uA | extracted core | met |
| pd_sweep_vsso, PD high, IN swept | at most 1 uA | 0.013 uA | ss_hot | 0.987 uA | extracted core | met |
| follower (gain error, 1.14 V) | at most 6 % | 4.02 % | ss_hot | 1.98 % | extracted core | met |
| fol_loop (2 to 20 pF) | at least 50 deg | 59.1 deg | ff_cold, 20 pF | 9.1 deg | extracted core | met |
| fol_offset (50 samples, 3 sigma) | within 15 mV | 5.60 mV | tt, 1.14 V | 9.40 mV | extracted core | met |
| follower_ff_hot_low (`signoff/eurus_crossing.toml`) | at most 6 % | 4.61 % | ff, 1.14 V, 85 C | 1.39 % | extracted core | met |

`signoff/pending` lists every figure not yet met and every part not yet built. CI prints it.

## The drawn core

The core is one gdstk script, `layout/eurus_core.py`, which reads the device sizes from the core's
schematic and places every device as rows of identical unit fingers from the kit's PCells. Each row
has its gate tracks on Metal2 above it and its source and drain tracks on Metal2 below it, and every
net that leaves a row runs on its own Metal3 line beside the rows. The MIM capacitors stand in a
column beside those lines and reach them on Metal4.

| Feature | As drawn |
|---|---|
| error-amplifier pairs | ABBA in one row each, 24 + 24 fingers of 8 um, dummies at both ends |
| replica pair device | 24 fingers beside the ea_n pair it copies, in its own n-well |
| Mn row | 15 Mn fingers with the ten NMOS copies of its finger (diodes, fold, cascode stack, replica NMOS) spread among them |
| Mp row | 38 Mp fingers with the 2 fingers of the PMOS diode among them, in one n-well on VDD |
| ratios | every ratio a count of identical fingers (tails in 4 um fingers, sinks in 8 um by 2 um) |
| ties | substrate ties in every NMOS row and n-well ties in every n-well, at most 14 um of fingers apart |
| capacitors | kit cap_cmim: 8 pF replica Miller, 0.8 pF Cc, 1.5 pF on PA, 0.4 pF on PB |
| size | 226.2 um by 170.0 um, 0.0385 mm2 (the plan's budget was 150 um by 150 um) |
| extracted wiring | 2.00 pF in all; GN 125 fF, GP 84 fF, PA 113 fF, PB 126 fF, OUT 147 fF, VSN 147 fF |

These figures are from `signoff run signoff/eurus_core.toml` on the committed script (area and
wiring capacitance from its LVS and extraction, capacitance only) and from a sum over the extracted
netlist per net. The same run passes the kit's DRC deck with zero errors, matches LVS, holds the core's
own row (`core_iq`, the quiescent current of the core alone, 148.2 to 153.2 uA at tt, ss_cold and ff_cold against 135 to 165 uA) and catches the planted layout
fault `substrate_ties_dropped`, which draws ties in the n-wells only. `make rules` measures LU.b
(largest distance from N+ to a tie 9.39 um, limit 20 um) and the wide-metal spacing rules with the
project's own script, with no violation.

![Layout of eurus_core](doc/eurus_core_layout.png)

The picture is made by `make layout-png` from the GDS that `make layout` writes.

## Running it

You need ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module under `$PYTHON_EXE`
(for the kit's PCells), Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | runs the driver's main benches at the typical corner and prints their figures |
| `make test` | builds the sizing tables and the core's layout, runs the measurement and rule-check tests, measures the layout rules, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the core into `build/layout/eurus_core.gds` |
| `make rules` | measures LU.b and the wide-metal spacing on the core's GDS |
| `make layout-png` | writes the picture of the core to `doc/` |
| `make powerdown` | runs the power-down benches at the typical corner |
| `make follower` | runs the follower benches at the typical corner |
| `make tables` | writes the gm/ID tables used for sizing to `build/gmid/` |
| `make polarity` | sweeps PA-PB with OUT held at VCM and prints the output-device currents |
| `make crossings` | runs the shortest block benches at the crossings of the specification's ranges (`doc/crossings.md`) |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core and the top `eurus_driver` |
| `layout/` | the core's layout script and the project's own rule checks |
| `benches/` | the testbenches that `signoff` runs, one per bench name of the limits file |
| `benches/core/` | the bench of the core alone, for `signoff/eurus_core.toml` |
| `benches/blocks/` | block testbenches used while sizing, each with its own configuration |
| `eurus/` | the measurement code for settling, phase margin, start-up, wake-up and distortion |
| `signoff/` | the configurations, the locked limits and the pending list |
| `scripts/` | the gm/ID sweep and the layout picture |
| `tests/` | tests of the measurement code and the rule checks, test cases and planted faults |
| `doc/` | the design review table, the design notes, the crossing results and the layout picture |
