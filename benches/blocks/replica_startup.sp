replica loop start-up

* supplies ramped from zero
Vdd vdd 0 pwl(0 0 100n {vdd})
Vdut vdd_dut 0 pwl(0 0 100n {vdd})
Vcm vcm 0 pwl(0 0 100n {vdd/2})

* bias block, fed by the chip's bias current
Ibias ibias 0 pwl(0 0 100n 10u)
Rbias ibias 0 10meg
Xbias ibias vtp iref vdd 0 vdd 0 eurus_bias

* device under test
Xdut vcm iref rep_common vtp vsn vsni 0 vdd_dut 0 eurus_replica
Vloop vsn vsni 0

* sinks of ea_n and ea_p
Vsink sink_drain 0 pwl(0 0 100n 0.35)
Xsink1 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink2 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink3 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink4 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vsn) v(iref) @n.xdut.xdiode.nsg13_lv_nmos[ids] @n.xdut.xreplica.nsg13_lv_nmos[ids]

* ramp up from all nodes at zero
tran 2n 6u uic

* take final values
meas tran diode_final avg @n.xdut.xdiode.nsg13_lv_nmos[ids] from=5u to=6u
meas tran replica_final avg @n.xdut.xreplica.nsg13_lv_nmos[ids] from=5u to=6u
meas tran vsn_final avg v(vsn) from=5u to=6u

* find the last exit from the 1% band
let diode_error = abs(@n.xdut.xdiode.nsg13_lv_nmos[ids]/diode_final - 1)
let replica_error = abs(@n.xdut.xreplica.nsg13_lv_nmos[ids]/replica_final - 1)
meas tran diode_settle when diode_error=0.01 cross=last
meas tran replica_settle when replica_error=0.01 cross=last
meas tran vsn_peak max v(vsn) from=0 to=5u

* report
let settle_us = replica_settle*1e6
let diode_settle_us = diode_settle*1e6
let diode_final_ua = diode_final*1e6
echo settle_us = $&settle_us
echo diode_settle_us = $&diode_settle_us
echo vsn_peak_v = $&vsn_peak
echo diode_final_ua = $&diode_final_ua
echo vsn_final_v = $&vsn_final
.endc
.end
