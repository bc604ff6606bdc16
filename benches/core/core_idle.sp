eurus core idle
* supplies
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0

* common-mode reference, 5 Ohm source
vref REFSRC 0 {vdd/2}
rref REFSRC REF 5

* enables through 50 Ohm
ven ENSRC 0 {vdd}
ren ENSRC EN 50
venb ENBSRC 0 0
renb ENBSRC ENB 50

* tail gate line from a reference diode in 4 um fingers, as in the bias cell
XMref VTP VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
iref_tail VTP 0 10u

* replica reference current, Iq/15
iiref VDD IREF 10u

* preamplifier outputs at their common mode, each a half tail into a load as in the preamplifier
XMpa_src PA VTP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRpa PA 0 0 rppd w=1u l=330u b=0
XMpb_src PB VTP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRpb PB 0 0 rppd w=1u l=330u b=0

* output held at the reference, Miller capacitor on OUT, replica loop closed
vout OUTSRC 0 {vdd/2}
rout OUTSRC OUT 5
xcore PA PB OUT OUT REF IREF VTP VSN VSN EN ENB VDD 0 VDDO VSSO eurus_core

.control
set num_threads=1
save i(vddo) i(vsso) v(vsn)
tran 2n 2u
meas tran i_vddo avg i(vddo) from=1.5u to=2u
meas tran i_vsso avg i(vsso) from=1.5u to=2u
meas tran vsn avg v(vsn) from=1.5u to=2u
let iq = (i_vsso - i_vddo) / 2 * 1e6
let mn = i_vsso * 1e6
let mp = -i_vddo * 1e6
echo iq_ua = $&iq
echo mn_ua = $&mn
echo mp_ua = $&mp
echo vsn_v = $&vsn
.endc
.end
