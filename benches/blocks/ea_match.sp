eurus error amplifier mismatch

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
* Hold VSNI at the mismatch-free ss_cold value from ea_gain, because a search
* in each sample would cancel the offset that this bench measures.
Vsni VSNI 0 0.41676
Vout OUT 0 {vdd/2}

* device under test
Xean PA PB GN EAN_COMMON VTP VSNI VDDN 0 eurus_ea_n
Xeap PA PB GP EAP_COMMON VTP VSNI VDDP 0 eurus_ea_p
Xout GN GP OUT OUT PA PB VDD 0 VDD VDDO VSSO 0 eurus_output

.control
set num_threads=1

* sweep PA-PB at fixed VSNI
echo sweeping PA-PB at fixed VSNI
dc vdm -0.03 0.03 0.2m
let in_ua = i(vsso)*1e6
let ip_ua = -i(vddo)*1e6
meas dc imn_ua find in_ua at=0
meas dc imp_ua find ip_ua at=0

* input offsets that restore 150 uA
meas dc vos_n when in_ua=150
meas dc vos_p when ip_ua=150
let vos_n_mv = vos_n*1e3
let vos_p_mv = vos_p*1e3
echo vos_n_mv = $&vos_n_mv
echo vos_p_mv = $&vos_p_mv
.endc
.end
