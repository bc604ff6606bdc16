eurus preamp input offset

* supplies and bias
Vdd VDD 0 {vdd}
Ibias IBIAS 0 10u
Rbias IBIAS 0 10meg
Vrefload IREF 0 {vdd/2}
xbias IBIAS VTP IREF VDD 0 VDD 0 eurus_bias

* common mode, input and output held at VCM
Vcm VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 100
Vin INMID 0 {vdd/2}
Vstep INSRC INMID 0
Rin INSRC IN 50
Vout OUT 0 {vdd/2}

xpre IN OUT VCM PA PB VTP 0 VDD VDD 0 eurus_preamp

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(PA) v(PB) v(xpre.x) v(VCM)

* null PA-PB with the input
dc Vstep -0.04 0.04 0.0005
let vd = v(PA) - v(PB)
let vx = 1000*(v(xpre.x) - v(VCM))
meas dc vos_x find vx when vd=0
let vos_out = 2*vos_x
echo vos_x_mv = $&vos_x
echo vos_out_mv = $&vos_out
.endc
.end
