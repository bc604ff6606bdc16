eurus bias dc

Vdd VDD 0 {vdd}
Ibias IBIAS 0 10u
Rbias IBIAS 0 10meg
Vref IREF 0 {vdd/2}
Vtail ntail 0 {vdd/2}
Vtaillow ntaillow 0 {vdd-0.15}
Vtailea ntailea 0 {vdd-0.4}

xbias IBIAS VTP IREF VDD 0 VDD 0 eurus_bias

* tail copies at three Vsd
XMtail ntail VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMtaillow ntaillow VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMtailea ntailea VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vtp = v(VTP)
let vcp = v(xbias.VCP)
let vsd_ref = v(VDD) - v(xbias.nref)
let iref_mid = i(Vref)*1e6
let idd = -i(Vdd)*1e6 - i(Vtail)*1e6 - i(Vtaillow)*1e6 - i(Vtailea)*1e6
let ratio_tail = i(Vtail)/10u
let ratio_tail_low = i(Vtaillow)/10u
let ratio_tail_ea = i(Vtailea)/10u
echo vtp_v = $&vtp
echo vcp_v = $&vcp
echo vsd_ref_v = $&vsd_ref
echo iref_ua = $&iref_mid
echo idd_ua = $&idd
echo tail_ratio_vsd_half = $&ratio_tail
echo tail_ratio_vsd_0p15 = $&ratio_tail_low
echo tail_ratio_vsd_0p4 = $&ratio_tail_ea

* sweep IREF over its compliance
dc Vref 0.3 0.9 0.01
let iref = i(Vref)*1e6
let dev = 100*(iref/10 - 1)
meas dc dev_max max dev
meas dc dev_min min dev
meas dc iref_at_03 find iref at=0.3
meas dc iref_at_09 find iref at=0.9
echo iref_dev_max_pct = $&dev_max
echo iref_dev_min_pct = $&dev_min
echo iref_at_0p3_ua = $&iref_at_03
echo iref_at_0p9_ua = $&iref_at_09
.endc
.end
