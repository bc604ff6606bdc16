* eurus bench supplies

* supplies, with VDDO and VSSO apart to read Iq
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0

* common-mode reference for the VCM pin and the load, 5 Ohm source
vref REFSRC 0 {vdd/2}
rref REFSRC REF 5

* bias sink of 10 uA with a 50 mV knee, read through a 0 V source
* Give the sink a real compliance, because an ideal one pulls the pin far below ground while the supplies ramp.
vsink IBIAS SINK 0
bsink SINK 0 I = 10u * tanh(max(v(SINK), 0) / 0.05)
rbias SINK 0 10meg
