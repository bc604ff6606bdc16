eurus function
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* 0.6 Vpp 100 kHz sine through 50 Ohm
vin INSRC 0 sin({vdd/2} 0.3 100k 1u)
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(in) v(out) v(ref)
tran 5n 12u 0 10n

* error against the ideal inverted input over one period
let error = abs(v(out) + v(in) - 2 * v(ref))
meas tran error_max max error from=2u to=12u
meas tran ref_mean avg v(ref) from=2u to=12u
meas tran ref_min min v(ref) from=2u to=12u
meas tran ref_max max v(ref) from=2u to=12u
let err_pct = error_max / 0.3 * 100
let ref_ripple = (ref_max - ref_min) * 1e3
echo err_pct = $&err_pct
echo vcm_v = $&ref_mean
echo vcm_ripple_mv = $&ref_ripple
.endc
.end
