eurus power-down input sweep
.param cload=10p
.include $ROOT/spice/eurus_driver.spice

* supplies, with VDDO and VSSO apart
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0

* common-mode reference for the VCM pin and the load, 5 Ohm source
vref REFSRC 0 {vdd/2}
rref REFSRC REF 5

* bias sink of 10 uA with a 50 mV knee
bsink IBIAS 0 I = 10u * tanh(max(v(IBIAS), 0) / 0.05)
rbias IBIAS 0 10meg

* power-down held high through 50 Ohm
vpd PDSRC 0 {vdd}
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input swept through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL eurus_driver
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) v(vdd)

* sweep IN from ground to the supply
op
let top = v(vdd)
dc vin 0 $&top 10m

* output-pair currents and supply current over the sweep
let iddo_ua = abs(i(vddo)) * 1e6
let isso_ua = abs(i(vsso)) * 1e6
let idd_ua = abs(i(vdd) + i(vddo)) * 1e6
meas dc iddo_max max iddo_ua
meas dc isso_max max isso_ua
meas dc idd_max max idd_ua
echo iddo_max_ua = $&iddo_max
echo isso_max_ua = $&isso_max
echo idd_max_ua = $&idd_max
.endc
.end
