eurus bias start-up

* ramp the supply from zero
Vdd VDD 0 pwl(0 0 1u {vdd})
Vref IREF 0 pwl(0 0 1u {vdd/2})

* model the chip's bias sink with a 50 mV knee, because an ideal source would pull the pin far below ground while the supply is low
Bbias IBIAS 0 I = 10u*tanh(max(v(IBIAS), 0)/0.05)
Rbias IBIAS 0 10meg

xbias IBIAS VTP IREF VDD 0 VDD 0 eurus_bias

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vref) v(IBIAS) v(xbias.VCP)
tran 2n 5u
let iref = i(Vref)*1e6
meas tran iref_final avg iref from=4u to=5u
meas tran iref_1us find iref at=1u
let dev = 100*abs(iref/iref_final - 1)
meas tran t_settle when dev=3 fall=last
let t_settle_us = t_settle*1e6
let err_1us = 100*(iref_1us/iref_final - 1)
echo iref_final_ua = $&iref_final
echo iref_1us_ua = $&iref_1us
echo iref_err_1us_pct = $&err_1us
echo startup_settle_us = $&t_settle_us
.endc
.end
