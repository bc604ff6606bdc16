replica loop operating point

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vcm vcm 0 {vdd/2}

* bias block, fed by the chip's bias current
Ibias ibias 0 10u
Rbias ibias 0 10meg
Xbias ibias vtp iref vdd 0 vdd 0 eurus_bias

* device under test
Xdut vcm iref rep_common vtp vsn vsni 0 vdd_dut 0 eurus_replica
Vloop vsn vsni 0

* sinks of ea_n and ea_p
Vsink sink_drain 0 0.35
Xsink1 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink2 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink3 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink4 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vcm) v(iref) v(vsn) v(vdd_dut) v(rep_common) v(xdut.diode) v(xdut.bias_gate) i(vdut) i(vsink) @n.xdut.xdiode.nsg13_lv_nmos[ids] @n.xdut.xreplica.nsg13_lv_nmos[ids]

* settle from power-on
tran 10n 6u

* average the last microsecond
meas tran iref_v avg v(iref) from=5u to=6u
meas tran vcm_v avg v(vcm) from=5u to=6u
meas tran vsn_v avg v(vsn) from=5u to=6u
meas tran common_v avg v(rep_common) from=5u to=6u
meas tran diode_v avg v(xdut.diode) from=5u to=6u
meas tran gate_v avg v(xdut.bias_gate) from=5u to=6u
meas tran supply_v avg v(vdd_dut) from=5u to=6u
meas tran idut avg i(vdut) from=5u to=6u
meas tran isink avg i(vsink) from=5u to=6u
meas tran idiode avg @n.xdut.xdiode.nsg13_lv_nmos[ids] from=5u to=6u
meas tran ireplica avg @n.xdut.xreplica.nsg13_lv_nmos[ids] from=5u to=6u

* report
let offset_mv = (iref_v - vcm_v)*1e3
let tail_vsd = supply_v - common_v
let idle_ua = -idut*1e6
let diode_ua = idiode*1e6
let replica_ua = ireplica*1e6
let load_sink_ua = -isink*1e6/4

echo iref_minus_vcm_mv = $&offset_mv
echo vsn_v = $&vsn_v
echo diode_ua = $&diode_ua
echo replica_ua = $&replica_ua
echo tail_vsd_v = $&tail_vsd
echo pair_gate_v = $&gate_v
echo diode_v = $&diode_v
echo sink_ua = $&load_sink_ua
echo idle_ua = $&idle_ua
.endc
.end
