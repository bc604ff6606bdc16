eurus supply rejection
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
save v(out) v(vdd) v(vddo)

* ripple VDD and read its rejection at the sweep's own points
alter vdd acmag=1
ac dec 20 1k 100meg
meas ac vdd_1k find vdb(out) at=1e3
meas ac vdd_1m find vdb(out) at=1e6
let psrr_vdd_1k = -vdd_1k
let psrr_vdd_1m = -vdd_1m
echo psrr_vdd_1khz_db = $&psrr_vdd_1k
echo psrr_vdd_1mhz_db = $&psrr_vdd_1m

* ripple VDDO alone and read the same
alter vdd acmag=0
alter vddo acmag=1
ac dec 20 1k 100meg
meas ac vddo_1k find vdb(out) at=1e3
meas ac vddo_1m find vdb(out) at=1e6
let psrr_vddo_1k = -vddo_1k
let psrr_vddo_1m = -vddo_1m
echo psrr_vddo_1khz_db = $&psrr_vddo_1k
echo psrr_vddo_1mhz_db = $&psrr_vddo_1m

* ripple both together, as one supply feeding both pins
alter vdd acmag=1
ac dec 20 1k 100meg
meas ac both_1k find vdb(out) at=1e3
meas ac both_1m find vdb(out) at=1e6
let psrr_both_1k = -both_1k
let psrr_both_1m = -both_1m
echo psrr_both_1khz_db = $&psrr_both_1k
echo psrr_both_1mhz_db = $&psrr_both_1m

* write each as supply ripple over output ripple
let psrr_vdd = ac1.v(vdd) / ac1.v(out)
let psrr_vddo = ac2.v(vddo) / ac2.v(out)
let psrr_both = v(vdd) / v(out)
write psrr.raw psrr_vdd psrr_vddo psrr_both
.endc
.end
