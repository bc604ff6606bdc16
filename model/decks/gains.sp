eurus model gains at the corner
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

* bias cell, the source of VTP and IREF
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias

* preamplifier with IN and FB joined, so that X follows one source
vx XMID 0 {vdd/2}
vx_delta XSRC XMID 0
rin_x XSRC IN 50
rfb_x XSRC FB 50
xpre IN FB REF PA_P PB_P VTP MODE MODEB VDD 0 eurus_preamp

* pair gates at the preamplifier output common mode, apart by PA-PB
vcm_pair CM 0 {pair_cm_nominal}
vdm DM 0 0
epa PASRC CM DM 0 0.5
epb PBSRC CM DM 0 -0.5
rpa PASRC PA 10k
rpb PBSRC PB 10k

* core with the sinks driven at the replica VSN, the replica loop left open, output held at VCM
vsni VSNIMID 0 {vsni_nominal}
vsni_delta VSNISRC VSNIMID 0
rsni VSNISRC VSNI 1k
vout OUTMID 0 {vdd/2}
vout_delta OUTSRC OUTMID 0
rout OUTSRC OUT 5
xcore PA PB OUT OUT REF IREF VTP VSN VSNI EN ENB VDD 0 VDDO VSSO eurus_core

.control
set num_threads=1

* error amplifiers at PA-PB = 0
op
let in0 = i(vsso) * 1e6
let ip0 = -i(vddo) * 1e6
echo mn_ua = $&in0
echo mp_ua = $&ip0

* output currents against PA-PB
echo sweeping PA-PB at the replica VSN
dc vdm -2m 2m 0.5m
let mn = i(vsso)
let mp = -i(vddo)
let unbalance = mn - mp
meas dc mn_low find mn at=-2m
meas dc mn_high find mn at=2m
meas dc mp_low find mp at=-2m
meas dc mp_high find mp at=2m
meas dc balance_x when unbalance=0
meas dc balance_i find mn when unbalance=0
let kn = ln(mn_high / mn_low) / 4m
let kp = ln(mp_high / mp_low) / 4m
let balance_x_mv = balance_x * 1e3
let balance_ua = balance_i * 1e6
echo k_n = $&kn
echo k_p = $&kp
echo balance_x_mv = $&balance_x_mv
echo iq_balance_ua = $&balance_ua

* output currents against the sink gate
echo sweeping VSNI around the replica VSN
dc vsni_delta -2m 2m 2m
let mn = i(vsso)
let mp = -i(vddo)
meas dc mn_low find mn at=-2m
meas dc mn_high find mn at=2m
meas dc mp_low find mp at=-2m
meas dc mp_high find mp at=2m
let sn = ln(mn_high / mn_low) / 4m
let sp = ln(mp_high / mp_low) / 4m
echo s_n = $&sn
echo s_p = $&sp

* output conductance with the gates held
echo sweeping OUT around VCM
dc vout_delta -20m 20m 20m
let into_out = i(vddo) + i(vsso)
meas dc out_low find into_out at=-20m
meas dc out_high find into_out at=20m
let go = (out_high - out_low) / 40m
echo g_out_s = $&go

* preamplifier gain from X to PA-PB
echo sweeping X around VCM
dc vx_delta -1m 1m 1m
let papb = v(pa_p) - v(pb_p)
meas dc papb_low find papb at=-1m
meas dc papb_high find papb at=1m
let apre = (papb_high - papb_low) / 2m
echo a_pre = $&apre
.endc
.end
