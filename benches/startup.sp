eurus startup
.param cload=10p clk_period=1u clk_on=1
.include $ROOT/spice/eurus_driver.spice

* shunt every node through 1 TOhm and converge currents to 100 pA
* With the gate netlist in the run, a 1 pA current tolerance stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10

* supplies and reference ramp from zero in 100 ns
vdd VDD 0 pwl(0 0 100n {vdd})
vddo VDDO 0 pwl(0 0 100n {vdd})
vsso VSSO 0 0
vref REFSRC 0 pwl(0 0 100n {vdd/2})
rref REFSRC REF 5

* bias sink of 10 uA with a 50 mV knee
* Give the sink a real compliance, because an ideal one pulls the pin far below ground while the supplies ramp.
bsink IBIAS 0 I = 10u * tanh(max(v(IBIAS), 0) / 0.05)
rbias IBIAS 0 10meg

* power-on reset held low until 100 ns after the supplies are up, through 50 Ohm
vrst RSTSRC 0 pwl(0 0 200n 0 201n {vdd})
rrst RSTSRC RST_N 50

* slowest housekeeping clock, 1 ns edges through 50 Ohm, held low when clk_on is 0
vclk CLKSRC 0 pulse(0 {vdd*clk_on} 10n 1n 1n {clk_period/2-1n} {clk_period})
rclk CLKSRC CLK 50

* mode pins held low through 50 Ohm
vpd PDSRC 0 0
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input held at the reference through 50 Ohm
rin REF IN 50

* driver, status pin and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL CLK RST_N READY eurus_driver
cready READY 0 50f
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(xdut.xanalog.vsn)

* clock running at 1 MHz
* End each run at 2.5 us, past the 2 us row, and let the post step refuse a record whose current
* still moves at its end.
tran 2n 2.5u 0 5n
let iq = (i(vsso) - i(vddo)) / 2
meas tran vsn_final avg v(xdut.xanalog.vsn) from=2.25u to=2.5u
echo vsn_final_v = $&vsn_final
meas tran iq_peak max iq
let iq_peak_ua = iq_peak * 1e6
echo iq_peak_ua = $&iq_peak_ua

* current drawn while reset holds the driver off, once the supplies are up
meas tran iq_reset avg iq from=120n to=190n
let iq_reset_ua = abs(iq_reset) * 1e6
echo iq_reset_ua = $&iq_reset_ua
write startup_clocked.raw iq

* clock stopped low
alterparam clk_on=0
reset
tran 2n 2.5u 0 5n
let iq = (i(vsso) - i(vddo)) / 2
meas tran iq_peak_stopped max iq
let iq_peak_stopped_ua = iq_peak_stopped * 1e6
echo iq_peak_stopped_ua = $&iq_peak_stopped_ua
write startup_stopped.raw iq
.endc
.end
