eurus model blocks at rest
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, the output pair on its own pins to read Mn and Mp apart
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0

* common-mode reference, 5 Ohm source
vref REFSRC 0 {vdd/2}
rref REFSRC REF 5

* bias sink of 10 uA with a 50 mV knee
vsink IBIAS SINK 0
bsink SINK 0 I = 10u * tanh(max(v(SINK), 0) / 0.05)
rbias SINK 0 10meg

* enables and the inverting mode through 50 Ohm
ven ENSRC 0 {vdd}
ren ENSRC EN 50
venb ENBSRC 0 0
renb ENBSRC ENB 50
vmode MODESRC 0 0
rmode MODESRC MODE 50
vmodeb MODEBSRC 0 {vdd}
rmodeb MODEBSRC MODEB 50

* bias cell, the source of VTP and IREF
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias
viref IREF IREF_CORE 0

* preamplifier with IN and FB at the reference, so that X sits at VCM
rin_x REF IN 50
rfb_x REF FB 50
xpre IN FB REF PA_P PB_P VTP MODE MODEB VDD 0 eurus_preamp

* core on the preamplifier outputs, replica loop closed at VSN, output held at VCM
rpa PA_P PA 10k
rpb PB_P PB 10k
vout OUTSRC 0 {vdd/2}
rout OUTSRC OUT 5
xcore PA PB OUT OUT REF IREF_CORE VTP VSN VSN EN ENB VDD 0 VDDO VSSO eurus_core

.control
set num_threads=1
op
print all > operating_nodes.txt
let vtp = v(vtp)
let vsn = v(vsn)
let pair_cm = (v(pa_p) + v(pb_p)) / 2
let iref = i(viref) * 1e6
let mn = i(vsso) * 1e6
let mp = -i(vddo) * 1e6
echo vtp_v = $&vtp
echo vsn_v = $&vsn
echo pair_cm_v = $&pair_cm
echo iref_ua = $&iref
echo mn_ua = $&mn
echo mp_ua = $&mp
.endc
.end
