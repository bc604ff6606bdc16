eurus wake-up
.param cload=10p clk_period=50n
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/sequencer_pins.spice
.include $ROOT/benches/driver_cosim.spice

* shunt every node through 1 TOhm and converge currents to 100 pA
* With the kit's cells in the run, a 1 pA current tolerance stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10

* power-down released at 0.3 us with a 1 ns edge, through 50 Ohm
vpd PDSRC 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input 0.3 V below VDD through 50 Ohm, so that OUT sits near 0.3 V and must move on wake-up
vin INSRC 0 {vdd - 0.3}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL CLK RST_N READY eurus_driver_cosim
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(pd) v(out) v(vdd) v(xdut.en) v(xdut.mode) v(ready) v(xdut.en_bridge) v(xdut.mode_bridge) v(xdut.ready_bridge)
* cap the internal step at 0.5 ns, because steps cut short at a clock edge from a longer one stopped runs
tran 2n 2.8u 0 0.5n

* peak current while the loops restart
let iq = (i(vsso) - i(vddo)) / 2
meas tran iq_peak max iq from=0.3u to=2.8u
let iq_peak_ua = iq_peak * 1e6
echo iq_peak_ua = $&iq_peak_ua
write wake.raw v(pd) iq v(out) v(vdd) v(xdut.en) v(xdut.mode) v(ready) v(xdut.en_bridge) v(xdut.mode_bridge) v(xdut.ready_bridge)
.endc
.end
