eurus mode change
.param cload=10p clk_period=50n
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/sequencer_pins.spice
.include $ROOT/benches/driver_cosim.spice

* shunt every node through 1 TOhm and converge currents to 100 pA and voltages to 10 uV
* With the kit's cells in the run, tighter tolerances stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10 vntol=1e-5

* power-down released at 0.2 us, then FOL raised at 1.6 us and dropped at 3.2 us, 1 ns edges through 50 Ohm
vpd PDSRC 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd PDSRC PD 50
vfol FOLSRC 0 pwl(0 0 1.6u 0 1.601u {vdd} 3.2u {vdd} 3.201u 0)
rfol FOLSRC FOL 50

* input 0.1 V above the reference through 50 Ohm, so that OUT moves by 0.2 V between the modes
vin INSRC 0 {vdd/2 + 0.1}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL CLK RST_N READY eurus_driver_cosim
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(fol) v(out) v(in) v(vdd) v(xdut.en) v(xdut.mode) v(ready) v(xdut.en_bridge) v(xdut.mode_bridge) v(xdut.ready_bridge)
* cap the internal step at 0.5 ns, because steps cut short at a clock edge from a longer one stopped runs
tran 2n 4.8u 0 0.5n
write mode_change.raw v(fol) v(out) v(in) v(vdd) v(xdut.en) v(xdut.mode) v(ready) v(xdut.en_bridge) v(xdut.mode_bridge) v(xdut.ready_bridge)
.endc
.end
