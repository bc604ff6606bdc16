eurus settle
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* 0.4 V steps at the input, 1 ns edges, through 50 Ohm
vin INSRC 0 pulse({vdd/2 - 0.2} {vdd/2 + 0.2} 1u 1n 1n 500n 10u)
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(in) v(out) v(xdut.pa) v(xdut.pb) v(vdd) v(xdut.xcore.ean_common) v(xdut.xcore.eap_common)
tran 0.2n 2u 0 0.5n

* preamplifier outputs lifted during the steps
let papb_sum = v(xdut.pa) + v(xdut.pb)
meas tran papb_sum_max max papb_sum from=0.9u to=2u
meas tran papb_sum_idle avg papb_sum from=0.8u to=1u
echo papb_sum_max_v = $&papb_sum_max
echo papb_sum_idle_v = $&papb_sum_idle

* least error-amplifier tail headroom during the steps
let vsd_ean = v(vdd) - v(xdut.xcore.ean_common)
let vsd_eap = v(vdd) - v(xdut.xcore.eap_common)
meas tran vsd_ean_min min vsd_ean from=0.9u to=2u
meas tran vsd_eap_min min vsd_eap from=0.9u to=2u
echo ea_n_tail_vsd_min_v = $&vsd_ean_min
echo ea_p_tail_vsd_min_v = $&vsd_eap_min

write settle.raw v(in) v(out)
.endc
.end
