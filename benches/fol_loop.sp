eurus follower loop
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.csparam supply={vdd}

* input held at VDD/2 through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* complements of the enable and the mode line, as the kit's standard-cell transistors
xinv_enb ENB EN VDD 0 sg13g2_inv_1
xinv_mode MODEB MODE VDD 0 sg13g2_inv_1

* driver wired from its blocks, so that the loop can be opened
* Feed the preamplifier's VCM pin from the ideal reference, so that load current through the 5 Ohm
* reference cannot come back through that pin while the probe between OUT and FB is read. In follower
* mode the pin carries no signal.
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias
xpre IN FB REFSRC PA PB VTP MODE MODEB VDD 0 eurus_preamp
xcore PA PB DRAIN OUT REF IREF VTP VSN VSN EN ENB VDD 0 VDDO VSSO eurus_core

* wire load estimates of the top level
cw_pa PA 0 20f
cw_pb PB 0 20f
cw_ibias IBIAS 0 30f
cw_iref IREF 0 10f
cw_vsn VSN 0 20f
cw_out OUT 0 30f

* probe between the output drains and OUT (all loops through OUT, Miller included)
vprobe_out DRAIN OUT dc 0 ac 0
iprobe_out 0 OUT dc 0 ac 0

* probe between OUT and the feedback resistor (main loop only)
vprobe_fb OUT FB dc 0 ac 0
iprobe_fb 0 FB dc 0 ac 0

* load
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(out) v(fb) v(drain) i(vprobe_out) i(vprobe_fb)

* raise the mode line through its 50 Ohm
alter vmode dc = $&supply

* run voltage and current injection at each probe
alter vprobe_fb acmag=1
ac dec 20 100 2g
alter vprobe_fb acmag=0
alter iprobe_fb acmag=1
ac dec 20 100 2g
alter iprobe_fb acmag=0
alter vprobe_out acmag=1
ac dec 20 100 2g
alter vprobe_out acmag=0
alter iprobe_out acmag=1
ac dec 20 100 2g

* combine each pair into the return ratio (Tian's double injection)
let tv_fb = -ac1.v(out) / ac1.v(fb)
let ti_fb = -ac2.i(vprobe_fb) / (1 + ac2.i(vprobe_fb))
let t_fb = (tv_fb * ti_fb - 1) / (tv_fb + ti_fb + 2)
let tv_out = -ac3.v(drain) / ac3.v(out)
let ti_out = -ac4.i(vprobe_out) / (1 + ac4.i(vprobe_out))
let t_out = (tv_out * ti_out - 1) / (tv_out + ti_out + 2)
write loop.raw t_fb t_out
.endc
.end
