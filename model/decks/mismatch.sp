eurus model mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_INPUTS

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

* tail gate line at its mismatch-free value
* Hold the tails at the nominal VTP, because the bias cell's own shift of the gate line moves the
* replica and the error amplifiers together and cancels in the circuit.
vtp_src VTPSRC 0 {vtp_nominal}
rtp VTPSRC VTP 1k

* bias cell on its own gate line, the source of IREF
xbias IBIAS VTP_BIAS IREF EN ENB VDD 0 eurus_bias
viref IREF IREF_CORE 0

* preamplifier with X at VCM, for its input offset
rin_x REF IN 50
rfb_x REF FB 50
xpre IN FB REF PA_P PB_P VTP MODE MODEB VDD 0 eurus_preamp

* pair gates at the mismatch-free preamplifier output common mode
vcm_pair CM 0 {pair_cm_nominal}
rpa CM PA 10k
rpb CM PB 10k

* core with its replica loop closed at VSN, output held at VCM
vout OUTSRC 0 {vdd/2}
rout OUTSRC OUT 5
xcore PA PB OUT OUT REF IREF_CORE VTP VSN VSN EN ENB VDD 0 VDDO VSSO eurus_core

.control
set num_threads=1
op
let vsn = v(vsn)
let mn = i(vsso) * 1e6
let mp = -i(vddo) * 1e6
let iref = i(viref) * 1e6
let preamp_out_mv = (v(pa_p) - v(pb_p)) * 1e3
echo vsn_v = $&vsn
echo mn_ua = $&mn
echo mp_ua = $&mp
echo iref_ua = $&iref
echo preamp_out_mv = $&preamp_out_mv
.endc
.end
