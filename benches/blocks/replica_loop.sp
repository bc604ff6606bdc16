replica loop return ratio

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

* loop break, Tian probe
Vprobe vsni vsn dc 0 ac 1
Iprobe 0 vsn dc 0 ac 0

* sinks of ea_n and ea_p
Vsink sink_drain 0 0.35
Xsink1 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink2 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink3 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xsink4 sink_drain vsni 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vsn) i(vprobe)

* inject voltage
ac dec 20 10 1g
let vx1 = v(vsn)
let ip1 = i(vprobe)

* inject current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let vx1 = ac1.vx1
let ip1 = ac1.ip1
let vx2 = v(vsn)
let ip2 = i(vprobe)

* combine into the return ratio
let t = -1/(1-1/(2*(ip1*vx2-vx1*ip2)-vx1-ip2))
let t_mag = abs(t)
let t_phase = 180/pi*cph(t)
meas ac dc_gain find t_mag at=10
meas ac crossover when t_mag=1 fall=1
meas ac phase_at_crossover find t_phase when t_mag=1 fall=1
meas ac phase_low find t_phase at=10

* report
let gain_db = 20*log10(dc_gain)
let crossover_mhz = crossover/1e6
let pm = 180 + phase_at_crossover - phase_low
echo dc_gain_db = $&gain_db
echo dc_phase_deg = $&phase_low
echo crossover_mhz = $&crossover_mhz
echo pm_deg = $&pm
.endc
.end
