eurus error amplifier gain

* supplies
Vdd VDD 0 {vdd}
Vddn VDDN 0 {vdd}
Vddp VDDP 0 {vdd}
Vddo VDDO 0 {vdd}
Vsso VSSO 0 0

* tail bias stand-in
* Build the reference from 4 um fingers, as the tails and eurus_bias are.
XMref VTP VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
Iref VTP 0 10u

* preamp outputs
Vcm CM 0 0.35
Vdm DM 0 0
Epa PA CM DM 0 0.5
Epb PB CM DM 0 -0.5

* sink gate and output
Vsni VSNI 0 0.45
Vout OUT 0 {vdd/2}

* device under test
Xean PA PB GN EAN_COMMON VTP VSNI VDDN 0 eurus_ea_n
Xeap PA PB GP EAP_COMMON VTP VSNI VDDP 0 eurus_ea_p
Xout GN GP OUT OUT PA PB VDD 0 VDD VDDO VSSO 0 eurus_output

.control
set num_threads=1

* find the sink gate for I(Mn) = 150 uA at OUT = VCM
echo searching VSNI for I(Mn) = 150 uA
dc vsni 0.2 0.8 1m
meas dc vsni_q when i(vsso)=150u
alter vsni dc = vsni_q
set vsni_v = $&vsni_q

* sweep the differential input
echo sweeping PA-PB at VSNI = $vsni_v
dc vdm -0.02 0.02 0.5m
let in_ua = i(vsso)*1e6
let ip_ua = -i(vddo)*1e6
meas dc gn_low find v(gn) at=-2m
meas dc gn_high find v(gn) at=2m
meas dc gp_low find v(gp) at=-2m
meas dc gp_high find v(gp) at=2m
meas dc in_q find in_ua at=0
meas dc ip_q find ip_ua at=0
meas dc common_n find v(ean_common) at=0
meas dc common_p find v(eap_common) at=0
meas dc idd_n find i(vddn) at=0
meas dc idd_p find i(vddp) at=0
meas dc vgn find v(gn) at=0
meas dc vgp find v(gp) at=0

* report
let a_n = (gn_high - gn_low)/4m
let a_p = (gp_high - gp_low)/4m
let tail_vsd_n = v(vdd)[0] - common_n
let tail_vsd_p = v(vdd)[0] - common_p
let idd_ea_n = -idd_n*1e6
let idd_ea_p = -idd_p*1e6
echo vsni_v = $vsni_v
echo a_n = $&a_n
echo a_p = $&a_p
echo imn_ua = $&in_q
echo imp_ua = $&ip_q
echo tail_vsd_n_v = $&tail_vsd_n
echo tail_vsd_p_v = $&tail_vsd_p
echo gn_v = $&vgn
echo gp_v = $&vgp
echo idd_ea_n_ua = $&idd_ea_n
echo idd_ea_p_ua = $&idd_ea_p
.endc
.end
