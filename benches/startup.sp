eurus startup
.param cload=10p
.include $ROOT/spice/eurus_driver.spice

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

* mode pins held low through 50 Ohm
vpd PDSRC 0 0
rpd PDSRC PD 50
vfol FOLSRC 0 0
rfol FOLSRC FOL 50

* input held at the reference through 50 Ohm
rin REF IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO PD FOL eurus_driver
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(xdut.vsn)
tran 2n 4u 0 5n
let iq = (i(vsso) - i(vddo)) / 2
meas tran vsn_final avg v(xdut.vsn) from=3.5u to=4u
echo vsn_final_v = $&vsn_final

* peak while the supplies rise and the loops settle
meas tran iq_peak max iq
let iq_peak_ua = iq_peak * 1e6
echo iq_peak_ua = $&iq_peak_ua
write startup.raw iq
.endc
.end
