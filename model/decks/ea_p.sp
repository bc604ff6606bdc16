eurus model error amplifier p alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_ea_p.spice

* supply, tail gate line and the sinks at the replica's VSNI
vdd VDD 0 {vdd}
vtp VTP 0 {vtp_nominal}
vsni_mid VSNIMID 0 {vsni_nominal}
vsni_delta VSNI VSNIMID 0

* pair gates at the preamplifier's output common mode, apart by PA-PB
vdm DM 0 0
vcm CM 0 {pair_cm_nominal}
epa PA CM DM 0 0.5
epb PB CM DM 0 -0.5
xeap PA PB GP COMMON VTP VSNI VDD 0 eurus_ea_p

.control
set num_threads=1

* GP at PA-PB = 0
op
let gp = v(gp)
echo gp_v = $&gp

* PA-PB that restores the nominal GP, found on a sweep
* The nominal run takes its own GP, so that its restoring PA-PB reads zero.
if nominal > 0
  set target = $&gp
else
  set target = $&gate_nominal
end
dc vdm -25m 25m 0.5m
let miss = v(gp) - $target
meas dc restore when miss=0
echo restore_v = $&restore

if nominal > 0
  op

  * diodes, fold and sink at the nominal gate voltage
  let diode_ua = @n.xeap.xmdb.nsg13_lv_nmos[ids] * 1e6
  let fold_ua = @n.xeap.xmfold.nsg13_lv_nmos[ids] * 1e6
  let sink_ua = @n.xeap.xmsb.nsg13_lv_nmos[ids] * 1e6
  let pair_ua = @n.xeap.xmpb.nsg13_lv_pmos[ids] * 1e6
  let gm_pair = @n.xeap.xmpb.nsg13_lv_pmos[gm]
  let gm_diode = @n.xeap.xmdb.nsg13_lv_nmos[gm]
  let gm_fold = @n.xeap.xmfold.nsg13_lv_nmos[gm]
  let gm_pdiode = @n.xeap.xmdp.nsg13_lv_pmos[gm]
  let g_drain = gm_diode + @n.xeap.xmdb.nsg13_lv_nmos[gds] + @n.xeap.xmpb.nsg13_lv_pmos[gds] + @n.xeap.xmsb.nsg13_lv_nmos[gds]
  let g_gate = gm_pdiode + @n.xeap.xmdp.nsg13_lv_pmos[gds]
  let gm_ratio_gds = gm_pair / (2 * g_drain) * gm_fold / g_gate
  let gmid_diode = gm_pdiode / abs(@n.xeap.xmdp.nsg13_lv_pmos[ids])
  let gmid_pair = gm_pair / abs(@n.xeap.xmpb.nsg13_lv_pmos[ids])
  let sink_ratio = @n.xeap.xmsb.nsg13_lv_nmos[gm] / gm_diode
  echo diode_ua = $&diode_ua
  echo fold_ua = $&fold_ua
  echo sink_ua = $&sink_ua
  echo pair_ua = $&pair_ua
  echo gm_pair_s = $&gm_pair
  echo gm_diode_s = $&gm_diode
  echo gm_fold_s = $&gm_fold
  echo gm_pdiode_s = $&gm_pdiode
  echo gm_ratio_gds = $&gm_ratio_gds
  echo gmid_diode = $&gmid_diode
  echo gmid_pair = $&gmid_pair
  echo sink_ratio = $&sink_ratio

  * gain from PA-PB to Mp's source-gate voltage
  echo sweeping PA-PB
  dc vdm -1m 1m 1m
  meas dc gate_low find v(gp) at=-1m
  meas dc gate_high find v(gp) at=1m
  let gain = (gate_low - gate_high) / 2m
  echo gain = $&gain

  * shift of Mp's source-gate voltage with the sinks' gate
  echo sweeping VSNI
  dc vsni_delta -2m 2m 2m
  meas dc sink_low find v(gp) at=-2m
  meas dc sink_high find v(gp) at=2m
  let sink_gain = (sink_low - sink_high) / 4m
  echo sink_gain = $&sink_gain
end
.endc
.end
