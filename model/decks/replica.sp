eurus model replica loop alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_replica.spice

* supply, tail gate line, VCM and the enable
vdd VDD 0 {vdd}
vtp VTP 0 {vtp_nominal}
vcm VCM 0 {vdd/2}
venb ENB 0 0

* IREF fixed at the bias cell's nominal current
iref 0 IREF {iref_nominal}

* replica loop closed at VSN, with no error amplifier on it
xrep VCM IREF COMMON VTP VSN VSN ENB VDD 0 eurus_replica
.nodeset v(vsn)=0.5

.control
set num_threads=1
op
let vsni = v(vsn)
let iref_node = v(iref)
echo vsni_v = $&vsni
echo iref_node_v = $&iref_node
.endc
.end
