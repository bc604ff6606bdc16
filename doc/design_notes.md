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
resistor is gone. The IBIAS pin is now the gate line, the bias cell's ports are IBIAS, IREF, VDD and
VSS, and all 150 samples run.

## Error-amplifier tails on other fingers than the reference

The error-amplifier tails were drawn in 9.6 um fingers and the bias reference in 4 um fingers, which
puts the tails about 3.5 % off the tail rule. The tails of ea_n, ea_p and the replica now use 4 um
fingers, like the reference.

## Bias start-up bench pulled IBIAS below ground

While the supply ramped, an ideal 10 uA sink drove the IBIAS pin far below ground. The start-up bench
of the bias block now uses a sink with a 50 mV knee. The product benches keep the 10 uA source with
10 MOhm across it, which the driver's own start-up tolerates.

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
