eurus replica loop
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice

* input held at the reference through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* complements of the enable and the mode line, as the kit's standard-cell transistors
xinv_enb ENB EN VDD 0 sg13g2_inv_1
xinv_mode MODEB MODE VDD 0 sg13g2_inv_1

* driver wired from its blocks, with the replica loop opened at VSN
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias
xpre IN OUT REF PA PB VTP MODE MODEB VDD 0 eurus_preamp
xcore PA PB OUT OUT REF IREF VTP VSN VSNI EN ENB VDD 0 VDDO VSSO eurus_core

* wire load estimates of the top level
cw_pa PA 0 20f
cw_pb PB 0 20f
cw_ibias IBIAS 0 30f
cw_vtp VTP 0 30f
cw_iref IREF 0 10f
cw_vsn VSN 0 20f
cw_out OUT 0 30f

* probe between VSN and the sink gates
vprobe VSN VSNI dc 0 ac 0
iprobe 0 VSNI dc 0 ac 0

* load
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(vsn) v(vsni) i(vprobe)

* run voltage and current injection
alter vprobe acmag=1
ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g

* combine into the return ratio (Tian's double injection)
let tv = -ac1.v(vsn) / ac1.v(vsni)
let ti = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let t_rep = (tv * ti - 1) / (tv + ti + 2)
write rloop.raw t_rep
.endc
.end
