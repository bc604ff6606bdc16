eurus power-down current
.param cload=10p clk_period=50n
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/sequencer_pins.spice
.include $ROOT/spice/eurus_driver.spice

* shunt every node through 1 TOhm and converge currents to 100 pA
* With the gate netlist in the run, a 1 pA current tolerance stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10

* power-down asserted at 1 us with a 1 ns edge, through 50 Ohm
vpd PDSRC 0 pwl(0 0 1u 0 1.001u {vdd})
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input held at the reference through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL CLK RST_N READY eurus_driver
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) i(vsink) v(xdut.xanalog.vtp) v(ibias)
* cap the internal step at 0.5 ns, because steps cut short at a clock edge from a longer one stopped runs
tran 2n 6u 0 0.5n

* active before the edge, powered down over the last microsecond
meas tran idd_on avg i(vdd) from=0.5u to=1u
meas tran idd_pd avg i(vdd) from=5u to=6u
meas tran iddo_pd avg i(vddo) from=5u to=6u
meas tran isso_pd avg i(vsso) from=5u to=6u
meas tran isink_pd avg i(vsink) from=5u to=6u
meas tran vtp_pd avg v(xdut.xanalog.vtp) from=5u to=6u
meas tran pin_pd avg v(ibias) from=5u to=6u

* current of every supply pin
* Add the sink's current to VDD and VDDO although VDD carries it too, so that the figure bounds what the chip's supplies deliver.
let vdd_ua = -idd_pd * 1e6
let vddo_ua = -iddo_pd * 1e6
let vsso_ua = isso_pd * 1e6
let ibias_ua = isink_pd * 1e6
let idd_pd_ua = abs(vdd_ua) + abs(vddo_ua) + abs(ibias_ua)
echo vdd_pd_ua = $&vdd_ua
echo vddo_pd_ua = $&vddo_ua
echo vsso_pd_ua = $&vsso_ua
echo ibias_pd_ua = $&ibias_ua
echo idd_pd_ua = $&idd_pd_ua
echo vtp_pd_v = $&vtp_pd
echo ibias_pin_pd_v = $&pin_pd
.endc
.end
