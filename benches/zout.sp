eurus output impedance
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

* test current into OUT
itest 0 OUT dc 0 ac 1

.control
set num_threads=1
save v(out)
ac dec 20 1k 100meg

* read the impedance at the spot frequencies, which lie on the sweep's points
let zout = v(out)
settype impedance zout
meas ac zout_1k find vm(out) at=1e3
meas ac zout_1m find vm(out) at=1e6
echo zout_1khz_ohm = $&zout_1k
echo zout_1mhz_ohm = $&zout_1m
write zout.raw zout
.endc
.end
