eurus power-down input sweep
.param cload=10p clk_period=50n
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/sequencer_pins.spice
.include $ROOT/spice/eurus_driver.spice

* shunt every node through 1 TOhm and converge currents to 100 pA
* With the gate netlist in the run, a 1 pA current tolerance stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10

* power-down held high through 50 Ohm
vpd PDSRC 0 {vdd}
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input swept through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL CLK RST_N READY eurus_driver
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
