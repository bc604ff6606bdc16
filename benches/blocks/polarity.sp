eurus output polarity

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

* sweep PA-PB with OUT held at VCM
echo sweeping PA-PB over 60 mV at VSNI = $vsni_v
dc vdm -0.065 0.065 5m
let in_ua = i(vsso)*1e6
let ip_ua = -i(vddo)*1e6
meas dc in_minus find in_ua at=-0.06
meas dc in_zero find in_ua at=0
meas dc in_plus find in_ua at=0.06
meas dc ip_minus find ip_ua at=-0.06
meas dc ip_zero find ip_ua at=0
meas dc ip_plus find ip_ua at=0.06

* check that Mn and Mp move in opposite directions
let mn_falls = (in_minus gt in_zero) and (in_zero gt in_plus)
let mp_rises = (ip_minus lt ip_zero) and (ip_zero lt ip_plus)
let opposite = mn_falls and mp_rises
echo vsni_v = $vsni_v
echo imn_minus60_ua = $&in_minus
echo imn_zero_ua = $&in_zero
echo imn_plus60_ua = $&in_plus
echo imp_minus60_ua = $&ip_minus
echo imp_zero_ua = $&ip_zero
echo imp_plus60_ua = $&ip_plus
echo opposite = $&opposite
.endc
.end
