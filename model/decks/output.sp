eurus model output stage alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_output.spice

* supplies, Mn and Mp on their own pins, enables
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vsso VSSO 0 0
ven EN 0 {vdd}
venb ENB 0 0

* gates at the error amplifiers' nominal voltages, OUT at VCM
vgn_mid GNMID 0 {gn_nominal}
vgn_delta GN GNMID 0
vgp_mid GPMID 0 {gp_nominal}
vgp_delta GP GPMID 0
vout_mid OUTMID 0 {vdd/2}
vout_delta OUT OUTMID 0
vcm CM 0 {pair_cm_nominal}
xout GN GP OUT OUT CM CM EN ENB VDD VDDO VSSO 0 eurus_output

.control
set num_threads=1
op
let mn = i(vsso) * 1e6
let mp = -i(vddo) * 1e6
echo mn_ua = $&mn
echo mp_ua = $&mp

if nominal > 0
  * gm/ID and Vov of Mn and Mp at the nominal gates
  let gmid_mn = @n.xout.xmn.nsg13_lv_nmos[gm] / @n.xout.xmn.nsg13_lv_nmos[ids]
  let gmid_mp = @n.xout.xmp.nsg13_lv_pmos[gm] / abs(@n.xout.xmp.nsg13_lv_pmos[ids])
  let vov_mn = v(gn) - @n.xout.xmn.nsg13_lv_nmos[vth]
  let vov_mp = v(vdd) - v(gp) - abs(@n.xout.xmp.nsg13_lv_pmos[vth])
  echo gmid_mn = $&gmid_mn
  echo gmid_mp = $&gmid_mp
  echo vov_mn_v = $&vov_mn
  echo vov_mp_v = $&vov_mp

  * the same gm/ID from a step of each gate
  echo sweeping GN
  dc vgn_delta -1m 1m 1m
  let mn_sweep = i(vsso)
  meas dc mn_low find mn_sweep at=-1m
  meas dc mn_high find mn_sweep at=1m
  let gmid_mn_step = ln(mn_high / mn_low) / 2m
  echo gmid_mn_step = $&gmid_mn_step
  echo sweeping GP
  dc vgp_delta -1m 1m 1m
  let mp_sweep = -i(vddo)
  meas dc mp_low find mp_sweep at=1m
  meas dc mp_high find mp_sweep at=-1m
  let gmid_mp_step = ln(mp_high / mp_low) / 2m
  echo gmid_mp_step = $&gmid_mp_step

  * output conductance with the gates held
  echo sweeping OUT around VCM
  dc vout_delta -20m 20m 20m
  let into_out = i(vddo) + i(vsso)
  meas dc out_low find into_out at=-20m
  meas dc out_high find into_out at=20m
  let g_out = (out_high - out_low) / 40m
  echo g_out_s = $&g_out
end
.endc
.end
