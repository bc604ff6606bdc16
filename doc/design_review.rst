Design review
=============

The architecture was reviewed before any design work, by hand calculation against the requirements
and the plan, and a second reading of the plan added cases 11 and 12. The first transistor cut was
reviewed on the schematic (cases 13 to 18), and the plan for power-down and follower mode by hand
calculation and short runs of the built blocks (cases 19 to 25). The landed project with the drawn
core, the model and the sequencer was run from a clean clone and read against the specification
(cases 26 to 37), and the plan for the model, the whole macro and the sequence was checked by hand
and with short runs (cases 38 to 43). Each row gives the failing case, its
severity, the fix that the design carries, and the test or run that covers it, with whether that run
was made. Results are from ``signoff sim`` or ``signoff run`` on the commit that added the row, on the
schematic netlists for cases 1 to 12 and on the extracted core, with the other blocks as schematics,
from case 13 on unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - Swing at 1.14 V and function at ss_hot: with A taken as gm_pair / gm_diode the gate moves only
       A/2 per volt of PA-PB, the idle loop gain is about 21 and the swing error reaches 7 to 12 %.
     - serious
     - A is the gain from PA-PB to the gate, gm_pair / (2 gm_diode) = 3, with weak-inversion pairs
       and sinks beside the diodes.
     - ``benches/blocks/ea_gain.sp``: A = 3.04 (ea_n) and 2.86 (ea_p) at tt, 2.93 and 2.75 at
       ss_cold, at most 3.18 at ff_cold. ``loop`` prints the DC return ratio, 46 dB at tt and 41 dB at
       ss_hot. ``swing`` 2.54 % at ss_hot. Run.
   * - 2
     - Swing at ss_hot after fix 1: Mn near triode at Vds = 0.15 V needs 65 to 70 % of the tail
       steered, an estimated 4 to 6 % error.
     - serious (residual)
     - Mn and Mp sized for Vds,sat near 0.15 V at 3 Iq, pairs at gm/ID about 25.
     - ``swing`` at every corner prints PA-PB, I(VSSO), I(VDDO) and each tail's share at each end:
       2.54 % worst (ss_hot), where PA-PB is -59 and +52 mV and 77 % of each tail is steered to
       one side at the low end. Run.
   * - 3
     - Every corner: GP taken from GN's side of ea_p drives Mp in phase with Mn, and OUT does not move.
     - serious
     - GP folds the PB-side diode current, the half opposite to GN's.
     - ``make polarity``: at tt, PA-PB of -60, 0 and +60 mV gives I(Mn) 599, 150 and 0.15 uA and
       I(Mp) 0.18, 148 and 596 uA, opposite at all four corners. The planted fault
       ``gp_from_gn_side`` turns ``function_typ`` to 102 %. Run.
   * - 4
     - iq_nominal: a replica half without its own pair device runs its tail at 0.7 V Vsd against
       0.38 V, and Iq lands near 115 to 120 uA.
     - serious
     - The replica half is a full copy of an ea_n half, with a pair device whose gate sits on a copy of
       the preamplifier output common mode.
     - ``idle`` prints the tails' Vsd beside Iq: at tt ea_n 0.477 V, replica 0.457 V, Iq 152 uA. Run.
   * - 5
     - iq_mc_spread and the model's sigma: a replica diode of Mn/(N K) gives about 10 % of Iq alone,
       common to both amplifiers, and a model fed only the amplifiers' offsets misses the Monte Carlo.
     - serious
     - Only the replica NMOS is scaled (Mn/15), the replica half is full size, and tails and sinks are
       large current sources.
     - ``idle`` with 100 samples at ss_cold: sigma/mean 8.1 %. The model's comparison is not built
       yet and stands in ``signoff/pending``.
   * - 6
     - All benches: the load returned into a 100 Ohm VCM source feeds 0.091 (OUT - VCM) back into the
       reference, a gain of -1.22.
     - serious
     - See case 12, which supersedes the plan's separate load return.
     - ``function`` prints V(VCM) and its ripple (2.9 mV peak to peak at tt). Run.
   * - 7
     - ss_cold headroom against ff_cold phase margin: a large preamplifier pair on node X makes a pole
       near the crossover.
     - serious
     - Rin = Rf = 20 kOhm, the pair's n-well on its source, a pair of 32 um by 0.5 um.
     - ``benches/blocks/preamp_dc.sp``: the X pole is 231 MHz or more at every corner, the preamplifier
       tail keeps 0.156 V Vsd at ss_cold. ``loop`` at ff_cold with 2 pF: 60.5 deg. Run.
   * - 8
     - settle at ss_cold and ss_hot: the Miller capacitor lifts PA and PB during a rising step and
       pushes the error-amplifier tails toward triode.
     - serious
     - Weak-inversion error-amplifier pairs, Cc of 0.8 pF.
     - ``settle`` prints V(PA)+V(PB) and the least tail Vsd during the steps: at ss_hot the least tail
       Vsd is 0.29 V. Run.
   * - 9
     - Replica-loop phase margin: a Miller capacitor across the loop amplifier leaves a right-half-plane
       zero below the crossover.
     - serious
     - An rppd nulling resistor in series with the Miller capacitor. It is 1/gm of the loop pair at
       ss_hot, because 2/gm left a return-ratio plateau above one (see the design notes).
     - ``rloop`` at every corner with 2 and 20 pF: 77.1 deg worst (ff_cold). Run.
   * - 10
     - settle at ss_hot: the crossover scales as 1/Cc, and 1.5 pF settles in 160 to 240 ns.
     - minor
     - Cc of 0.8 pF.
     - ``settle``: 117 ns at ss_hot with 0.8 pF. A trial with 1.2 pF settled in 176 ns. Run.
   * - 11
     - pm_main at 2 pF: a probe between OUT and FB leaves the Miller loop through Cc, the error
       amplifiers and the output pair closed, and reports a margin that hides that loop.
     - serious
     - Cc ends on its own core port (CC), joined to OUT at the top level. ``loop`` probes between the
       output drains and OUT, which opens every loop through OUT, as well as between OUT and FB, and
       reports the lower margin as pm_deg.
     - ``loop``: the drain probe is the lower one at every corner. With Cc of 0.6 pF it gave 51.1 deg
       at ff_cold with 20 pF, so Cc is now 0.8 pF and the worst is 55.1 deg. Run.
   * - 12
     - The benches separated the load return from VCM, but the specification returns the load to the
       common-mode reference. With one reference of 100 Ohm the gain is -1.22, and about 30 Ohm
       already costs 6 %.
     - serious
     - Every bench feeds the VCM pin and the load from one VDD/2 node through 5 Ohm, and the README
       gives 5 Ohm as the largest source impedance of the user's reference.
     - Every bench of ``signoff/eurus.toml``. Run.
   * - 13
     - pm_main between the swept loads: the inner Miller loop's margin was least inside the range,
       52.7 deg at ss_cold with 5 pF on the schematic, and 50 to 100 fF of wiring on GN and GP took
       it to 48.5 to 50.2 deg.
     - serious
     - Mn and every copy of its finger at L = 0.25 um and half the width, which moves the GN pole up
       about four times; 0.4 pF from PB to VSS, which lowers the inner loop's crossover; 1.5 pF on
       PA. The project row ``pm_main_mc`` holds the margin over 30 mismatch samples at the worst load
       and corner.
     - ``loop`` at the four corners over 2 to 20 pF: 63.9 deg worst on the schematic, 60.8 deg on the
       extracted core, both at ff_cold with 20 pF. With the follower input and the bias switch added
       (cases 19 and 23): 65.0 deg on the schematic and 59.6 deg on the extracted core, and
       ``pm_main_mc`` (30 samples at ff_cold with 20 pF, extracted core) 57.7 deg worst. Run.
   * - 14
     - ``loop``'s probe between OUT and FB left the positive path through the 5 Ohm reference closed,
       so its DC return ratio read 52 dB against a true 38 dB at ss_cold.
     - serious (bench)
     - The probe between OUT and FB is read with the reference made stiff (1 mOhm) for its own two
       injections, and the reference is 5 Ohm again for the probe at the output drains.
     - ``loop`` at tt: 35.9 dB at both probes (46.0 dB through 5 Ohm before the fix). The figures of
       cases 1 and 11 that quote this probe are superseded by these. Run.
   * - 15
     - ``startup`` drew IBIAS with an ideal sink, which pulled the pin to -4.5 V while the supplies
       ramped and gave peaks of over 1 mA in Mn and Mp.
     - minor (bench realism)
     - Every bench draws IBIAS through a 10 uA sink with a 50 mV knee. ``startup`` prints the peak Iq.
     - ``startup`` at the four corners: peak Iq 170 to 428 uA (2.1 to 3.0 mA with the ideal sink),
       settled in 0.38 to 0.50 us. Run.
   * - 16
     - ``swing`` read the tail shares from device currents, which the extracted core renumbers.
     - minor
     - ``swing`` prints PA-PB, I(VSSO), I(VDDO) and the output-device gate voltages from labelled
       nets of the core.
     - ``swing`` at the four corners on the extracted core: 3.14 % worst (ss_hot). Run.
   * - 17
     - hd3 (stretch) at -42.3 dBc: at the output ends the off device is fully cut.
     - minor (stretch row)
     - A minimum-current floor (source followers on GN, the replica's diode and GP) was tried twice
       on the schematic and is not kept, because it cost swing and settle margin for at most 2.4 dB.
     - ``hd3`` at tt: -37.6 dBc without a floor (after case 13), -40.0 dBc with a 2 uA floor (swing
       4.2 % and settle 140 ns at ss_hot), -37.8 dBc with 1 uA. Run on a scratch copy of the
       schematic; the row stays missed and is printed.
   * - 18
     - The replica's copy of the preamplifier output common mode sat 34 mV high at ss_cold, because
       its tail ran at 0.73 V Vsd against 0.156 V in the preamplifier.
     - minor
     - A copy of a preamplifier pair device, gate at VCM, between the copy tail and the copy load, so
       that the copy tail runs at the preamplifier tail's Vsd.
     - ``idle`` prints the tails' Vsd and the PA/PB common mode: at ss_cold the replica tail runs at
       0.325 V against 0.327 V in the error amplifiers, and Iq is 157.6 uA at ss_cold and 153.3 uA at
       tt (152 uA before the fix, when the other changes of case 13 were not in). Run.
   * - 19
     - Power-down with the chip's bias sink on: the IBIAS pin was the tails' gate line, so pulling that
       line to VDD would make the sink draw 10 uA from VDD.
     - serious
     - A transmission gate of 10 um devices between the pin and the internal gate line VTP, opened in
       power-down, and a pull-up on VTP alone. The 150-sample ``idle`` run was repeated for false
       operating points.
     - ``pd_current`` at the four corners, sink on: 0.033 uA worst (row 1 uA). ``idle`` with 150
       samples at tt and ss_cold: every sample ran, sigma/mean 0.130 and 0.138. Run.
   * - 20
     - Start-up through a clocked sequencer at 1 MHz would put the enable at 4 to 6 us.
     - serious
     - EN comes from PD through one kit inverter, with no clock. The sequencer is not built yet and
       must keep EN = !PD & RST_N combinational.
     - ``startup`` and ``wake`` without a clock: 0.38 to 0.50 us and 0.58 us worst. The sequencer's
       own start-up is open in ``signoff/pending``. Run for the inverter only.
   * - 21
     - Output clamps held against live error amplifiers would not turn Mp off (405 uA against a
       clamp's 17 to 28 uA).
     - serious
     - One enable turns off the tails (through VTP) and turns on the clamps together, so the clamps
       only hold gates whose drive is off. They are 0.5 um by 0.13 um devices in the drawn core.
     - ``pd_sweep``, PD high and IN swept from 0 to VDD: I(VDDO) and I(VSSO) at most 0.013 uA
       (row 1 uA). ``pd_toggle``: three wakes settle to the same Iq and OUT. Run.
   * - 22
     - Power-down with CLK stopped, or 13 to 15 flip-flops clocked at 20 MHz in power-down.
     - serious
     - EN acts without a clock. The clock gate belongs to the sequencer, which is not built yet.
     - Not run: there is no clock in the design yet. Open in ``signoff/pending``.
   * - 23
     - Follower at VIN = VDD - 0.15 V, ss_cold: an NMOS pair folded by a plain PMOS mirror keeps only
       17 to 37 mV of Vds, and the gain error reaches about 13 %.
     - serious
     - The NMOS pair folds into PA and PB through PMOS current sources with PMOS cascodes, with a
       current switch steered by the input common mode and cascoded NMOS mirrors.
     - ``follower`` at the four corners, 1.14 V: 4.02 % worst (row 6 %), PA/PB common mode
       0.31 to 0.39 V, total gm within 1.22 times over the range. NMOS pair Vds 0.22 to 0.32 V at
       VDD - 0.15 V (a scratch DC sweep). Run.
   * - 24
     - The standard cells have no transmission gate, and a minimum one built from devices is about
       300 kOhm at ss_cold.
     - minor
     - Input select of 1 um by 0.13 um devices (38 kOhm at ss_cold).
     - ``function`` and ``loop`` before and after the follower input: function 3.303 to 3.306 % at
       ss_hot, pm_main 59.0 to 59.6 deg at ff_cold, on the extracted core. Run.
   * - 25
     - The NMOS pair adds 40 to 50 fF on node X and costs about 2 deg at ff_cold.
     - minor
     - Inside the 60 deg target. With its tail off, the NMOS pair is held in depletion (12 fF per
       device), because an inverted channel coupled X to the non-inverting input.
     - ``preamp_dc``: the X pole moved from 231 to 275 MHz to 153 to 174 MHz. ``loop`` at ff_cold:
       the OUT-to-FB margin fell by 1.6 deg (5.4 deg at ss_cold), and the least margin of every loop
       through OUT rose by 0.6 deg. ``fol_loop``: 59.1 deg worst (row 50 deg). Run.
   * - 26
     - CI on a clean clone ended SIGNOFF FAIL after 1914 s: the faults ``gp_from_gn_side`` and
       ``replica_sink_width`` rebuilt the core at the same time, the kit's PCell library deleted the
       other build's ``via_stack_code_pre.py`` in the temporary folder, and one fault counted as not
       caught.
     - serious
     - Every PCell run of ``layout/eurus_core.py`` gets its own TMPDIR inside its build's temporary
       folder.
     - ``.ci/run`` on a clean clone with an empty HOME and a read-only shared folder: exit 0 in
       738 s (5484efb), 668 s (54391d4) and 670 s (eac095e), SIGNOFF PASS for eurus and eurus_core,
       every fault caught. Run.
   * - 27
     - CI took 31.9 min on 8 cores. wake, mode_change and pd_current, with the sequencer's gates on
       the kit's transistors at 20 MHz, took 540 to 784 s each at each corner.
     - serious (budget)
     - wake and mode_change run the gate netlist in Icarus through d_cosim, with kit buffers at
       transistor level. pd_current runs two windows of 320 ns from their own operating points,
       startup ends at 2.5 us. Every row, corner and sample count is kept.
     - ``signoff sim`` at each corner: wake 38 to 53 s, mode_change 67 to 98 s, pd_current 87 to
       121 s, startup 57 to 70 s. CI time in the README. Run.
   * - 28
     - The model's agreement compares the core's Monte Carlo with a refit of itself: its mismatch deck
       simulates the closed core, and Mn's and Mp's current errors are divided by k and multiplied by
       k again.
     - serious
     - The model takes every input from a run of one block alone (bias, preamplifier, replica, ea_n,
       ea_p, output), 200 seeds each, with sizes read from the schematics, and composes Iq by the
       loop equation with k = A (gm/ID) at every corner.
     - ``model`` at ss_cold: 155.3 uA and 14.6 % against the transistors' 159.4 uA and 12.7 %, goals
       2.5 % and 12.2 % (limit 20 %). ``replica_sink_width`` moves model_mean to 313.9 uA. Known-answer
       tests in ``tests/test_model.py``. Run.
   * - 29
     - A change of FOL cleared READY and switched MODE on the same clock edge, so READY led OUT by only
       2.0 ns, and a controller that synchronises READY samples OUT in transition.
     - serious
     - READY = ready_reg AND EN AND (FOL XNOR MODE), and MODE moves two clocks after ready_reg falls.
     - ``mode_ready_lead``, now at least 95 ns (two clocks at 20 MHz less 5 ns): 211.8 to 214.5 ns at the four corners. The
       sequencer's testbench checks the order. Run.
   * - 30
     - Power-down at ff, 1.32 V, 85 C drew 1.56 uA against the 1 uA row, without Mn's leakage into
       VSSO.
     - serious
     - pd_current counts VDD, VDDO, VSSO and IBIAS. The crossing is a row of
       ``signoff/eurus_crossing.toml``. Three cuts of the sequencer's cells were tried
       (``doc/design_notes.md``), one kept, and the row still misses.
     - ``pd_current_ff_hot_high``: 1.81 uA (VDD 1.315, VDDO 0.119, VSSO 0.314, IBIAS 0.062 uA),
       listed in ``signoff/pending``. Run.
   * - 31
     - Mirrors are placed in rows, not by what they mirror, so a threshold gradient between the
       replica sink and the error amplifiers' sinks moves Iq by about 5 % per mV.
     - minor
     - Not fixed here. Placing each matched group by what it mirrors belongs to the core's repair with
       the drawn macro.
     - Not run.
   * - 32
     - ``pd_toggle``'s spreads came out exactly zero, and ``wake``'s OUT band was 1 % of a level that
       OUT never left.
     - minor (bench)
     - Both benches hold IN at VDD - 0.3 V, so OUT sits near 0.3 V and must move on every wake.
       ``pd_toggle`` reads each wake 1.0 to 1.5 us after its edge.
     - ``pd_toggle``: OUT moves 271 to 364 mV on each wake, spreads 0.001 % and 0.002 mV at most.
       ``wake``: OUT settles at 0.305 V at tt. Run.
   * - 33
     - A gate-level run that checks nothing would pass ``seq_gate_failures``.
     - minor
     - Row ``seq_gate_checks`` (at least 10,000 checks).
     - ``seq_flow``: 16,476 checks on the routed netlist. Run.
   * - 34
     - The datasheet called OUT high impedance in power-down, said nothing of the supply ramp before
       RST_N is released, and let READY stand for a working bias.
     - minor (docs)
     - The datasheet states the 40 kOhm from OUT to IN, that RST_N must be held until VDD reaches
       1.14 V, and that READY does not detect a missing IBIAS.
     - A DC sweep of VDD with the driver enabled at ss_cold (outside the sign-off): 590 to 640 uA from
       0.6 to 1.08 V. Run once.
   * - 35
     - ``scripts/plots.py`` parsed the sign-off tool's printed run summaries to find faults, and
       tested that parser.
     - minor (rules)
     - It judges a run by the command's exit status and by the raw files each plot reads. The parser
       and its tests are gone.
     - None needed.
   * - 36
     - The constraints had no input or output delays, and the flow listed the clock gate's GATE pin
       and the FOL synchroniser's first D pin as unconstrained.
     - minor
     - PD, RST_N and FOL are declared asynchronous, timed into their first stages only, with a reason.
       EN, MODE and READY get an output delay. The flow prints its count of unconstrained endpoints.
     - Row ``seq_unconstrained``: 0 at the slow and fast corners. Setup slack 7.79 and 9.09 ns, hold
       slack 0.31 and 0.13 ns, no router violation. Run.
   * - 37
     - hd3 (stretch) at -37.7 dBc: the loop gain at 1 MHz is about 7.8, and the output stage alone
       gives about -21 dBc.
     - minor (stretch row)
     - A third attempt lengthened the output devices to L = 0.35 um (``doc/design_notes.md``). It
       gained 1 to 2 dB and cost margin on binding rows, so it is not kept. The row stays printed.
     - ``hd3`` on the schematic at tt: -39.3 dBc (pm_main 58.9 deg) and -38.6 dBc (settle 121.5 ns
       against 121.0 ns), against -37.5 dBc as built. ``hd3`` on the extracted core: -37.7 dBc. Run.
   * - 38
     - A PMOS header on the clocked part would let its rail leak down in power-down, so the flip-flops
       wake with their resets released and raise READY at once.
     - serious
     - No header. Cells cut instead, and the leakage case listed with its split by pin.
     - ``pd_current_ff_hot_high`` (case 30). Run.
   * - 39
     - Mixed-level benches with the default bridges pass each clock edge through an unknown state,
       which the kit's flip-flop models turn into X, and drive their outputs to 1.0 V.
     - serious
     - Every adc_bridge has one threshold at VDD/2, every dac_bridge swings 0 to VDD with 50 ps
       edges, and the post step fails a run where EN, MODE or READY stays between 0.2 and 0.8 VDD for
       more than 5 ns on either side of its buffer.
     - wake and mode_change at the four corners: the longest mid-rail stay 0.31 ns. Against the
       transistor run at tt, the READY and OUT times agree within 0.5 ns
       (``doc/design_notes.md``). Run.
   * - 40
     - ``supply_clocked`` read from a mixed-level ``wake`` would lose the logic's own current.
     - serious
     - It comes from the running window of ``pd_current``, all transistors, CLK at 20 MHz, VDD and
       VDDO.
     - ``supply_clocked``: 509.1 uA at tt. Run.
   * - 41
     - With SETTLE_CYCLES = 1 at 1 MHz MODE moved twice at the handover with READY high, and READY
       fell only at the third edge after a FOL write.
     - serious
     - READY falls with FOL XNOR MODE, MODE moves LEAD_CYCLES after READY falls, the count restarts
       on every change of MODE, and SETTLE_CYCLES of at least 3 is checked at elaboration.
     - ``seq_check``: the reference model with SETTLE_CYCLES of 3, 4, 16 and 20, FOL pulses of 1 to 3
       clocks, FOL near the handover and FOL returning early: 0 failures in 58,695 checks. Run.
   * - 42
     - The model's offsets had ea_p's sign reversed and left out ea_n's diode and the Mn, Mp and IREF
       mismatch.
     - minor
     - Each offset is the PA-PB that restores the nominal GN or GP, so the diode is in it, and counts
       positive where it raises its own device's current (ea_p's sign flipped). The IREF copy, Mn and
       Mp have their own terms.
     - ``model`` at ss_cold: sigma Vos 1.50 and 1.95 mV, IREF 1.0 %, Mn 2.6 %, Mp 0.6 %. A test in
       ``tests/test_model.py`` catches a swapped sign of ea_p's offset. Run.
   * - 43
     - A centroid bound of 1 um cannot hold for pairs of single units.
     - minor
     - Not fixed here. It belongs to the core's repair with the drawn macro.
     - Not run.
