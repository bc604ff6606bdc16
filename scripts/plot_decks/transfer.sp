eurus transfer curve
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* input swept about the reference through 50 Ohm
vmid INMID 0 {vdd/2}
vin INSRC INMID 0
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(in) v(out) v(ref) v(vdd)
dc vin -0.5 0.5 5m

* largest deviation from the gain -1 line with OUT inside 0.15 V to VDD-0.15 V
let error = v(out) + v(in) - 2 * v(ref)
let span = v(vdd) / 2 - 0.15
let inside = abs(v(in) - v(ref)) le span
let deviation = vecmax(abs(error) * inside) * 1e3
echo deviation_max_mv = $&deviation
write transfer.raw v(in) v(out) v(ref)
.endc
.end
