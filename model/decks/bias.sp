eurus model bias cell alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_bias.spice

* supply and enables
vdd VDD 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0

* bias sink of 10 uA with a 50 mV knee
vsink IBIAS SINK 0
bsink SINK 0 I = 10u * tanh(max(v(SINK), 0) / 0.05)
rbias SINK 0 10meg

* IREF held at VCM, where the replica loop holds it
viref IREF 0 {vdd/2}
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias

.control
set num_threads=1
op
let vtp = v(vtp)
let iref = i(viref) * 1e6
echo vtp_v = $&vtp
echo iref_ua = $&iref
.endc
.end
