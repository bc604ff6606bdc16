* stand-in driver with known pin currents, running and in power-down
* ideal parts: this is a test of the measurement code, not of the IP
.param ready_on=1
.subckt eurus_driver IN OUT VCM IBIAS VDD VSS VDDO VSSO PD FOL CLK RST_N READY
ben EN VSS v = v(PD) < 0.5 * v(VDD) ? v(VDD) : 0
bready READY VSS v = v(EN) * ready_on
bmode MODE VSS v = 0
xanalog VDD VSS stand_in_bias

* 300 uA and 0.3 uA at VDD, 150 uA and 20 nA at VDDO, 10 uA and 4 nA into the sink
bvdd VDD VSS i = v(EN) > 0.5 * v(VDD) ? 300u : 0.3u
bvddo VDDO VSSO i = v(EN) > 0.5 * v(VDD) ? 150u : 20n
bbias VDD IBIAS i = v(EN) > 0.5 * v(VDD) ? 10u : 4n

* 50 nA from OUT into VSSO in power-down, which the reference feeds through the load
bout OUT VSSO i = v(EN) > 0.5 * v(VDD) ? 0 : 50n
.ends eurus_driver

.subckt stand_in_bias VDD VSS
rtop VDD VTP 1k
rbottom VTP VSS 1g
.ends stand_in_bias
