eurus wake-up
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/spice/eurus_driver.spice

* power-down released at 1 us with a 1 ns edge, through 50 Ohm
vpd PDSRC 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input held at the reference through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL eurus_driver
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(pd) v(out)
tran 2n 5u

* peak current while the loops restart
let iq = (i(vsso) - i(vddo)) / 2
meas tran iq_peak max iq from=1u to=5u
let iq_peak_ua = iq_peak * 1e6
echo iq_peak_ua = $&iq_peak_ua
write wake.raw v(pd) iq v(out)
.endc
.end
