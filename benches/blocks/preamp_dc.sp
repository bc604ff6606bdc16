eurus preamp dc and pole at X

* supplies and bias
Vdd VDD 0 {vdd}
Vddpre VDDPRE 0 {vdd}
Ibias IBIAS 0 10u
Rbias IBIAS 0 10meg
Vrefload IREF 0 {vdd/2}
xbias IBIAS VTP IREF VDD 0 VDD 0 eurus_bias

* common mode, input and output held at VCM
Vcm VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 100
Vin INMID 0 {vdd/2}
Vstep INSRC INMID 0 ac 1
Rin INSRC IN 50
Vout OUT 0 {vdd/2}

xpre IN OUT VCM PA PB VTP 0 VDDPRE VDDPRE 0 eurus_preamp

* error amplifier pair gates on PA and PB, two amplifiers
XMtail1 s1 VTP VDD VDD sg13_lv_pmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
XMa1 0 PA s1 s1 sg13_lv_pmos w=128u l=0.25u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMb1 0 PB s1 s1 sg13_lv_pmos w=128u l=0.25u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMtail2 s2 VTP VDD VDD sg13_lv_pmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
XMa2 0 PA s2 s2 sg13_lv_pmos w=128u l=0.25u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XMb2 0 PB s2 s2 sg13_lv_pmos w=128u l=0.25u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* compensation capacitors, Miller on PB and its twin on PA
XCpb PB OUT cap_cmim w=20u l=20u
XCpa PA 0 cap_cmim w=20u l=20u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(PA) v(PB) v(xpre.x) v(xpre.src) v(VCM) v(VDDPRE) v(INSRC) i(Vddpre)

* operating point
op
let pa = v(PA)
let pb = v(PB)
let cm = (pa + pb)/2
let vsd_tail = v(VDDPRE) - v(xpre.src)
let vsg_pair = v(xpre.src) - v(xpre.x)
let i_pre = -i(Vddpre)*1e6
echo pa_v = $&pa
echo pb_v = $&pb
echo out_cm_v = $&cm
echo tail_vsd_v = $&vsd_tail
echo pair_vsg_v = $&vsg_pair
echo idd_ua = $&i_pre

* differential gain from X
dc Vstep -0.01 0.01 0.001
let dpab = (v(PA)[20] - v(PB)[20]) - (v(PA)[0] - v(PB)[0])
let dx = (v(xpre.x)[20] - v(VCM)[20]) - (v(xpre.x)[0] - v(VCM)[0])
let gain = dpab/dx
let gain_db = 20*log10(abs(gain))
echo diff_gain = $&gain
echo diff_gain_db = $&gain_db

* pole at X and at the preamp outputs
ac dec 40 10k 10g
let hx = mag(v(xpre.x)/v(INSRC))
let hx_db = db(hx/hx[0])
meas ac f_x when hx_db=-3
let hd = db(mag((v(PA)-v(PB))/v(INSRC)))
let hd_rel = hd - hd[0]
meas ac f_pab when hd_rel=-3
let f_x_mhz = f_x/1e6
let f_pab_mhz = f_pab/1e6
echo pole_x_mhz = $&f_x_mhz
echo pole_pab_mhz = $&f_pab_mhz
.endc
.end
