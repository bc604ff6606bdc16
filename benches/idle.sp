eurus idle
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* input held at the reference through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) v(out) v(ref) v(vdd) v(xdut.xpre.src) v(xdut.xcore.ean_common) v(xdut.xcore.eap_common) v(xdut.xcore.rep_common) v(xdut.pa) v(xdut.pb)
tran 2n 1.5u

* average the last 500 ns
meas tran i_vdd avg i(vdd) from=1u to=1.5u
meas tran i_vddo avg i(vddo) from=1u to=1.5u
meas tran i_vsso avg i(vsso) from=1u to=1.5u
meas tran v_out avg v(out) from=1u to=1.5u
meas tran v_ref avg v(ref) from=1u to=1.5u

* quiescent current, window, offset, supply
let iq = (i_vsso - i_vddo) / 2 * 1e6
let in_window = (iq ge 75) and (iq le 260)
let vos = (v_out - v_ref) * 1e3
let idd = -(i_vdd + i_vddo) * 1e6
echo iq_ua = $&iq
echo in_window = $&in_window
echo vos_mv = $&vos
echo idd_ua = $&idd

* tail headroom
meas tran src_pre avg v(xdut.xpre.src) from=1u to=1.5u
meas tran src_ean avg v(xdut.xcore.ean_common) from=1u to=1.5u
meas tran src_eap avg v(xdut.xcore.eap_common) from=1u to=1.5u
meas tran src_rep avg v(xdut.xcore.rep_common) from=1u to=1.5u
meas tran supply avg v(vdd) from=1u to=1.5u
let vsd_pre = supply - src_pre
let vsd_ean = supply - src_ean
let vsd_eap = supply - src_eap
let vsd_rep = supply - src_rep
echo preamp_tail_vsd_v = $&vsd_pre
echo ea_n_tail_vsd_v = $&vsd_ean
echo ea_p_tail_vsd_v = $&vsd_eap
echo replica_tail_vsd_v = $&vsd_rep

* preamplifier output common mode, which the replica's pair device copies
meas tran pa_mean avg v(xdut.pa) from=1u to=1.5u
meas tran pb_mean avg v(xdut.pb) from=1u to=1.5u
let papb_cm = (pa_mean + pb_mean) / 2
echo papb_cm_v = $&papb_cm
.endc
.end
