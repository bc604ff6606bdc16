eurus swing
.param cload=10p
.param vlow=0.15
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* input steps that ask for OUT = 0.15 V, then VDD-0.15 V
.param vmid={vdd/2}
vin INSRC 0 pwl(0 {vmid} 2u {vmid} 3u {vdd - vlow} 6u {vdd - vlow} 7u {vlow} 10u {vlow})
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(in) v(out) v(ref) i(vddo) i(vsso) v(xdut.pa) v(xdut.pb) v(xdut.xcore.gn) v(xdut.xcore.gp) v(vdd)
tran 5n 10u 0 20n

* settled values at mid, low and high output
meas tran in_mid avg v(in) from=1.5u to=2u
meas tran out_mid avg v(out) from=1.5u to=2u
meas tran in_low avg v(in) from=5.5u to=6u
meas tran out_low avg v(out) from=5.5u to=6u
meas tran in_high avg v(in) from=9.5u to=10u
meas tran out_high avg v(out) from=9.5u to=10u

* chord gains from mid to each end
let gain_low = (out_low - out_mid) / (in_low - in_mid)
let gain_high = (out_high - out_mid) / (in_high - in_mid)
let err_low = abs(1 + gain_low) * 100
let err_high = abs(1 + gain_high) * 100
let gain_err = err_low
if err_high > err_low
  let gain_err = err_high
end
echo gain_err_pct = $&gain_err
echo out_low_v = $&out_low
echo out_high_v = $&out_high
echo err_low_pct = $&err_low
echo err_high_pct = $&err_high

* drive at each end
let papb = v(xdut.pa) - v(xdut.pb)
meas tran papb_low avg papb from=5.5u to=6u
meas tran papb_high avg papb from=9.5u to=10u
meas tran isink_low avg i(vsso) from=5.5u to=6u
meas tran isource_low avg i(vddo) from=5.5u to=6u
meas tran isink_high avg i(vsso) from=9.5u to=10u
meas tran isource_high avg i(vddo) from=9.5u to=10u
let pl = papb_low * 1e3
let ph = papb_high * 1e3
let snl = isink_low * 1e6
let sol = -isource_low * 1e6
let snh = isink_high * 1e6
let soh = -isource_high * 1e6
echo papb_low_mv = $&pl
echo papb_high_mv = $&ph
echo mn_low_ua = $&snl
echo mp_low_ua = $&sol
echo mn_high_ua = $&snh
echo mp_high_ua = $&soh

* output-device gates at each end
meas tran gn_low avg v(xdut.xcore.gn) from=5.5u to=6u
meas tran gn_high avg v(xdut.xcore.gn) from=9.5u to=10u
let vsg_p = v(vdd) - v(xdut.xcore.gp)
meas tran gp_low avg vsg_p from=5.5u to=6u
meas tran gp_high avg vsg_p from=9.5u to=10u
echo mn_vgs_low_v = $&gn_low
echo mn_vgs_high_v = $&gn_high
echo mp_vsg_low_v = $&gp_low
echo mp_vsg_high_v = $&gp_high
.endc
.end
