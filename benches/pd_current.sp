eurus power-down current
.param cload=10p clk_period=50n pd_on=0
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/sequencer_pins.spice
.include $ROOT/spice/eurus_driver.spice

* shunt every node through 1 TOhm and converge currents to 100 pA
* With the gate netlist in the run, a 1 pA current tolerance stopped runs at some corners with
* "timestep too small". The shunts draw about 1 pA a node, far below the currents measured here.
.option rshunt=1e12 abstol=1e-10

* power-down held for the whole run when pd_on is 1, through 50 Ohm
vpd PDSRC 0 {vdd*pd_on}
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

* start the sequencer running: released, handed over, READY high, FOL low
* The operating point leaves each latch in either state, and a nodeset did not hold them, so the slave
* latch of every flip-flop is held here through the operating point. In power-down the resets override
* them as the run starts. ngspice ignores a name that no longer exists, so the run checks READY, MODE
* and EN below.
.ic v(xdut.xseq.xrun_meta$_dff_pn0_.net5)={vdd} v(xdut.xseq.xrun$_dff_pn0_.net5)={vdd}
.ic v(xdut.xseq.xrunning$_dff_pn0_.net5)={vdd} v(xdut.xseq.xready_reg$_dff_pn0_.net5)={vdd}
.ic v(xdut.xseq.xcount_0_$_dff_pn0_.net5)=0 v(xdut.xseq.xcount_1_$_dff_pn0_.net5)=0
.ic v(xdut.xseq.xcount_2_$_dff_pn0_.net5)=0 v(xdut.xseq.xcount_3_$_dff_pn0_.net5)=0
.ic v(xdut.xseq.xfol_meta$_dff_pn0_.net5)=0 v(xdut.xseq.xfol_sync$_dff_pn0_.net5)=0
.ic v(xdut.xseq.xmode_reg$_dffe_pp_.net5)=0

.control
set num_threads=1
save i(vdd) i(vddo) i(vsso) i(vsink) v(vdd) v(ready) v(xdut.en) v(xdut.mode) v(xdut.xanalog.vtp) v(ibias)

* create the check's vectors before the first run, because a vector made inside one run's plot is
* not seen from the next
let vdd_level = 0
let failed = 0

* run from the operating point with PD low and CLK at 20 MHz
* Cap the internal step at 0.25 ns, because steps cut short at a clock edge from a longer one stopped
* runs (0.5 ns still stopped the running window at tt). Each window holds four clock periods and
* starts after the first edges, because in power-down the flip-flops held above flip to their reset
* state as the run starts.
tran 2n 320n 0 0.25n
meas tran vdd_run avg v(vdd) from=120n to=320n
let vdd_level = vdd_run
meas tran ready_min min v(ready) from=0 to=320n
meas tran en_min min v(xdut.en) from=0 to=320n
meas tran mode_max max v(xdut.mode) from=0 to=320n
if (ready_min < 0.8 * vdd_level) or (en_min < 0.8 * vdd_level) or (mode_max > 0.2 * vdd_level)
  echo error: the sequencer is not running with READY high and MODE low
  let failed = 1
end

* supply current once running, VDD and VDDO, over whole clock periods
meas tran idd_first avg i(vdd) from=120n to=220n
meas tran iddo_first avg i(vddo) from=120n to=220n
meas tran idd_last avg i(vdd) from=220n to=320n
meas tran iddo_last avg i(vddo) from=220n to=320n
let run_first = -(idd_first + iddo_first) * 1e6
let run_last = -(idd_last + iddo_last) * 1e6
let idd_run_ua = (run_first + run_last) / 2
if abs(run_last - run_first) > 0.002 * idd_run_ua
  echo error: the supply current moves from $&run_first to $&run_last uA while running
  let failed = 1
end
echo idd_run_ua = $&idd_run_ua

* power-down from its own operating point, CLK still at 20 MHz
* Start from the operating point, where every node has settled to its leakage, because a power-down
* entered while running still reads about 2 % high 2.5 us after PD at ff_cold.
alterparam pd_on=1
reset
tran 2n 320n 0 0.25n
meas tran ready_max max v(ready) from=20n to=320n
meas tran en_max max v(xdut.en) from=20n to=320n
if (ready_max > 0.2 * vdd_level) or (en_max > 0.2 * vdd_level)
  echo error: EN or READY is not low in power-down
  let failed = 1
end

* current of every pin, over whole clock periods
meas tran idd_pd avg i(vdd) from=120n to=320n
meas tran iddo_pd avg i(vddo) from=120n to=320n
meas tran isso_pd avg i(vsso) from=120n to=320n
meas tran isink_pd avg i(vsink) from=120n to=320n
meas tran vtp_pd avg v(xdut.xanalog.vtp) from=120n to=320n
meas tran pin_pd avg v(ibias) from=120n to=320n
let vdd_pd_ua = -idd_pd * 1e6
let vddo_pd_ua = -iddo_pd * 1e6
let vsso_pd_ua = isso_pd * 1e6
let ibias_pd_ua = isink_pd * 1e6

* sum of the magnitudes
* Add the sink's current although VDD carries it too, and VSSO's although the reference feeds it
* through the load, so that the figure bounds what the chip delivers to the driver.
let idd_pd_ua = abs(vdd_pd_ua) + abs(vddo_pd_ua) + abs(vsso_pd_ua) + abs(ibias_pd_ua)

* check that the leakage has settled
* Each half of the window reads within about 1 % at VDD from the integration of the clock edges alone.
meas tran idd_pd_first avg i(vdd) from=120n to=220n
meas tran idd_pd_last avg i(vdd) from=220n to=320n
let pd_first_ua = -idd_pd_first * 1e6
let pd_last_ua = -idd_pd_last * 1e6
if abs(pd_last_ua - pd_first_ua) > 0.05 * idd_pd_ua
  echo error: the power-down current moves from $&pd_first_ua to $&pd_last_ua uA at VDD
  let failed = 1
end

echo vdd_pd_ua = $&vdd_pd_ua
echo vddo_pd_ua = $&vddo_pd_ua
echo vsso_pd_ua = $&vsso_pd_ua
echo ibias_pd_ua = $&ibias_pd_ua
echo idd_pd_ua = $&idd_pd_ua
echo vtp_pd_v = $&vtp_pd
echo ibias_pin_pd_v = $&pin_pd
if failed > 0
  quit 1
end
.endc
.end
