# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are schematic
simulations from `signoff sim` on the block benches in `benches/blocks/` unless an entry says otherwise.

## Tail currents far off the tail rule

A tail of `w=16u l=1u` in one finger gave 10.4 uA against 8 uA, and a 96 uA tail of `w=192u ng=4` gave
3.9 uA. The kit's PMOS model loses current in wide fingers. Against a 10 um finger at L = 1 um the
current density is 0.76 in a 20 um finger and 0.06 in a 40 um finger, and 1.04 to 1.09 in fingers of
2 to 4 um. A plain check at tt (one finger of 40 um against ten of 4 um, Vsg 0.75 V) gave 84.5 uA
against 260 uA. Every PMOS now keeps its fingers at 10 um or less, and devices that mirror each other
share one finger width. NMOS density also depends on finger width (0.69 at 4 um against 1.00 at
10 um), so an NMOS diode and its copies share a finger width too.

## Preamplifier output common mode at 0.44 V

The preamplifier outputs sat at 0.44 V instead of 0.35 V. The cause was the tail of the previous note,
which carried 10.4 uA. Fingers of 4 um brought the common mode to 0.351 V at tt.

## Operating point lost in a few mismatch samples

In the low-voltage cascoded reference, the tails' gate line is the node where IBIAS leaves the block.
The first bias cell had both IBIAS and VTP as ports, joined by a 1 x 1 um rppd that carried no
current. In 2 of 150 mismatch samples of `idle` the operating point settled on a false solution with
that resistor at 4e13 V, and the transient stopped with "timestep too small". The short resistor's
model lets its current saturate at extreme fields, which gives the solver such a solution. The
resistor is gone. The bias cell's power-down switch, a 10 um transmission gate that carries the
reference current, now joins the pin to the gate line VTP, and all 150 samples of `idle` run at tt and
at ss_cold (`signoff sim signoff/eurus.toml idle --samples 150`, extracted core).

## Error-amplifier tails on other fingers than the reference

The error-amplifier tails were drawn in 9.6 um fingers and the bias reference in 4 um fingers, which
puts the tails about 3.5 % off the tail rule. The tails of ea_n, ea_p and the replica now use 4 um
fingers, like the reference.

## Bias start-up bench pulled IBIAS below ground

While the supply ramped, an ideal 10 uA sink drove the IBIAS pin far below ground. The start-up bench
of the bias block now uses a sink with a 50 mV knee. The product benches use the same sink.

## Error-amplifier gain of 2.82

With the pair at w=128u (16 fingers) A was 2.82 at tt, not 3. The output conductance of the pair and
of the sink took about 19 % of gm_pair / (2 gm_diode). The pair is now w=192u in 24 fingers at
0.25 uA/um, which gives A = 3.04 (ea_n) and 2.86 (ea_p) at tt in `ea_gain`.

## Mp carried 176 uA against 150 uA in Mn

At balance Mp ran 17 % above Mn. The uncascoded fold copy sat at 0.78 V against its diode's 0.29 V,
and an L = 0.5 um NMOS gains about 1 per volt of Vds there. A cascode alone brought Mp to 0.80 of
Mn, because Mn itself sits at VCM and runs about 30 % above its diode ratio at tt. The fold is
cascoded, and the PMOS diode is w=12.8u (0.8 of two Mp fingers), which puts Mp/Mn at 0.96 to 1.03 over
the four corners.

## Replica loop with 30 degrees of margin

The first replica loop crossed over at 70 MHz with 30 degrees of margin. With a nulling resistor of
2/gm of the loop amplifier, the return ratio flattens at gm_sink (Rz - 1/gm_a) above the Miller pole,
and that plateau exceeds one because the sinks' gm is larger than the loop pair's. The resistor is now
1/gm_a at ss_hot (2.1 kOhm) and the loop tail doubled to 40 uA, which gives 78 to 91 degrees at the
four corners.

## Main-loop margin of 51 degrees at ff_cold with 20 pF

With Cc of 0.6 pF the probe between the output drains and OUT, which also opens the Miller loop
through Cc, the error amplifiers and the output pair, gave 51.1 degrees at ff_cold with 20 pF (limit
50), while the probe between OUT and FB gave 65 degrees. A nulling resistor in series with Cc made it
worse (47 degrees with 1 kOhm, 27 degrees with 4 kOhm), so none is used.
Cc of 0.8 pF, with the PA capacitor to match, gives 55.1 degrees worst and settles in 117 ns at
ss_hot. Cc of 1.0 pF gave 50.4 degrees and 147 ns, and 1.2 pF missed both rows. The design target of
60 degrees is not reached at every corner.

## Bench bias sink 15 % high as an NMOS mirror

A kit NMOS mirror (w=20u l=4u, fed with 10 uA) was tried as the benches' bias sink, and Iq rose from
152 to 175 uA at tt. The mirror ran in weak inversion at Vgs 0.295 V, and with its output at 0.74 V
against the diode's 0.295 V it carried 11.5 uA. Every bench now draws IBIAS through a 10 uA source
with a 50 mV knee, as the bias start-up bench does, so IBIAS stays at 10 uA at every corner.

## Phase margin below the 60 degree target inside the load range

With the first cut, the least margin of every loop through OUT was 52.7 degrees (ss_cold, 5 pF) on
the schematic, and it lay inside the load range, where the inner Miller loop (OUT, Cc, PB, the error
amplifiers, GN and GP, Mn and Mp) crosses over at 60 to 120 MHz. The pole that limited it was GN:
Mn's 48 um2 of gate area against the 10 uA diode's gm. Mn and every copy of its finger (the diodes,
the fold, its cascode stack and the replica) now use L = 0.25 um at half the width, which cuts Mn's
gate area to 12 um2 and moves the GN pole up by about four times. A 0.4 pF capacitor from PB to VSS
divides the Miller feedback and lowers the inner loop's crossover, and the PA capacitor grew to 1.5
pF, which holds the main loop's margin at 20 pF. Mp moved to 38 fingers of 6.4 um so that its PMOS
diode is two whole fingers. The least margin is now 63.9 degrees on the schematic and 60.8 degrees on
the extracted core, both at ff_cold with 20 pF (`signoff sim signoff/eurus.toml loop` at the four
corners). A shorter Mp (L = 0.18 or 0.13 um) raised the GP pole but cost margin at 2 and 3 pF
(57.5 degrees at ss_cold with L = 0.13 um), so Mp keeps L = 0.25 um. The shorter diodes cost matching:
iq_mc_spread rose from 7.9 % to 12.1 % at ss_cold.

## Return ratio between OUT and FB read through the reference

`loop` read its probe between OUT and FB with the 5 Ohm reference in place, so the positive path
through the load current, the reference and the preamplifier's non-inverting input stayed closed and
inflated the return ratio (46 dB at tt). The probe is now read with the reference made stiff (1 mOhm)
for its two injections only, and it gives 35.9 dB at tt, equal to the probe at the output drains
(35.9 dB), which opens every loop through OUT. The figures quoted from the first probe are corrected
in the design review table.

## Inner nets renamed by the extraction

On the extracted core the tail probes of `idle` and `settle` failed, because the flat netlist names a
net of a subcircuit `xean_common` where the schematic has `xean.common`. Each error-amplifier and
replica tail node is now a net of the core (`ean_common`, `eap_common`, `rep_common`), which has one
name in both netlists.

## Layout rule faults on the first drawing

The kit's n-tap PCell carries a buried n-layer that failed NBL.a in every tap, because the row's own
n-well holds the tap. The script removes that layer from the tap. Two n-wells of different nets in one
row stood 1.6 um apart against the 1.8 um of NW.b1, and the gap between groups is now 3.0 um.

## Third harmonic with a minimum current in the off device

At the output ends the off device is cut, so each half-cycle restarts it. Two floors were tried on the
schematic at tt, each a source follower on GN (and on the replica's diode) and on GP whose gate is two
diode drops above (below) the rail, so that the device keeps a minimum current. With a 2 uA floor
reference (30 uA in Mn and Mp at the least), hd3 went from -37.6 to -40.0 dBc, while swing at ss_hot
went from 3.1 % to 4.2 % and settle at ss_hot from 124 to 140 ns. With a 1 uA reference hd3 was
-37.8 dBc. Neither floor is kept, because both cost binding rows margin for at most 2.4 dB. Note that
the first cut gave -42.3 dBc. After the margin repair it gives -37.6 dBc, and -38.6 dBc with the first
cut's 0.8 pF PA capacitor and no PB capacitor, so most of the loss comes with the shorter Mn and Mp.

## Follower fold 23 % above the NMOS tail

In follower mode PA and PB sat at 0.42 to 0.46 V with IN at VDD/2 instead of 0.35 V. The fold
reference sink ran at 0.72 V of Vds against 0.28 V in the steering diode, and the kit's NMOS at
L = 2 um gains about 50 % per volt of Vds, so the fold carried 5.1 uA per side against a 4.3 uA tail.
The tail and the fold reference now sit under NMOS cascodes whose gate is a diode stacked on the
steering diode, which holds PA and PB at 0.31 to 0.39 V over the input range at every corner.

## Follower gain error of 5.6 % at ss_hot

With IN at 0.15 V the follower missed its chord by 5.64 % at ss_hot. The tail ran 5 % above its idle
current, PA and PB reached 0.40 V, and the device on the non-inverting side was left with 80 mV of
Vsd, where its output conductance exceeded the load's. A 4 um spill device beside the pair, gated by
the same input and switched to VSS in follower mode only, takes about 6 % of the pair current and
brings the error to 4.84 %. An 8 um spill reached 4.65 % but put PA and PB at 0.29 V at ff_cold. The
first spill switch was a PMOS to VSS, whose drain cannot fall below about one threshold, so the spill
device took far less than its share. The switch is an NMOS gated by FOL.

## NMOS pair coupling X to the non-inverting input in inverting mode

With the NMOS tail off, the sources and drains of the NMOS pair floated low and the channels inverted.
About 115 fF of gate capacitance per device then joined X to the non-inverting gate, whose only path to
VCM is the 38 kOhm input select at ss_cold, and the main loop's margin fell by 10 degrees at ss_cold.
In inverting mode the NMOS pair's common source is pulled to VDD and the fold sources are switched
fully on, which holds the channels in depletion at 12 fF per device. The loss of `pm_fb_deg` is now
5.4 degrees at ss_cold and 1.6 degrees at ff_cold, and the margin of every loop through OUT (the row)
moved from 59.0 to 59.6 degrees at ff_cold on the extracted core.

## Kit DRC deck passes N+ areas with a far part and close wide lines

The kit's DRC deck (tables latchup, metal1 and metaln) passed three test layouts that break the rules:
an N+ strip 1 um from a tie whose far end lies 25 um away, the centre of a 42 um N+ plate 22 um from its
guard ring, and two 0.5 um Metal4 lines 0.235 um apart. The deck flags an N+ area only when no part of
it lies within 20 um of a tie, and its wide-line check found no pair between two wide lines. The
project's own check in `layout/rules.py` flags all three, and the core must pass both. The first form
of that check, a separation of the layer against its own wide parts, also found no pair between two
wide lines, because each wide part shields the metal it lies on. It now runs a space check of the
whole layer and keeps the pairs whose edge lies on a wide part.

## Follower gain error of 6.5 % at ff, 1.14 V, 85 C

At the crossing ff_hot_low (`make crossings`, schematic) the follower missed its chord by 6.47 %
with IN at 0.15 V. The pair's common source sat only 0.27 V above IN, and with PB at 0.34 V the device
on the non-inverting side had 78 mV of Vsd against a Vdsat of 134 mV. Its output conductance of 16 uS
exceeded the load's, and the preamplifier's gain at that end fell to about 4.4. In follower mode the
n-well of the pair, the current switch and the spill device is now lifted to VDD, and in inverting
mode it stays on the common source, so the tail's headroom at ss_cold is unchanged. The body effect
raises the common source by 0.10 V, that device keeps 178 mV of Vsd, and the error falls to 4.61 %.
A 1 um switch from the well to the common source cost 0.13 degrees of main-loop margin at ss_cold, and
the 4 um switch kept costs 0.06 degrees. With the well lifted the spill device no longer lowers the
gain error (4.48 % without it), but it holds PA and PB below 0.40 V at ss_hot, so it is kept.

## Whole-circuit benches eight times slower with the sequencer's gates

The first wake-up bench with the sequencer's gate netlist (13 flip-flops and 60 cells, about 550
transistors) took 8 minutes at tt for 5 us with CLK at 20 MHz, where the bench without it took under a
minute. Every clock edge through the gate netlist costs the solver about a second. The benches where
the logic does not act (idle, function, swing, settle, hd3, the loop benches, the follower benches and
pd_toggle) now instantiate `eurus_analog`, the analog part with EN and the mode line driven by the bench
through 50 Ohm, as the sequencer holds them. Only start-up, wake-up, the mode change, the power-down
current and the power-down sweep instantiate the whole `eurus_driver` with its gates, and the wake-up
and mode-change benches were shortened to 2.8 and 4.8 us.

## Timestep too small at the clock edges

With the gate netlist in the top, runs stopped with "timestep too small" a fraction of a nanosecond
into a clock edge, at a node that changed from run to run (READY, REF, IBIAS, CLK or a cell's internal
node), in the wake-up, mode-change and power-down benches at some corners and not at others. The
all-schematic netlist failed the same way, so the extracted core is not the cause. Each of these
failed alone: reltol 1e-3, 2 ns clock edges, a piecewise-linear clock, a smooth tanh clock, the
trapezoidal rule, backward Euler, a larger gmin, KLU, tighter pivoting, a sink without the kink at
0 V, and the relaxed tolerances that the kit's maintainers suggest for large mixed netlists. Three
settings together ran through: a shunt of 1 TOhm from every node to ground and a current tolerance of
100 pA (`.option rshunt=1e12 abstol=1e-10`), and an internal step of at most 0.5 ns, so that the solver
never meets an edge with a long step that it must cut by orders of magnitude. The mode-change bench
still stopped once at ss_cold as MODE switched the preamplifier, and runs with a voltage tolerance
of 10 uV as well (`vntol=1e-5`). The shunts draw about
1 pA a node, far below every current measured, and only the benches with the gate netlist carry
these settings.

## Reset held from time zero in RTL

With RST_N held low from time zero, the edge-triggered asynchronous reset in the RTL never fired, so
READY and MODE stayed unknown in the testbench until the first release, while the gate-level models,
which reset by level, showed nothing wrong. The inputs of both testbenches now start unknown and reset
is asserted after time zero, so the reset sees an edge.

## `$isunknown` on a concatenation

Icarus returns 1 for `$isunknown` of a concatenation of known wires, so the first reset test counted all
86 samples as unknown although every output was known. Each output is now tested alone.

## FOL-to-MODE budget in the first constraints

The first constraints put a 4 ns output delay on MODE and a 5 ns bound on FOL, which left 1 ns for FOL
to MODE, and that path had only 0.40 ns of slack at the slow corner. The asynchronous ports now get a
5 ns bound each way with no hold check and no output delay.

## MODE hand-over one clock early

The mode line's select switches two clocks after the release, one clock after the mode register first
holds the synchronised FOL. Moved one clock earlier on a scratch copy of the RTL, it raced the mode
register, and the testbench reported 7 failures.

## Model decks slow on the extracted core

The first block Monte Carlo of the model took 2.7 s a seed. Every operating point of the extracted core
needed dynamic gmin stepping (about 450 Newton iterations), and each seed held two core instances. The
decks now start from nodesets taken from one operating point of the blocks at rest, which brings an
operating point down to 9 iterations. Each seed holds one core, and the replica's shift of VSN is taken
out of Mn's and Mp's currents with the measured sensitivity to VSNI. The bench runs 200 seeds in about a
minute on four processes.

## Replica-sink fault that could not be drawn

A replica sink drawn with three fingers stopped the layout script, because its placement fixes each
device's finger count. The planted fault draws the replica sink in two fingers of 10 um instead of 8 um.

## Replica chain above its budget

At ss_cold the model gives 14.1 % sigma(Iq)/Iq. Of this, 12.3 % comes from the replica chain, against
the plan's 6 %, and 7.2 % from the two error amplifiers together. The replica NMOS and the replica diode
are single 0.8 um2 fingers, each with 4.4 mV threshold sigma at a gm/ID of 18 to 19, so each moves Iq by
about 8 %, and the main loop does not split them. Every row holds (iq_mc_spread 0.122 against 0.25), so
the circuit is unchanged. Several fingers each for the replica NMOS and the replica diode, with Mn's
fingers raised to keep K, would bring the chain toward its budget.

## rppd noise in the integrated totals

In `.noise`, ngspice's integrated total for a whole OSDI device (`onoise_total_<device>` in `noise2`)
reads wrong. An rppd gave 19.9 uV where its own noise sources add up to 8.7 uV. The spectra in `noise1`
are right, so the model integrates those, and its deck first checks that rppd noise matches 4kTR.

## Two layout builds deleting each other's kit files

A clean-clone CI run ended SIGNOFF FAIL after 1914 s. The faults `gp_from_gn_side` and
`replica_sink_width` rebuild the core at the same time, and the kit's PCell library writes and deletes
`via_stack_code_pre.py` in the temporary folder, so one build stopped with FileNotFoundError and its
fault counted as not caught. `layout/eurus_core.py` now gives every PCell run its own TMPDIR inside the
build's own temporary folder, which the kit's library follows.

## Sequenced benches too slow for CI

With the sequencer's gate netlist on the kit's transistors and CLK at 20 MHz, wake, mode_change and
pd_current took 540 to 784 s each at each corner, two thirds of CI's CPU time. wake and mode_change now
run the flow's gate netlist in Icarus through d_cosim (`benches/driver_cosim.spice`), and each output
reaches `eurus_analog` through one `sg13g2_buf_1` on the kit's transistors. Every adc_bridge has one
threshold at VDD/2 and every dac_bridge swings from 0 to VDD with 50 ps edges, because the default
bridges (0.1 and 0.9 V in, 1.0 V out, 0.5 V while unknown) put each clock edge through an unknown
state, which the kit's flip-flop models turn into X. A lumped delay of 200 ps stands in for the gates'
own delay, which the kit's Verilog models leave out.

A buffer squashes a mid-rail input to a rail (14 mV out of `sg13g2_buf_1` at tt for 0.6 V in), so an
unknown output would pass unseen on the analog side. Run at tt with the default bridges, MODE and
READY sat at 0.5 V on the bridge side for 101 ns and 2.5 us and read 0 V on the analog side. The post
step therefore fails a run in which EN, MODE or READY stays between 0.2 and 0.8 VDD for more than
5 ns on either side of its buffer.

The two kinds of run were compared once at tt, on the sequencer's gate netlist as it was before the
READY rules below, with `signoff sim` of each deck (extracted core).

| Figure | Icarus through d_cosim | Kit transistors |
|---|---|---|
| wake, IN = VDD - 0.3 V: wake_us | 0.4988 | 0.4985 |
| wake: ready_us | 1.0607 | 1.0608 |
| wake: ready_margin_us | 0.5619 | 0.5623 |
| wake: out_final_v | 0.3048 | 0.3048 |
| wake: iq_peak_ua | 579.9 | 580.1 |
| mode_change: switch_us | 0.4457 | 0.4459 |
| mode_change: ready_lead_ns | 2.735 | 2.756 |
| mode_change: ready_margin_us | 0.6649 | 0.6649 |
| mode_change: out_step_mv | 197.70 | 197.70 |
| run time, wake / mode_change | 42 s / 72 s | 7.7 min / 11.6 min |

The transistor wake run with IN at VDD - 0.3 V stopped at 435 ns with "timestep too small" at node REF
with the 0.5 ns step cap, and ran with 0.25 ns. The mixed-level decks met no such stop at any corner.

pd_current and startup keep the gates on the kit's transistors, because they judge the logic's own
current. pd_current now runs two windows of 320 ns, running and powered down, each from its own
operating point with every flip-flop held in its running state by `.ic`, and checks that READY, EN and
MODE are where the window needs them and that each window's two halves agree. A power-down entered
from running still read 4.2 % high 1.0 to 1.5 us after PD at ff_cold, while the window taken from the
power-down operating point read within 1 % of one taken 2 us later. With the sequencer's present gates,
the running window stopped at tt with "timestep too small" at IBIAS with a 0.5 ns step cap (also with a
voltage tolerance of 10 uV, and with a gmin of 1e-11) and runs with 0.25 ns. startup ends at 2.5 us,
and its post step fails a record whose tail still drifts by more than half the 1 % band.

## READY high while OUT moves

As landed, a change of FOL cleared READY and switched MODE on the same clock edge, so READY led OUT
by only the 2 ns of analog delay, and with a settling count of 1 at 1 MHz MODE could move twice at the
handover with READY high. The sequencer now holds READY = ready_reg AND EN AND (FOL XNOR MODE), so
READY falls within gate delays of a FOL write. MODE copies the synchronised FOL only LEAD_CYCLES
clocks (2) after ready_reg falls, the count restarts on every change of MODE, the handover included,
and SETTLE_CYCLES >= 3 is checked at elaboration. Two glitches were met on the way. READY could rise
for a moment as power-down started, because the reset moved the mode multiplexer to FOL in the same
instant as it cleared ready_reg, so EN now takes part in READY's AND. MODE glitched low as power-down
started, because the reset cleared mode_reg while the multiplexer still selected it, so mode_reg has
no reset.

## Constraints that matched no cell

The constraints declare PD, RST_N and FOL asynchronous and time them only into the clock gate's latch
and the synchronisers' first flip-flops. The false paths to the second stages name their cells, and
when the netlist's register names changed the patterns matched nothing and STA only warned. The
constraint file now stops the flow when its targets are missing.

## Power-down current at ff, 1.32 V, 85 C

At the crossing ff, 1.32 V, 85 C with CLK at 20 MHz the whole driver draws 1.87 uA in power-down with
every pin counted (VDD 1.376, VDDO 0.119, VSSO 0.314, IBIAS 0.062 uA), against the 1 uA row. The
analog part accounts for about 0.75 uA of it, Mn's leakage into VSSO, fed by the reference through
the load, included. The sequencer accounts for about 1.1 uA, of which 0.6 uA is the clock gate's clock
input, which switches whether or not the gate is open. No supply header is used (the kit has no
switch or isolation cell, and a rail that leaks down in about 1 us would wake the flip-flops with their
resets released). Three cuts were tried, each measured with `pd_current` at that crossing (the
sequencer alone with `tests/seq/gate_power.py --process ff --vdd 1.32 --temp 85`).

| Attempt | Cells (flip-flops) | Sequencer alone | Whole driver | Kept |
|---|---|---|---|---|
| as landed | 60 (13) | 1.132 uA | 1.871 uA | |
| 1: 4-bit count (SETTLE_CYCLES 16), mode_reg without reset, unbuffered ports, clock tree of sg13g2_buf_1 without dummy loads | 56 (11) | 1.064 uA | 1.810 uA | yes |
| 2: a synthesis of its own (Yosys with ABC area mapping) ahead of the stock flow | 43 (11) | 0.992 uA | not run | no |
| 3: the stock flow's area mapping (`ABC_AREA = 1`) | 60 (11) | not run | 1.832 uA | no |

Attempt 2 was not kept because it replaces the stock flow's synthesis, its gate netlist needed a
0.25 ns step to simulate, and it would still leave the driver near 1.74 uA. Attempt 3 gave more and
smaller cells and more leakage. The row needs the sequencer below about 0.25 uA, which no cut of its
cells reaches, so the case stays listed in `signoff/pending` with its split by pin.

## Benches that could hardly fail

`pd_toggle` read its settled values long after each wake, with OUT at VCM throughout, and gave a spread
of exactly zero. It now holds IN at VDD - 0.3 V, so OUT moves by 270 to 365 mV on every wake, and reads
each wake 1.0 to 1.5 us after its edge. `wake` holds OUT near 0.3 V in the same way, so that OUT must
move on wake-up.

## Third harmonic with longer output devices

The stretch row hd3 reads -37.7 dBc on the extracted core. The loop gain at 1 MHz is about 7.8, and
the output stage alone gives about -21 dBc, because Mn at L = 0.25 um loses about 27 % of its ratio
to its diode between Vds = VCM and 0.3 V and the off device falls to about 1 uA. More preamplifier gain
does nothing above the 120 kHz pole, and -50 dBc would need a crossover near 30 MHz, above the inner
Miller loop's, or about 240 uA of Iq. A third attempt lengthened the output devices, on the schematic
at tt (hd3) and at each binding row's worst corner, on a scratch branch.

| Trial | hd3 | pm_main, ff_cold, 20 pF | settle, ss_hot | supply, tt | startup, ss_cold |
|---|---|---|---|---|---|
| as built (L = 0.25 um) | -37.5 dBc | 65.0 deg | 121.0 ns | 500.7 uA | 0.746 us |
| Mn, Mp and every finger copy at L = 0.35 um, W/L kept | -39.3 dBc | 58.9 deg | 118.0 ns | 498.5 uA | stopped, "timestep too small" |
| Mn's family at L = 0.35 um in 2.4 um fingers (Mn's gate area kept), Mp at 0.25 um in 36 fingers | -38.6 dBc | 65.6 deg | 121.5 ns | 501.5 uA | 0.734 us |

The first trial doubled Mn's and Mp's gate area, which lowered the GN and GP poles. Larger Cc or Cpa
won back at most 3 deg at 20 pF and lost margin at 2 to 5 pF. The second keeps Mn's gate area, and Mp
drops to 36 fingers because Mn's ratio lift at VCM fell from 26 to 19 %. A DC sweep of Mn's ratio to
its diode shows why the gain is small: r(0.3 V)/r(0.6 V) is 0.73 at L = 0.25 um, 0.75 at 0.35 um and
0.82 even at 1 um, because a weakly inverted device loses current with Vds whatever its length. The
stage stays push-pull only until one diode current reaches zero, near 220 to 236 uA of sunk current
against a 320 uA peak, and a longer L moves that point by 3 to 8 %. hd3 follows Iq closely (0.9 dB for
2.7 % more Iq). Neither trial is kept: the first loses 6 deg of margin and its start-up run, and the
second, 1 dB better, still costs settle 0.5 ns and the supply 0.8 uA of margin. The row stays printed.

## Supply rejection below 60 dB at 1 MHz

The `psrr` bench ripples VDD alone, VDDO alone, and both together, as the chip ties them. With VDD or
VDDO alone the rejection at 1 MHz is only 19 to 22 dB at every corner, and it was 22 to 25 dB before the
power-down and follower modes existed (commit 5625b3d, schematic), because Mp's source is on VDDO while
GP is set from VDD, so each supply alone moves OUT by about gm_p Zout. The two effects cancel when both
move together. That figure fell from 61.3 dB at tt, 1 MHz, on the schematic before the modes to
49.2 dB. Run commit by commit, the compensation rework of the phase-margin repair took 7.2 dB (54.1 dB),
the drawn core and the power-down switch 0.7 dB, the 30 fF wire-load estimate on VTP 0.7 dB, and the
follower mode 3.5 dB. On the extracted core it reads 49.3 dB at tt, 47.5 dB at ss_cold, 52.3 dB at
ss_hot and 48.8 dB at ff_cold.

Follower mode opened two paths in inverting mode. The idle NMOS pair's sources and drains are held at
VDD, so its gate overlap couples the ripple into X and the non-inverting input, and the input switch's
64 um gate is held at VDD, which couples it into the PMOS pair's common source. Holding the idle pair's
common node and fold nodes at VCM through small NMOS switches, with the fold sources off, and holding
the switch off with its gate on the common source, raised the figure to 53.7 dB at tt, 49.3 dB at
ss_cold and 55.5 dB at ff_cold (51.0 dB at ss_hot). With that preamplifier the start-up bench stopped
with "timestep too small" during the supply ramp at tt, ss_hot and ff_cold, and pd_current and pd_sweep
found no operating point at ss_cold, in the clean-clone CI run of commit 21ceda5. The switch-gate change
alone ran pd_current, pd_sweep and start-up at tt, ss_cold and ss_hot, but start-up still stopped at
ff_cold, and it lowered the figure at ss_cold to 46.4 dB. Neither change is kept, so the preamplifier is
as before. Tying the preamplifier's tail to a quiet supply, as a check only, gave 56.1 dB at ss_cold, so
the tail is the largest path. The 60 dB target is not met and stays on `signoff/pending`.

## Model that compared the core with itself

The first model simulated the whole core with its replica loop closed and divided Mn's and Mp's current
errors by k = A gm/ID, then multiplied them by the same k, so A, Vov and the gm ratio never moved the
modelled spread. The model now runs each block alone with its neighbours as fixed sources (bias,
preamplifier, replica, ea_n, ea_p, output, 200 seeds each) and composes Iq by the loop equation. The
first offset search used a high-gain servo in the deck (an E-source loop of 1000), and one ea_p seed at
ss_cold fell into ngspice's transient fallback for the operating point and ran into the runner's time
limit, which failed the bench. The offset is now read from a DC sweep of PA-PB from -25 to 25 mV in
0.5 mV steps with `meas when`, and a restoring voltage outside the sweep fails the bench. The gm ratio
gm_pair / (2 gm_diode) lies about 24 % above the gain measured from PA-PB to the gate (3.86 against
3.12 for ea_n at ss_cold), because the pair's and the sink's output conductance load the diode node.
The model keeps the gm ratio of the plan, because with it the goals at ss_cold are 2.5 % and 12.2 %
(`make model`, limit 20 %), and prints the gds-corrected ratio and the measured gain beside it.

## Running window of pd_current started in the wrong state

The first running window of `pd_current` held the flip-flops with `.nodeset`, and the operating point
still came up with READY low and the count running, so the window measured a waking sequencer. `.ic`
on each flip-flop's slave latch holds them, and the bench now fails when READY, EN or MODE is not where
the window needs it. A check vector first made inside the first transient's plot was not seen after
`reset`, and ngspice only warned and exited 0. The bench creates its check vectors before the first
run, and its test fails on any control error.
