eurus output drive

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
let supply = v(vdd)[0]
let load = (supply/2 - 0.15)/1k
let out_high = supply - 0.15
set load_a = $&load
set out_high_v = $&out_high
echo vsni_v = $vsni_v

* sink the load current at OUT = 0.15 V
echo driving OUT to 0.15 V with $load_a A into the load
alter vout dc = 0.15
dc vdm -0.25 0.15 0.5m
let net_sink = i(vsso) + i(vddo)
meas dc vd_sink when net_sink=$load_a
meas dc in_sink find i(vsso) when net_sink=$load_a
meas dc ip_sink find i(vddo) when net_sink=$load_a
let vd_sink_mv = vd_sink*1e3
let imn_sink_ua = in_sink*1e6
let imp_sink_ua = -ip_sink*1e6
echo vd_sink_mv = $&vd_sink_mv
echo imn_sink_ua = $&imn_sink_ua
echo imp_sink_ua = $&imp_sink_ua

* source the load current at OUT = VDD-0.15 V
echo driving OUT to $out_high_v V
alter vout dc = $out_high_v
dc vdm -0.15 0.25 0.5m
let net_source = -(i(vsso) + i(vddo))
meas dc vd_source when net_source=$load_a
meas dc in_source find i(vsso) when net_source=$load_a
meas dc ip_source find i(vddo) when net_source=$load_a
let vd_source_mv = vd_source*1e3
let imn_source_ua = in_source*1e6
let imp_source_ua = -ip_source*1e6
echo vd_source_mv = $&vd_source_mv
echo imn_source_ua = $&imn_source_ua
echo imp_source_ua = $&imp_source_ua
.endc
.end
