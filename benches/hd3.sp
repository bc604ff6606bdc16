eurus hd3
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice

* 0.6 Vpp 1 MHz sine through 50 Ohm
vin INSRC 0 sin({vdd/2} 0.3 1meg)
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(out)
tran 0.5n 6u 0 1n
write hd3.raw v(out)
.endc
.end
