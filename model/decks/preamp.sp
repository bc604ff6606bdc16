eurus model preamplifier alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_preamp.spice

* supplies, tail gate line and the inverting mode
vdd VDD 0 {vdd}
vtp VTP 0 {vtp_nominal}
vcm VCM 0 {vdd/2}
vmode MODE 0 0
vmodeb MODEB 0 {vdd}

* IN and FB on one source, so that X follows it, each with its own step for the feedback network
vx XMID 0 {vdd/2}
vx_delta XSRC XMID 0
vin_step IN XSRC 0
vfb_step XSRC FB 0
xpre IN FB VCM PA PB VTP MODE MODEB VDD 0 eurus_preamp

.control
set num_threads=1

* output offset with X at VCM
op
let preamp_out_mv = (v(pa) - v(pb)) * 1e3
let pair_cm = (v(pa) + v(pb)) / 2
echo preamp_out_mv = $&preamp_out_mv
echo pair_cm_v = $&pair_cm

if nominal > 0
  * gain from X to PA-PB
  echo sweeping X around VCM
  dc vx_delta -1m 1m 1m
  let papb = v(pa) - v(pb)
  meas dc papb_low find papb at=-1m
  meas dc papb_high find papb at=1m
  let a_pre = (papb_high - papb_low) / 2m
  echo a_pre = $&a_pre

  * Rin plus Rf, with IN and FB 100 mV apart
  alter vin_step dc = 50m
  alter vfb_step dc = 50m
  op
  let feedback_ohm = 0.1 / -i(vin_step)
  echo feedback_ohm = $&feedback_ohm
end
.endc
.end
