eurus model main loop opened at FB
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_INPUTS

* error amplifiers and output pair from the schematics, with the sinks at the replica block's VSNI
* The replica loop is left out, so that no closed core enters the model. It does not see OUT, and
* the extraction adds only capacitance.
.include $ROOT/spice/eurus_ea_n.spice
.include $ROOT/spice/eurus_ea_p.spice
.include $ROOT/spice/eurus_output.spice
.subckt main_stage PA PB OUT VTP VSNI EN ENB VDD VSS VDDO VSSO
xean PA PB GN EAN_COMMON VTP VSNI VDD VSS eurus_ea_n
xeap PA PB GP EAP_COMMON VTP VSNI VDD VSS eurus_ea_p
xout GN GP OUT OUT PA PB EN ENB VDD VDDO VSSO VSS eurus_output
.ends main_stage

* supplies
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0

* common-mode reference, 5 Ohm source, and a stiff return for the load
* Return the load to its own reference, because load current into the 5 Ohm source
* closes a positive loop through the preamplifier that the return ratio at FB would count.
vref REFSRC 0 {vdd/2}
rref REFSRC REF 5
vload LOADREF 0 {vdd/2}

* bias sink of 10 uA with a 50 mV knee
vsink IBIAS SINK 0
bsink SINK 0 I = 10u * tanh(max(v(SINK), 0) / 0.05)
rbias SINK 0 10meg

* enables and the inverting mode through 50 Ohm
ven ENSRC 0 {vdd}
ren ENSRC EN 50
venb ENBSRC 0 0
renb ENBSRC ENB 50
vmode MODESRC 0 0
rmode MODESRC MODE 50
vmodeb MODEBSRC 0 {vdd}
rmodeb MODEBSRC MODEB 50

* bias and preamplifier, wired as in eurus_analog with FB apart from OUT
xbias IBIAS VTP IREF EN ENB VDD 0 eurus_bias
xpre IN FB REF PA PB VTP MODE MODEB VDD 0 eurus_preamp

* error amplifiers and output pair, the sinks held at the replica block's VSNI
xcore PA PB OUT VTP VSNI EN ENB VDD 0 VDDO VSSO main_stage
vsni VSNI 0 {vsni_nominal}

* IREF into a drain held at VCM, as the replica holds it
viref IREF 0 {vdd/2}

* wire load estimates, as in eurus_analog
cw_pa PA 0 20f
cw_pb PB 0 20f
cw_vtp VTP 0 30f
cw_iref IREF 0 10f
cw_out OUT 0 30f

* input at the reference through 50 Ohm
rin_src REF IN 50

* loop opened at FB, closed for the operating point through lfb and driven for AC through cfb
lfb OUT FB 1g
cfb TEST FB 1
vtest TEST 0 dc 0 ac 1
itest 0 OUT dc 0 ac 0

* feedback network as seen from OUT, and the load
xfb_load OUT REF 0 rppd w=1u l=152u b=0 $ Rin plus Rf, the network that OUT drives
rload OUT LOADREF 1k
cload OUT LOADREF 10p

.control
set num_threads=1
set filetype=ascii

* return ratio with the load
echo return ratio at FB with 1 kOhm and 10 pF
ac dec 10 10 100meg
let t_load = -v(out) / v(fb)
write loop_load.raw t_load

* output noise of the opened loop
echo output noise of the opened loop
noise v(out) vtest dec 10 1k 100meg 1
setplot noise1
write loop_noise.raw all

* return ratio and output impedance with no load
echo return ratio and output impedance with no load
alter @rload[resistance] = 1e12
alter @cload[capacitance] = 1e-18
ac dec 10 10 100meg
let t_open = -v(out) / v(fb)
alter @vtest[acmag] = 0
alter @itest[acmag] = 1
ac dec 10 10 100meg
write loop_zout.raw v(out)
setplot ac2
write loop_open.raw t_open
.endc
.end
