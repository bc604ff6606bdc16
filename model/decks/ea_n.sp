eurus model error amplifier n alone
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* The core is drawn and extracted flat, so every block deck takes its block from the schematics.
* At DC the extraction adds only capacitance.
.include $ROOT/spice/eurus_ea_n.spice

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
xean PA PB GN COMMON VTP VSNI VDD 0 eurus_ea_n

.control
set num_threads=1

* GN at PA-PB = 0
op
let gn = v(gn)
echo gn_v = $&gn

* PA-PB that restores the nominal GN, found on a sweep
* The nominal run takes its own GN, so that its restoring PA-PB reads zero.
if nominal > 0
  set target = $&gn
else
  set target = $&gate_nominal
end
dc vdm -25m 25m 0.5m
let miss = v(gn) - $target
meas dc restore when miss=0
echo restore_v = $&restore

if nominal > 0
  op

  * diode and sink at the nominal gate voltage
  let diode_ua = @n.xean.xmda.nsg13_lv_nmos[ids] * 1e6
  let sink_ua = @n.xean.xmsa.nsg13_lv_nmos[ids] * 1e6
  let pair_ua = @n.xean.xmpa.nsg13_lv_pmos[ids] * 1e6
  let gm_pair = @n.xean.xmpa.nsg13_lv_pmos[gm]
  let gm_diode = @n.xean.xmda.nsg13_lv_nmos[gm]
  let g_gate = gm_diode + @n.xean.xmda.nsg13_lv_nmos[gds] + @n.xean.xmpa.nsg13_lv_pmos[gds] + @n.xean.xmsa.nsg13_lv_nmos[gds]
  let gm_ratio_gds = gm_pair / (2 * g_gate)
  let gmid_diode = gm_diode / @n.xean.xmda.nsg13_lv_nmos[ids]
  let gmid_pair = gm_pair / abs(@n.xean.xmpa.nsg13_lv_pmos[ids])
  let sink_ratio = @n.xean.xmsa.nsg13_lv_nmos[gm] / gm_diode
  echo diode_ua = $&diode_ua
  echo sink_ua = $&sink_ua
  echo pair_ua = $&pair_ua
  echo gm_pair_s = $&gm_pair
  echo gm_diode_s = $&gm_diode
  echo gm_ratio_gds = $&gm_ratio_gds
  echo gmid_diode = $&gmid_diode
  echo gmid_pair = $&gmid_pair
  echo sink_ratio = $&sink_ratio

  * gain from PA-PB to GN
  echo sweeping PA-PB
  dc vdm -1m 1m 1m
  meas dc gate_low find v(gn) at=-1m
  meas dc gate_high find v(gn) at=1m
  let gain = (gate_low - gate_high) / 2m
  echo gain = $&gain

  * shift of GN with the sinks' gate
  echo sweeping VSNI
  dc vsni_delta -2m 2m 2m
  meas dc sink_low find v(gn) at=-2m
  meas dc sink_high find v(gn) at=2m
  let sink_gain = (sink_high - sink_low) / 4m
  echo sink_gain = $&sink_gain
end
.endc
.end
