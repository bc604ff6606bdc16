eurus follower
.param cload=10p
.param vlow=0.15
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/enables.spice
.include $ROOT/spice/eurus_analog.spice
.csparam supply={vdd}

* input steps to 0.15 V, then VDD-0.15 V, 1 ns edges
.param vmid={vdd/2}
vin INSRC 0 pwl(0 {vmid} 3u {vmid} 3.001u {vlow} 7u {vlow} 7.001u {vdd - vlow} 11u {vdd - vlow})
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save v(in) v(out) v(xdut.pa) v(xdut.pb)
+ @n.xdut.xpre.xma.nsg13_lv_pmos[ids] @n.xdut.xpre.xmb.nsg13_lv_pmos[ids]
+ @n.xdut.xpre.xmna.nsg13_lv_nmos[ids] @n.xdut.xpre.xmnb.nsg13_lv_nmos[ids]
+ @n.xdut.xpre.xma.nsg13_lv_pmos[gm] @n.xdut.xpre.xmb.nsg13_lv_pmos[gm]
+ @n.xdut.xpre.xmna.nsg13_lv_nmos[gm] @n.xdut.xpre.xmnb.nsg13_lv_nmos[gm]

* raise the mode line through its 50 Ohm
alter vmode dc = $&supply
tran 5n 11u 0 20n

* settled values at mid, low and high output
meas tran in_mid avg v(in) from=2.5u to=3u
meas tran out_mid avg v(out) from=2.5u to=3u
meas tran in_low avg v(in) from=6.5u to=7u
meas tran out_low avg v(out) from=6.5u to=7u
meas tran in_high avg v(in) from=10.5u to=11u
meas tran out_high avg v(out) from=10.5u to=11u

* chord gains from mid to each end
let gain_low = (out_low - out_mid) / (in_low - in_mid)
let gain_high = (out_high - out_mid) / (in_high - in_mid)
let err_low = abs(1 - gain_low) * 100
let err_high = abs(1 - gain_high) * 100
let gain_err = err_low
if err_high > err_low
  let gain_err = err_high
end
let offset_mid = (out_mid - in_mid) * 1e3
echo gain_err_pct = $&gain_err
echo err_low_pct = $&err_low
echo err_high_pct = $&err_high
echo out_low_v = $&out_low
echo out_high_v = $&out_high
echo offset_mid_mv = $&offset_mid

* preamplifier output common mode
let papb_cm = (v(xdut.pa) + v(xdut.pb)) / 2
meas tran cm_mid avg papb_cm from=2.5u to=3u
meas tran cm_low avg papb_cm from=6.5u to=7u
meas tran cm_high avg papb_cm from=10.5u to=11u
echo papb_cm_low_v = $&cm_low
echo papb_cm_mid_v = $&cm_mid
echo papb_cm_high_v = $&cm_high

* share of each input pair in the current and the gm
* The preamplifier stays a schematic, so these device probes keep working when the core is drawn.
let i_pmos = @n.xdut.xpre.xma.nsg13_lv_pmos[ids] + @n.xdut.xpre.xmb.nsg13_lv_pmos[ids]
let i_nmos = @n.xdut.xpre.xmna.nsg13_lv_nmos[ids] + @n.xdut.xpre.xmnb.nsg13_lv_nmos[ids]
let gp = @n.xdut.xpre.xma.nsg13_lv_pmos[gm] + @n.xdut.xpre.xmb.nsg13_lv_pmos[gm]
let gn = @n.xdut.xpre.xmna.nsg13_lv_nmos[gm] + @n.xdut.xpre.xmnb.nsg13_lv_nmos[gm]
let share_i = abs(i_pmos) / (abs(i_pmos) + abs(i_nmos))
let share_gm = gp / (gp + gn)
let gm_total = (gp + gn) * 1e6
meas tran pmos_current_low avg share_i from=6.5u to=7u
meas tran pmos_current_mid avg share_i from=2.5u to=3u
meas tran pmos_current_high avg share_i from=10.5u to=11u
meas tran pmos_gm_low avg share_gm from=6.5u to=7u
meas tran pmos_gm_mid avg share_gm from=2.5u to=3u
meas tran pmos_gm_high avg share_gm from=10.5u to=11u
meas tran gm_low avg gm_total from=6.5u to=7u
meas tran gm_mid avg gm_total from=2.5u to=3u
meas tran gm_high avg gm_total from=10.5u to=11u
echo pmos_current_share_low = $&pmos_current_low
echo pmos_current_share_mid = $&pmos_current_mid
echo pmos_current_share_high = $&pmos_current_high
echo pmos_gm_share_low = $&pmos_gm_low
echo pmos_gm_share_mid = $&pmos_gm_mid
echo pmos_gm_share_high = $&pmos_gm_high
echo gm_low_us = $&gm_low
echo gm_mid_us = $&gm_mid
echo gm_high_us = $&gm_high
.endc
.end
