eurus model output and diode devices
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* output device fingers at their idle drain voltages
vd_mn DMN 0 {vdd/2}
vg_mn GMN 0 0.45
xmn DMN GMN 0 0 sg13_lv_nmos w={mn_w} l={mn_l} ng=1 as={mn_w*0.34u} ad={mn_w*0.34u} ps={2*(mn_w+0.34u)} pd={2*(mn_w+0.34u)} $ one Mn finger
vd_mp DMP 0 {vdd/2}
vg_mp GMP 0 {vdd-0.45}
xmp DMP GMP VDD VDD sg13_lv_pmos w={mp_w} l={mp_l} ng=1 as={mp_w*0.34u} ad={mp_w*0.34u} ps={2*(mp_w+0.34u)} pd={2*(mp_w+0.34u)} $ one Mp finger
vdd VDD 0 {vdd}

* diodes at the gate voltages of the output fingers
vg_dn GDN 0 0.45
xdn GDN GDN 0 0 sg13_lv_nmos w={mn_w} l={mn_l} ng=1 as={mn_w*0.34u} ad={mn_w*0.34u} ps={2*(mn_w+0.34u)} pd={2*(mn_w+0.34u)} $ the ea_n diode, one Mn finger
vg_dp GDP 0 {vdd-0.45}
xdp GDP GDP VDD VDD sg13_lv_pmos w={2*mp_w} l={mp_l} ng=2 as={2*mp_w*0.34u} ad={mp_w*0.38u} ps={4*(mp_w+0.34u)} pd={2*(mp_w+0.38u)} $ the ea_p PMOS diode, two Mp fingers

* sink and pair device of one ea_n half
vg_sink GSINK 0 {vsni_nominal}
vd_sink DSINK 0 0.3
xsink DSINK GSINK 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ the ea_n sink
vg_pair GPAIR 0 {pair_cm_nominal}
vd_pair DPAIR 0 0.3
vs_pair SPAIR 0 0.8
xpair DPAIR GPAIR SPAIR SPAIR sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ an ea_n pair device

* feedback network, Rin plus Rf, across VCM
vfb_high FBHIGH 0 {vdd/2+0.05}
vfb_low FBLOW 0 {vdd/2-0.05}
xfb FBHIGH FBLOW 0 rppd w=1u l=152u b=0 $ Rin plus Rf of the preamplifier

.control
set num_threads=1

* gate voltages that give the idle current of one finger
echo searching the output fingers for their idle currents
dc vg_mn 0.2 0.8 1m
let miss_mn = -i(vd_mn) - mn_finger_a
meas dc vgs_mn when miss_mn=0
set vgs_mn = $&vgs_mn
dc vg_mp 0.3 1.0 1m
let miss_mp = i(vd_mp) - mp_finger_a
meas dc vg_mp_at when miss_mp=0
set vg_mp = $&vg_mp_at
alter vg_mn dc = $vgs_mn
alter vg_dn dc = $vgs_mn
alter vg_mp dc = $vg_mp
alter vg_dp dc = $vg_mp
alter vd_sink dc = $vgs_mn
alter vd_pair dc = $vgs_mn

* sink current, and the pair at the diode plus the sink
op
let pair_a = -i(vg_dn) - i(vd_sink)
set pair_a = $&pair_a
echo searching the pair source for the diode plus the sink current
dc vs_pair 0.6 1.1 1m
let miss_pair = -i(vs_pair) - $pair_a
meas dc vs_pair_at when miss_pair=0
alter vs_pair dc = $&vs_pair_at
op

* operating points
let vgs_mn = $vgs_mn
let vsg_mp = v(vdd) - $vg_mp
let gmid_mn = @n.xmn.nsg13_lv_nmos[gm] / @n.xmn.nsg13_lv_nmos[ids]
let gmid_dn = @n.xdn.nsg13_lv_nmos[gm] / @n.xdn.nsg13_lv_nmos[ids]
let gmid_mp = @n.xmp.nsg13_lv_pmos[gm] / @n.xmp.nsg13_lv_pmos[ids]
let gmid_dp = @n.xdp.nsg13_lv_pmos[gm] / @n.xdp.nsg13_lv_pmos[ids]
let gmid_pair = @n.xpair.nsg13_lv_pmos[gm] / @n.xpair.nsg13_lv_pmos[ids]
let vov_mn = vgs_mn - @n.xmn.nsg13_lv_nmos[vth]
let vov_dn = vgs_mn - @n.xdn.nsg13_lv_nmos[vth]
let vov_mp = vsg_mp - abs(@n.xmp.nsg13_lv_pmos[vth])
let vov_dp = vsg_mp - abs(@n.xdp.nsg13_lv_pmos[vth])
let mn_ua = -i(vd_mn) * 1e6
let mp_ua = i(vd_mp) * 1e6
let diode_n_ua = -i(vg_dn) * 1e6
let diode_p_ua = i(vg_dp) * 1e6
let sink_ua = -i(vd_sink) * 1e6
let pair_ua = -i(vs_pair) * 1e6
let feedback_ohm = 0.1 / i(vfb_low)
let gm_ratio_n = @n.xpair.nsg13_lv_pmos[gm] / (2 * @n.xdn.nsg13_lv_nmos[gm])
echo vgs_mn_v = $&vgs_mn
echo vsg_mp_v = $&vsg_mp
echo finger_mn_ua = $&mn_ua
echo finger_mp_ua = $&mp_ua
echo diode_n_ua = $&diode_n_ua
echo diode_p_ua = $&diode_p_ua
echo sink_ua = $&sink_ua
echo pair_ua = $&pair_ua
echo gmid_mn = $&gmid_mn
echo gmid_diode_n = $&gmid_dn
echo gmid_mp = $&gmid_mp
echo gmid_diode_p = $&gmid_dp
echo gmid_pair = $&gmid_pair
echo vov_mn_v = $&vov_mn
echo vov_diode_n_v = $&vov_dn
echo vov_mp_v = $&vov_mp
echo vov_diode_p_v = $&vov_dp
echo gm_ratio_n = $&gm_ratio_n
echo feedback_ohm = $&feedback_ohm
.endc
.end
