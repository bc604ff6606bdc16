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
   PD, RST_N ──► [sequencer] EN = !PD & RST_N (bias switch, clamps on GN, GP and VSN)
   FOL, CLK ──►      "       mode line (input select, NMOS pair), READY
```

The core (ea_n, ea_p, replica and output) is drawn by `layout/eurus_core.py` and every sign-off
bench simulates it extracted. The bias cell, the preamplifier and the enable inverters stay
schematics with estimated wire loads. The power-up sequencer (`rtl/eurus_seq.sv`) goes through the
kit's OpenROAD flow. Its routed gate netlist runs as the kit's standard-cell transistors in the
benches that judge the logic's own current (startup, pd_current, pd_sweep), and in Icarus through
ngspice's d_cosim, with each output reaching the analog part through one kit buffer at transistor
level, in the benches where only its timing acts (wake, mode_change). The datasheet, `doc/datasheet.md`, is the user guide.

## Modes

| RST_N | PD | FOL | Mode | OUT |
|---|---|---|---|---|
| high | low | low | inverting, OUT - VCM = -(IN - VCM) | driven |
| high | low | high | unity-gain follower, OUT = IN, from 0.15 V to VDD - 0.15 V | driven |
| high | high | either | power-down, leakage only | high impedance, held at VCM by the load |
| low | either | either | reset, as power-down | high impedance |

In follower mode a transmission gate moves the preamplifier's non-inverting input from VCM to IN, and
a complementary NMOS pair, folded into PA and PB through cascoded PMOS sources, takes over as the
input common mode rises. The feedback network is not switched, so the main loop keeps its feedback
factor of 0.5.

EN is PD and RST_N combined by gates, without the clock. The sequencer's clocked part raises READY
20 clocks (1 us at 20 MHz) after EN rises and drops it at once with EN. READY is also low whenever
FOL differs from MODE, so it falls within gate delays of a FOL write. MODE follows FOL through two
synchronising flip-flops and moves only two clocks after READY has fallen, and READY rises again 16
clocks after the last change of MODE. In power-down the sequencer's clock is gated by the kit's clock
gate.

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
| PD | input | power-down, active high, VDD logic level, acts without the clock |
| FOL | input | follower mode, active high, VDD logic level, synchronised to CLK |
| CLK | input | housekeeping clock, 1 to 20 MHz, may be stopped |
| RST_N | input | power-on reset, active low, acts without the clock |
| READY | output | high when OUT is valid |
| VDD, VSS | supply | 1.14 to 1.32 V |
| VDDO, VSSO | supply | output devices only; the chip ties them to VDD and VSS |

The load returns to the same reference node as the VCM pin. That node must have a source impedance
of 5 Ohm or less. The load current flows into the reference, and a 100 Ohm source would turn the gain
into -1.22. Every testbench feeds VCM and the load from one VDD/2 source through 5 Ohm, and draws
IBIAS through a 10 uA sink with a 50 mV knee.

## Results

Every row of the specification and the project's own rows, from the `signoff run` of every
configuration inside `.ci/run` on a clean clone of commit eac095e (four corners, SIGNOFF PASS for
`signoff/eurus.toml` and `signoff/eurus_core.toml`). Every bench
simulates the extracted core (capacitance only) with the bias cell, the preamplifier and the enable
inverters as schematics; the sign-off tool prints such a row as met on the schematic, because not
every block is drawn. The model rows come from the `model` bench at ss_cold, which composes Iq from
Monte Carlo runs of each block alone. CI repeats the run on
every landing. The worst value over the corners is given, and the margin is its distance from the
limit. `doc/datasheet.md` gives min, typical and max for each row, and the same rows on the
all-schematic netlist.

| Row | Limit | Worst value | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| iq_nominal | 135 to 165 uA | 153.6 uA | tt | 11.4 uA | extracted core | met |
| iq_window (100 samples) | at least 0.95 in 75 to 260 uA | 1.00 | ss_cold | 0.05 | extracted core | met |
| iq_mc_mean (100 samples) | 75 to 260 uA | 159.4 uA | ss_cold | 84.4 uA | extracted core | met |
| iq_mc_spread (100 samples) | at most 0.25 | 0.127 | ss_cold | 0.123 | extracted core | met |
| function_typ | at most 6 % | 2.66 % | tt | 3.34 % | extracted core | met |
| function | at most 6 % | 3.31 % | ss_hot | 2.69 % | extracted core | met |
| swing | at most 6 % | 3.13 % | ss_hot, 1.14 V | 2.87 % | extracted core | met |
| settle | at most 150 ns | 121.5 ns | ss_hot | 28.5 ns | extracted core | met |
| pm_main (2 to 20 pF) | at least 50 deg | 59.6 deg | ff_cold, 20 pF | 9.6 deg | extracted core | met |
| pm_replica (2 to 20 pF) | at least 50 deg | 75.3 deg | ff_cold, 2 pF | 25.3 deg | extracted core | met |
| startup, from the supplies rising, RST_N released at 0.2 us, CLK at 1 MHz and stopped | at most 2 us | 0.75 us | ss_cold | 1.25 us | extracted core with the sequencer's gates | met |
| offset (50 samples, 3 sigma) | within 15 mV | 4.35 mV | tt, 1.14 V | 10.65 mV | extracted core | met |
| supply | at most 600 uA | 501.2 uA | tt | 98.8 uA | extracted core | met |
| model_mean | 75 to 260 uA | 155.3 uA | ss_cold | 80.3 uA | model | met |
| model_spread | at most 0.25 | 0.146 | ss_cold | 0.104 | model | met |
| model_mean_err_pct (goal) | at most 20 % | 2.5 % | ss_cold | 17.5 % | model against extracted core | met |
| model_sigma_err_pct (goal) | at most 20 % | 12.3 % | ss_cold | 7.7 % | model against extracted core | met |
| hd3 (stretch) | at most -50 dBc | -37.7 dBc | tt | missed by 12.3 dB | extracted core | missed, printed |
| model_yield (stretch) | at least 0.99 | 0.9999 | ss_cold | 0.0099 | model | met |

The project's own rows come from the same run, at every corner unless the row names one. The follower
row at fast, 1.14 V and 85 C is a crossing that once failed (`doc/crossings.md`), kept in its own
configuration. The benches marked with the sequencer's gates run its routed netlist on the kit's
standard-cell transistors, and those marked with the sequencer in Icarus run it through d_cosim, both
with CLK at 20 MHz.

| Row | Limit | Worst value | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| pm_main_mc (30 samples) | at least 50 deg | 56.4 deg | ff_cold, 20 pF | 6.4 deg | extracted core | met |
| pd_current, every pin, CLK at 20 MHz | at most 1 uA | 0.56 uA | ff_cold | 0.44 uA | extracted core with the sequencer's gates | met |
| pd_current_target (stretch) | at most 0.1 uA | 0.31 uA | tt | missed by 0.21 uA | extracted core with the sequencer's gates | missed, printed |
| wake, OUT moving to 0.3 V | at most 2 us | 0.51 us | ff_cold | 1.49 us | extracted core with the sequencer in Icarus | met |
| wake_ready, READY after Iq and OUT settle | at least 0 us | 0.45 us | ff_cold | 0.45 us | extracted core with the sequencer in Icarus | met |
| supply_clocked, CLK at 20 MHz, from pd_current | at most 600 uA | 509.1 uA | tt | 90.9 uA | extracted core with the sequencer's gates | met |
| reset_iq, RST_N low | at most 1 uA | 0.024 uA | ss_hot | 0.976 uA | extracted core with the sequencer's gates | met |
| mode_ready_lead, READY falls before OUT moves | at least 95 ns | 211.8 ns | ff_cold | 116.8 ns | extracted core with the sequencer in Icarus | met |
| mode_ready_margin, READY rises after OUT settles | at least 0 us | 0.42 us | ss_hot | 0.42 us | extracted core with the sequencer in Icarus | met |
| pd_toggle, Iq spread over three wakes, OUT near 0.3 V | at most 1 % | 0.00093 % | ss_hot | 0.999 % | extracted core | met |
| pd_toggle, OUT spread over three wakes | at most 1 mV | 0.0017 mV | ss_hot | 0.998 mV | extracted core | met |
| pd_sweep_vddo, PD high, IN swept | at most 1 uA | 0.0069 uA | ss_hot | 0.993 uA | extracted core with the sequencer's gates | met |
| pd_sweep_vsso, PD high, IN swept | at most 1 uA | 0.013 uA | ss_hot | 0.987 uA | extracted core with the sequencer's gates | met |
| follower (gain error, 1.14 V) | at most 6 % | 4.02 % | ss_hot | 1.98 % | extracted core | met |
| fol_loop (2 to 20 pF) | at least 50 deg | 59.1 deg | ff_cold, 20 pF | 9.1 deg | extracted core | met |
| fol_offset (50 samples, 3 sigma) | within 15 mV | 5.92 mV | tt, 1.14 V | 9.08 mV | extracted core | met |
| seq_failures, testbench against its reference model, SETTLE_CYCLES 3, 4, 16 and 20 | 0 | 0 of 58695 checks | RTL | | logic | met |
| seq_unknown_outputs, reset test | 0 | 0 | RTL | | logic | met |
| seq_gate_failures, seq_gate_unknown_outputs | 0 | 0, 0 in 16476 checks (seq_gate_checks at least 10000) | routed netlist, kit Verilog models | | logic | met |
| seq_route_drc | 0 | 0 | routed sequencer | | flow | met |
| setup and hold slack at 50 MHz, 5 % derate | at least 0 ns | setup 7.79 ns slow, hold 0.13 ns fast | slow 1.08 V 125 C, fast 1.32 V -40 C | | flow | met |
| seq_unconstrained, endpoints no constraint reaches | 0 | 0 | slow and fast | | flow | met |
| follower_ff_hot_low (`signoff/eurus_crossing.toml`) | at most 6 % | 4.61 % | ff, 1.14 V, 85 C | 1.39 % | extracted core | met |
| pd_current_ff_hot_high (`signoff/eurus_crossing.toml`) | at most 1 uA | 1.81 uA | ff, 1.32 V, 85 C | missed by 0.81 uA | extracted core with the sequencer's gates | missed, on `signoff/pending` |

The steady benches (idle, function, swing, settle, hd3, the loop and follower benches and pd_toggle)
simulate `eurus_analog`, the driver without the sequencer, with EN and the mode line held by the bench
through 50 Ohm as the sequencer holds them, because the logic does not act there and its gates made
every run several times slower. The benches with the sequencer's gates on transistors carry `.option
rshunt=1e12 abstol=1e-10` and an internal step of at most 0.5 ns (0.25 ns in pd_current), without
which some corners stopped with "timestep too small" (`doc/design_notes.md`).

`signoff/pending` lists every figure not yet met: the two stretch rows above, the power-down row at
the crossing fast, 1.32 V, 85 C (`signoff/eurus_crossing.toml`), which misses at 1.81 uA after three
recorded attempts, the same row at fast, 1.14 V, 85 C, which misses with CLK running and stopped, and
the supply rejection's design target of 60 dB at 1 MHz, which the `psrr` bench shows at 47.5 dB
(ss_cold). CI prints it. The output impedance (`zout`) and the supply rejection (`psrr`) are curves of
the datasheet, held to no row.

### CI time

The whole of `.ci/run` on a clean clone, with an empty HOME and a read-only copy of the shared folder
beside it, on this machine's 8 cores. This is a measured figure, not a limit that CI checks.

| Run | Commit | Time | Result |
|---|---|---|---|
| first | 5484efb | 738 s (12.3 min) | exit 0 |
| second | 54391d4 | 668 s (11.1 min) | exit 0 |
| third, with the model from block runs | eac095e | 670 s (11.2 min) | exit 0 |

The longest simulations of each run, from the times of each run folder's files. The five longest of
the first two runs are the pd_current runs, and in the third run the model bench is the fifth.

| Simulation | First run | Second run | Third run |
|---|---|---|---|
| pd_current at ss_cold | 146 s | 137 s | 136 s |
| pd_current at ff_cold | 135 s | 112 s | 106 s |
| pd_current at ff, 1.32 V, 85 C (`signoff/eurus_crossing.toml`) | 112 s | 80 s | 89 s |
| pd_current at tt | 111 s | 99 s | 106 s |
| pd_current at ss_hot | 110 s | 104 s | 110 s |
| model at ss_cold (its block runs on four processes) | 86 s | 84 s | 105 s |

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
(for the kit's PCells), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Icarus
Verilog, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off
tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | runs the driver's main benches at the typical corner and prints their figures |
| `make test` | builds the sizing tables, the core's layout and the sequencer through the flow, runs the project's tests, measures the layout rules, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make seq` | runs the sequencer through the kit's OpenROAD flow (`flow/run.sh`): timing at the slow and fast corners, the router's violations, the gate-level testbench and reset test, and the gate netlist for ngspice in `build/seq/eurus_seq.spice` |
| `make model` | runs the quiescent-current model from its block decks at the four corners into `build/model` and prints its figures |
| `make plots` | runs the benches behind the datasheet's curves and writes them to `doc/plots/` (about 20 minutes) |
| `make characterize` | runs every transistor bench on the all-schematic netlist, for the datasheet's schematic table |
| `make datasheet` | writes the datasheet's tables from the last `signoff run`, `make characterize` and `make model` |
| `make cosim` | compiles the sequencer's routed gate netlist with the kit's Verilog models into the Icarus image that wake and mode_change run through d_cosim (`build/cosim/eurus_seq.vvp`) |
| `make seq-power` | simulates the sequencer's gate netlist alone (at tt unless `--process`, `--vdd` and `--temp` are given to `tests/seq/gate_power.py`): enable delays, READY timing and its power-down current |
| `make layout` | draws the core into `build/layout/eurus_core.gds` |
| `make rules` | measures LU.b and the wide-metal spacing on the core's GDS |
| `make layout-png` | writes the picture of the core to `doc/` |
| `make powerdown` | runs the power-down and mode-change benches at the typical corner |
| `make follower` | runs the follower benches at the typical corner |
| `make tables` | writes the gm/ID tables used for sizing to `build/gmid/` |
| `make polarity` | sweeps PA-PB with OUT held at VCM and prints the output-device currents |
| `make crossings` | runs the shortest block benches at the crossings of the specification's ranges (`doc/crossings.md`) |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the core, the analog part `eurus_analog` and the top `eurus_driver` |
| `rtl/` | the power-up sequencer in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow settings, constraints and report scripts |
| `model/` | the quiescent-current model and its block decks |
| `layout/` | the core's layout script and the project's own rule checks |
| `benches/` | the testbenches that `signoff` runs, one per bench name of the limits file |
| `benches/core/` | the bench of the core alone, for `signoff/eurus_core.toml` |
| `benches/blocks/` | block testbenches used while sizing, each with its own configuration |
| `eurus/` | the measurement code for settling, phase margin, start-up, wake-up, mode change and distortion |
| `signoff/` | the configurations, the locked limits and the pending list |
| `scripts/` | the gm/ID sweep, the layout picture, the plots, the datasheet's tables and the netlist converter |
| `tests/` | tests of the measurement code, the model, the plots and the rule checks, test cases and planted faults |
| `tests/seq/` | the sequencer's testbench, reset test and the scripts that read its flow |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the crossing results and the layout picture |
