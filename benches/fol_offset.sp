eurus follower offset
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice
.csparam supply={vdd}

* input held at VDD/2 through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) v(in) v(out) v(xdut.pa) v(xdut.pb)

* raise the mode line through its 50 Ohm
alter vmode dc = $&supply
tran 2n 1.5u

* average the last 500 ns
meas tran i_vdd avg i(vdd) from=1u to=1.5u
meas tran i_vddo avg i(vddo) from=1u to=1.5u
meas tran i_vsso avg i(vsso) from=1u to=1.5u
meas tran v_in avg v(in) from=1u to=1.5u
meas tran v_out avg v(out) from=1u to=1.5u
meas tran v_pa avg v(xdut.pa) from=1u to=1.5u
meas tran v_pb avg v(xdut.pb) from=1u to=1.5u

* offset, quiescent current, supply, preamplifier common mode
let vos = (v_out - v_in) * 1e3
let iq = (i_vsso - i_vddo) / 2 * 1e6
let idd = -(i_vdd + i_vddo) * 1e6
let papb_cm = (v_pa + v_pb) / 2
echo vos_mv = $&vos
echo iq_ua = $&iq
echo idd_ua = $&idd
echo papb_cm_v = $&papb_cm
.endc
.end
