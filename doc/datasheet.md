# eurus-driver datasheet

eurus-driver is a class-AB output driver for the monitor pin of an optical-transceiver chip in IHP
SG13G2. It carries the received-signal strength and the laser bias to the module controller. In its
normal mode it is an inverting stage of gain -1 around VCM, set by two equal rppd resistors, and it
drives 1 kOhm returned to VCM in parallel with 2 to 20 pF. A follower mode and a power-down mode are
selected by logic pins, and a small sequencer tells the controller when OUT is valid.

The output stage is a split-amplifier stage. Each output device (Mn and Mp) has its own error
amplifier of small gain A, so an error amplifier's offset moves the quiescent current Iq by only
A Vos / Vov. A replica of one error-amplifier half, with a scaled copy of Mn, sets Iq to 150 uA
through a local loop. A preamplifier of about 17 dB in front of the two error amplifiers supplies the
loop gain. Only sg13_lv devices, rppd resistors and cap_cmim capacitors are used.

## Pins

| Pin | Direction | Description |
|---|---|---|
| IN | input | signal input, 20 kOhm to the summing node in inverting mode |
| OUT | output | driver output, 1 kOhm to VCM in parallel with 2 to 20 pF |
| VCM | input | common-mode reference at VDD/2, gate current only |
| IBIAS | bias | 10 uA drawn out of the pin by the chip's bias sink; cut from the driver in power-down |
| PD | input | power-down, active high, acts without the clock |
| FOL | input | follower mode, active high, synchronised to CLK |
| CLK | input | housekeeping clock, 1 to 20 MHz; may be stopped |
| RST_N | input | reset from the chip's power-on reset, active low, acts without the clock |
| READY | output | high when OUT is valid |
| VDD, VSS | supply | 1.14 to 1.32 V; also the sequencer's supply |
| VDDO, VSSO | supply | Mn and Mp only; tie them to VDD and VSS on the chip |

Every logic pin swings between VSS and VDD.

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| load resistance to VCM | | 1 | | kOhm |
| load capacitance | 2 | 10 | 20 | pF |
| bias current drawn from IBIAS | | 10 | | uA |
| source impedance of the VCM and load reference node | | | 5 | Ohm |
| clock frequency | 1 | | 20 | MHz |

The load returns to the same node as the VCM pin. Its current flows into that node, and through a
100 Ohm reference it would feed back into the preamplifier's non-inverting input and turn the gain into
-1.22. You must therefore feed the node from a source of 5 Ohm or less. Every testbench of the project
does so, and draws IBIAS through a 10 uA sink with a 50 mV knee, as a real mirror would.

## Modes and sequence

| RST_N | PD | FOL | Mode | OUT | READY |
|---|---|---|---|---|---|
| high | low | low | inverting, OUT - VCM = -(IN - VCM) | driven | high after the settling count |
| high | low | high | unity-gain follower, OUT = IN, from 0.15 V to VDD - 0.15 V | driven | high after the settling count |
| high | high | either | power-down, leakage only | high impedance, held at VCM by the load | low |
| low | either | either | reset, as power-down | high impedance | low |

The analog enable is EN = !PD & RST_N, built from gates and without a clock. The driver therefore
powers down at once when PD rises, even with CLK stopped, and it starts as soon as RST_N rises, before
CLK runs. In power-down a transmission gate cuts the IBIAS pin from the internal tail gate line, so the
chip's bias sink draws nothing through the driver. GN is clamped to VSS, GP to VDDO and the replica's
sink gate VSN to VSS. The clamps only hold nodes whose error amplifiers are already off, and the
replica loop restarts from zero at every wake-up.

The clocked part of the sequencer only reports when OUT is valid. READY is high only when OUT is
valid in the mode that FOL asks for, and follows these rules.

| Rule | How |
|---|---|
| READY is low whenever FOL differs from MODE | READY = ready_reg AND EN AND (FOL XNOR MODE), so it falls within gate delays of a FOL write, before any synchroniser |
| MODE moves only after READY has been low for `LEAD_CYCLES` clocks | default 2 |
| READY rises only `SETTLE_CYCLES` clocks after the last change of MODE | the count restarts on every change of MODE, the handover from FOL to the register included |
| `SETTLE_CYCLES` is at least 3 | checked when the RTL is elaborated |

| Interval | Clocks | At 20 MHz | At 1 MHz |
|---|---|---|---|
| lead of READY over MODE (`LEAD_CYCLES`) | 2 | 0.1 us | 2 us |
| MODE after a FOL write with READY high (two synchronising flip-flops, then the lead) | 4 to 5 | 0.2 to 0.25 us | 4 to 5 us |
| READY after the last change of MODE (`SETTLE_CYCLES`) | 16 | 0.8 us | 16 us |
| READY after EN rises (synchroniser, handover, count) | 20 | 1.0 us | 20 us |

READY falls at once with EN. Do not sample OUT while READY is low. While the clocked part is in reset,
or while CLK has not yet run after a wake-up, the mode line follows FOL directly. In power-down the
sequencer's clock is stopped by the kit's clock gate (sg13g2_lgcp_1), because its 11 flip-flops would
otherwise draw several uA at 20 MHz. The clock gate's own clock input still switches, so stop CLK in
power-down where the lowest current matters.

Choose `SETTLE_CYCLES` for your clock so that the count lasts at least the wake-up and mode-change
times in the tables below (at most 0.76 us and 0.55 us).

Hold RST_N low until VDD has reached 1.14 V, the lowest VDD at which you may release it. EN follows
RST_N and PD without a clock, so a driver released during a slow supply ramp is enabled at a VDD
where nothing is characterised. A DC sweep of VDD with the driver enabled (ss_cold, extracted core,
a deck run once outside the sign-off) gave 590 to 640 uA from 0.6 to 1.08 V, above the 600 uA supply
limit, against 500 uA at 1.14 V. No figure of this datasheet holds below 1.14 V.

In power-down OUT is not a pure high impedance. It sees 40 kOhm to IN through Rf and Rin in series,
besides the load's return to VCM.

READY does not detect a missing bias current. It counts clocks only, so READY rises with IBIAS open
although OUT is not driven.

In follower mode a transmission gate moves the preamplifier's non-inverting input from VCM to IN. A
complementary NMOS pair, folded into PA and PB through cascoded PMOS sources, takes over as the input
common mode rises. The feedback network is not switched, so the main loop keeps its feedback factor of
0.5 and its margin.

## The gain A of the error amplifiers

The quiescent-current error of one error amplifier is dIq/Iq = A Vos / Vov, where Vos is the
amplifier's input-referred offset and Vov the output device's overdrive. With two independent offsets,
sigma(dIq/Iq) = 2 sqrt2 A sigmaVos / Vov. At 1.2 V the output devices run near 0.1 V of overdrive. For
a spread of at most 25 % with sigmaVos = 2.5 mV, A may be at most 3.5, so A = 3. A is set by a gm ratio,
A = gm_pair / (2 gm_diode), because each side of the PMOS pair drives one NMOS diode and the gate sees
half of PA - PB. A = 3 therefore needs gm_pair = 6 gm_diode, and with the pair in weak inversion each
half-tail carries about 3.4 times its diode's current.

The input common mode is 0.57 V at the low supply, so each pair must fit its Vsg and its tail's
saturation voltage into that at slow, 0 C. The pairs therefore run in weak inversion on single-device
tails.

The model bench (`model`) measures the gains and spreads that enter this argument from runs of each
block alone (bias, preamplifier, replica, ea_n, ea_p and output), with 200 Monte Carlo seeds per block
on the kit's mismatch sections. The block runs use the blocks' schematics, because the drawn core is
extracted flat and only its capacitance differs at DC. The figures below are from `make model` at
ss_cold, and the model table below gives them at every corner.

| Quantity | ea_n | ea_p |
|---|---|---|
| A as the gm ratio, gm_pair / (2 gm_diode) | 3.86 | 3.55 |
| A with the pair's and the sink's gds on the diode node | 3.12 | 2.82 |
| A measured from PA-PB to the output gate | 3.12 | 2.68 |
| sigma Vos, input-referred, the PA-PB that restores the nominal gate voltage | 1.50 mV | 1.95 mV |
| gm/ID of the output device | 18.6 /V | 21.4 /V |
| effective Vov, 2 / (gm/ID) | 107 mV | 94 mV |

The plain gm ratio lies about 24 % above the measured gain, because the pair's and the sink's output
conductance load the diode node. With those conductances the ratio matches the measured gain within
5 %. Both measured gains stay below the bound of 3.5 at every corner (at most 3.44, ff_cold).

The main loop balances the two error amplifiers against each other, so their offsets move Iq by
k_n k_p (Vos_n + Vos_p) / (k_n + k_p) with k = A (gm/ID), and not by the sum of both. The replica chain is
common to both amplifiers and is not split. The model composes Iq = Iq0 (1 + the IREF copy's error + the
replica's error + the split offsets + Mn's and Mp's own errors), drawn 10,000 times, where Iq0 is the
balance of Mn's copy of the ea_n diode and Mp's copy of the ea_p diode at the replica's VSNI. At
ss_cold the spread is 14.6 % in all, of which 9.1 % comes from the two amplifiers, 11.1 % from the
replica chain (2.54 mV sigma at VSNI), 1.0 % from the IREF copy and 1.4 % from Mn and Mp. The
specification's unsplit bound, 2 sqrt2 A sigmaVos / Vov with the larger A and offset, gives 20.9 %. The
transistor Monte Carlo (`idle`, 100 samples, ss_cold, extracted core) gives 12.7 % around 159.4 uA, so
the model's mean of 155.3 uA lies 2.5 % low and its sigma 12.2 % high.

The model's output impedance at DC comes from the block gains. Its impedance at 1 MHz and its output
noise come from one AC run of the bias cell, the preamplifier, both error amplifiers and the output
pair, with the main loop opened at FB and VSNI held at the replica block's value. The replica's own
noise is therefore left out of the noise estimate.

## Characterization

Each table below comes from one run on the commit that added it. The model rows are the `model` bench
at ss_cold in the extracted run, and the table of the model at every corner is `make model`. The
extracted table is `signoff run signoff/eurus.toml` inside `.ci/run` on a clean clone of commit
eac095e, in which every bench simulates the drawn core extracted (capacitance only) with the bias cell, the preamplifier and the enable inverters
as schematics (the sign-off tool labels such a row "met on the schematic"). The schematic table is
`make characterize`, the same benches with every block a schematic with estimated wire loads. Min and
max are taken over the four corners (tt, ss_cold, ss_hot, ff_cold) and any swept load or supply of the
row, typical is the tt value, and the margin is the distance of the worst value from the limit (negative
when missed). A row with samples gives one statistic at its corner, so its min and max are that value
or, for a 3 sigma row, mean minus and plus 3 sigma. Stretch rows gate nothing. The sequencer's rows
(`seq_*`) come from the same run but judge the RTL, the routed gate netlist and the flow's timing
reports, not the core. The schematic run leaves out the mismatch rows and the benches clocked at
20 MHz (wake-up, mode change and power-down current), which were run on the extracted core only.
`make datasheet` writes these tables from the three runs.

<!-- begin tables: generated by scripts/datasheet_tables.py, do not edit by hand -->

### Model

| Row | Limit | Min | Typical | Max | Unit | Margin | Run |
|---|---|---|---|---|---|---|---|
| model_mean | at least 75, at most 260 | 155.3 |  | 155.3 | uA | 80.35 | `model` |
| model_spread | at most 0.25 | 0.1462 |  | 0.1462 |  | 0.1038 | `model` |
| model_yield (stretch) | at least 0.99 | 0.9999 |  | 0.9999 |  | 0.0099 | `model` |

| Figure | Value | Unit | Run |
|---|---|---|---|
| output offset sigma | 1.572 | mV | `model` at ss_cold |
| closed-loop output impedance at DC | 8.607 | Ohm | `model` at ss_cold |
| closed-loop output impedance at 1 MHz | 22.25 | Ohm | `model` at ss_cold |
| output noise, an estimate summed from .noise contributions | 298.8 | uV rms | `model` at ss_cold |

The model at every corner (`make model`), with the transistor Monte Carlo of the extracted run:

| Corner | Iq mean (uA) | sigma/mean | A_n, gm ratio | A_n, measured | A_p, gm ratio | A_p, measured | Mn gm/ID (1/V) | Mp gm/ID (1/V) | sigma Vos_n (mV) | sigma Vos_p (mV) | amplifiers' share | replica's share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 151.4 | 0.1386 | 4.129 | 3.244 | 3.82 | 2.789 | 17.39 | 20.23 | 1.432 | 1.871 | 0.08769 | 0.1044 |
| ss_cold | 155.3 | 0.1462 | 3.863 | 3.119 | 3.546 | 2.68 | 18.63 | 21.38 | 1.504 | 1.952 | 0.09099 | 0.1112 |
| ss_hot | 152.6 | 0.1195 | 3.887 | 3.081 | 3.596 | 2.633 | 15.28 | 17.67 | 1.478 | 1.951 | 0.07513 | 0.09057 |
| ff_cold | 149.1 | 0.1532 | 4.463 | 3.437 | 4.167 | 2.992 | 18.72 | 21.89 | 1.379 | 1.784 | 0.09831 | 0.1141 |
| transistors, ss_cold, mean of 100 samples | 159.4 | 0.1268 | | | | | | | | | | |

### Schematic

| Row | Limit | Min | Typical | Max | Unit | Margin | Run |
|---|---|---|---|---|---|---|---|
| iq_nominal | at least 135, at most 165 | 153.1 | 153.1 | 153.1 | uA | 11.86 | `idle` |
| function_typ | at most 6 | 2.664 | 2.664 | 2.664 | % | 3.336 | `function` |
| function | at most 6 | 2.25 | 2.664 | 3.295 | % | 2.705 | `function` |
| swing | at most 6 | 1.749 | 2.383 | 3.139 | % | 2.861 | `swing` |
| settle | at most 150 | 77.32 | 94.42 | 121 | ns | 29.04 | `settle` |
| pm_main | at least 50 | 65.04 | 69.27 to 78.76 | 79.6 | deg | 15.04 | `loop` |
| pm_replica | at least 50 | 78.19 | 81.27 to 81.32 | 90.47 | deg | 28.19 | `rloop` |
| startup | at most 2 | 0.5835 | 0.5835 | 0.7457 | us | 1.254 | `startup` |
| supply | at most 600 | 500.7 | 500.7 | 500.7 | uA | 99.27 | `idle` |
| hd3 (stretch) | at most -50 | -37.54 | -37.54 | -37.54 | dBc | -12.46 | `hd3` |
| pd_toggle_iq | at most 1 | 0.0001072 | 0.0003229 | 0.0004301 | % | 0.9996 | `pd_toggle` |
| pd_toggle_out | at most 1 | 0.0001 | 0.0004 | 0.0008 | mV | 0.9992 | `pd_toggle` |
| pd_sweep_vddo | at most 1 | 6.196e-05 | 0.001722 | 0.006856 | uA | 0.9931 | `pd_sweep` |
| pd_sweep_vsso | at most 1 | 0.0001097 | 0.005442 | 0.0132 | uA | 0.9868 | `pd_sweep` |
| reset_iq | at most 1 | 0.002993 | 0.008942 | 0.01547 | uA | 0.9845 | `startup` |
| follower | at most 6 | 2.651 | 3.268 | 4.023 | % | 1.977 | `follower` |
| fol_loop | at least 50 | 64.61 | 69.03 to 79.67 | 80.6 | deg | 14.61 | `fol_loop` |

### Extracted core

| Row | Limit | Min | Typical | Max | Unit | Margin | Run |
|---|---|---|---|---|---|---|---|
| iq_nominal | at least 135, at most 165 | 153.6 | 153.6 | 153.6 | uA | 11.44 | `idle` |
| iq_window | at least 0.95 | 1 |  | 1 |  | 0.05 | `idle`, 100 samples |
| iq_mc_mean | at least 75, at most 260 | 159.4 |  | 159.4 | uA | 84.4 | `idle`, 100 samples |
| iq_mc_spread | at most 0.25 | 0.1268 |  | 0.1268 |  | 0.1232 | `idle`, 100 samples |
| function_typ | at most 6 | 2.665 | 2.665 | 2.665 | % | 3.335 | `function` |
| function | at most 6 | 2.249 | 2.665 | 3.306 | % | 2.694 | `function` |
| swing | at most 6 | 1.744 | 2.379 | 3.134 | % | 2.866 | `swing` |
| settle | at most 150 | 77.82 | 94.92 | 121.5 | ns | 28.54 | `settle` |
| pm_main | at least 50 | 59.6 | 63.42 to 68.53 | 70.2 | deg | 9.597 | `loop` |
| pm_replica | at least 50 | 75.3 | 79.13 to 79.18 | 88.71 | deg | 25.3 | `rloop` |
| startup | at most 2 | 0.608 | 0.608 | 0.7549 | us | 1.245 | `startup` |
| offset | at least -15, at most 15 | -4.346 | -4.346 to 4.216 | 4.216 | mV | 10.65 | `idle`, 50 samples |
| supply | at most 600 | 501.2 | 501.2 | 501.2 | uA | 98.85 | `idle` |
| hd3 (stretch) | at most -50 | -37.72 | -37.72 | -37.72 | dBc | -12.28 | `hd3` |
| pm_main_mc | at least 50 | 56.43 |  | 62.71 | deg | 6.431 | `loop`, 30 samples |
| pd_current | at most 1 | 0.2144 | 0.3096 | 0.56 | uA | 0.44 | `pd_current` |
| pd_current_target (stretch) | at most 0.1 | 0.3096 | 0.3096 | 0.3096 | uA | -0.2096 | `pd_current` |
| wake | at most 2 | 0.4928 | 0.4988 | 0.5095 | us | 1.49 | `wake` |
| pd_toggle_iq | at most 1 | 0.0001072 | 0.0005812 | 0.0009316 | % | 0.9991 | `pd_toggle` |
| pd_toggle_out | at most 1 | 0 | 0.0004 | 0.0017 | mV | 0.9983 | `pd_toggle` |
| pd_sweep_vddo | at most 1 | 0.0001532 | 0.001743 | 0.00689 | uA | 0.9931 | `pd_sweep` |
| pd_sweep_vsso | at most 1 | 0.0001097 | 0.005442 | 0.0132 | uA | 0.9868 | `pd_sweep` |
| wake_ready | at least 0 | 0.4511 | 0.4619 | 0.468 | us | 0.4511 | `wake` |
| supply_clocked | at most 600 | 509.1 | 509.1 | 509.1 | uA | 90.89 | `pd_current` |
| reset_iq | at most 1 | 0.008528 | 0.01456 | 0.02371 | uA | 0.9763 | `startup` |
| mode_ready_lead | at least 95 | 211.8 | 212.6 | 214.5 | ns | 116.8 | `mode_change` |
| mode_ready_margin | at least 0 | 0.4185 | 0.4649 | 0.4889 | us | 0.4185 | `mode_change` |
| follower | at most 6 | 2.646 | 3.264 | 4.019 | % | 1.981 | `follower` |
| fol_loop | at least 50 | 59.14 | 63.49 to 69.83 | 71.26 | deg | 9.135 | `fol_loop` |
| fol_offset | at least -15, at most 15 | -5.518 | -5.518 to 5.916 | 5.916 | mV | 9.084 | `fol_offset`, 50 samples |
| seq_failures | at most 0 | 0 | 0 | 0 |  | 0 | `seq_check` |
| seq_checks | at least 5000 | 5.87e+04 | 5.87e+04 | 5.87e+04 |  | 5.37e+04 | `seq_check` |
| seq_unknown_outputs | at most 0 | 0 | 0 | 0 |  | 0 | `seq_check` |
| seq_route_drc | at most 0 | 0 | 0 | 0 |  | 0 | `seq_flow` |
| seq_setup_slow | at least 0 | 7.788 | 7.788 | 7.788 | ns | 7.788 | `seq_flow` |
| seq_hold_slow | at least 0 | 0.3105 | 0.3105 | 0.3105 | ns | 0.3105 | `seq_flow` |
| seq_setup_fast | at least 0 | 9.09 | 9.09 | 9.09 | ns | 9.09 | `seq_flow` |
| seq_hold_fast | at least 0 | 0.1331 | 0.1331 | 0.1331 | ns | 0.1331 | `seq_flow` |
| seq_gate_failures | at most 0 | 0 | 0 | 0 |  | 0 | `seq_flow` |
| seq_gate_checks | at least 10000 | 1.648e+04 | 1.648e+04 | 1.648e+04 |  | 6476 | `seq_flow` |
| seq_unconstrained | at most 0 | 0 | 0 | 0 |  | 0 | `seq_flow` |
| seq_gate_unknown_outputs | at most 0 | 0 | 0 | 0 |  | 0 | `seq_flow` |

<!-- end tables -->

## Curves

Each plot is made by `make plots` (`scripts/plots.py`), which runs the named bench through `signoff sim`
on the extracted core and says in its footnote which bench, corner and sample count it shows.

![Transfer curve](plots/transfer_curve.png)

The transfer curve at tt and ss_hot (1.2 V and 1.14 V) with its deviation from the ideal gain of -1.

![Step response](plots/step_response.png)

The 0.4 V step into 10 pF (`settle`) at tt, ss_hot and ff_cold.

![Loop gain](plots/loop_gain.png)

The main loop's return ratio over 2 to 20 pF (`loop`) at ff_cold, the corner with the least margin.

![Iq over mismatch](plots/iq_mc_hist.png)

Iq over 100 mismatch samples at ss_cold (`idle`), with the model's 10,000 samples scaled to the same
count.

![Output impedance](plots/zout.png)

The closed-loop output impedance from 1 kHz to 100 MHz (`zout`, every corner, curves at tt and at the
highest corner), with the model's DC and 1 MHz figures at ss_cold marked. No row holds it.

![Supply rejection](plots/psrr.png)

The rejection of VDD ripple, VDDO ripple and both together (`psrr`, every corner, curves at tt and at
the lowest corner). Each supply alone is rejected by only about 20 dB at 1 MHz, because Mp's source is
on VDDO while its gate is set from VDD, and the two cancel when the chip ties VDDO to VDD. With both
together the rejection at 1 MHz is 47.5 to 52.3 dB, below the 60 dB design target (design notes,
"Supply rejection below 60 dB at 1 MHz"). No row holds it.

![Wake-up](plots/wake_up.png)

Wake-up from power-down with CLK at 20 MHz (`wake`, tt, the sequencer in Icarus): Iq, OUT and READY,
with IN at VDD - 0.3 V so that OUT moves from near VCM to 0.3 V.

![Mode change](plots/mode_change.png)

A change of FOL while running (`mode_change`, tt, the sequencer in Icarus): READY falls with the FOL
write, OUT moves from the inverted to the followed input about 0.2 us later, and READY rises again 16
clocks after MODE has moved.

## Layout

The core (both error amplifiers, the replica and the output pair) is drawn by `layout/eurus_core.py`
from the kit's PCells and measures 226.2 by 170.0 um (0.0385 mm2, from the LVS and extraction of
`signoff run signoff/eurus_core.toml`). The error-amplifier pairs are
common-centroid (ABBA), the replica's pair device sits beside the ea_n pair that it copies, and every
ratio of Mn and Mp to their diodes and replica copy is a count of identical fingers in one row.

![Layout of eurus_core](eurus_core_layout.png)

## Known limits

- The third harmonic (a stretch row) misses its -50 dBc goal at 0.6 Vpp and 1 MHz, at -37.7 dBc at tt.
  At the output ends the off device is cut fully, so each half-cycle restarts it from cut-off. Floors
  of 1 and 2 uA for the off device were tried, and neither is kept, because the 2 uA floor cost swing
  and settling margin at ss_hot and the 1 uA floor gained nothing. Output devices at L = 0.35 um gained
  1 to 2 dB and cost phase or settling margin, so they are not kept either (design notes, "Third
  harmonic with longer output devices").
- With CLK running at 20 MHz in power-down, the clock gate's clock input still switches, and the
  driver draws 0.31 uA at tt against the 0.1 uA design target (the row is at most 1 uA). Stop CLK in
  power-down to reach leakage only.
- At the crossing ff, 1.32 V, 85 C with CLK at 20 MHz the power-down current is 1.81 uA against the
  1 uA row (VDD 1.315, VDDO 0.119, VSSO 0.314 and IBIAS 0.062 uA, `pd_current` in
  `signoff/eurus_crossing.toml`, extracted core). About 1.06 uA of it is the sequencer's leakage,
  0.6 uA of that the clock gate's clock input. Three cuts of the sequencer's cells did not bring it
  below the row (design notes, "Power-down current at ff, 1.32 V, 85 C"). At ff, 85 C the row is
  missed at 1.14 V as well, and at both supplies stopping CLK does not bring the current below 1 uA.
  Elsewhere, stop CLK in power-down where this matters.
- The supply rejection at 1 MHz with VDD and VDDO together is 47.5 dB at ss_cold, against a design
  target of 60 dB (`psrr`, extracted core).
- The core measures 226 by 170 um, over the 150 by 150 um budget of the plan.
- The replica chain gives most of the quiescent current's spread over mismatch (see the derivation
  above). Its single-finger replica NMOS and replica diode are the first devices to enlarge if the
  window must be tighter.
- The mode line follows FOL directly only while the clocked part is in reset. With CLK stopped after
  the driver has run, a change of FOL is not seen until CLK runs again.
