eurus power-down toggle
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/spice/eurus_analog.spice

* enable dropped three times, for 1, 2 and 4 us, 1 ns edges through 50 Ohm, as the sequencer's EN follows PD
* The sequencer acts combinationally here, so the analog part is driven directly and the clocked gates stay out.
* Each wake lasts 1.6 us and is read from 1 to 1.5 us after its edge, clear of the next edge.
ven ENSRC 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 3.1u {vdd} 3.101u 0 5.1u 0 5.101u {vdd}
+ 6.7u {vdd} 6.701u 0 10.7u 0 10.701u {vdd})
ren ENSRC EN 50
vmode MODESRC 0 0
rmode MODESRC MODE 50

* input 0.3 V below VDD through 50 Ohm, so that OUT sits near 0.3 V and moves from VCM on every wake
vin INSRC 0 {vdd-0.3}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(out)
tran 2n 12.2u
let iq = (i(vsso) - i(vddo)) / 2

* settled values before the first edge, and from 1 to 1.5 us after each wake edge
meas tran iq_start avg iq from=0.1u to=0.5u
meas tran out_start avg v(out) from=0.1u to=0.5u
meas tran iq_1 avg iq from=2.5u to=3u
meas tran out_1 avg v(out) from=2.5u to=3u
meas tran iq_2 avg iq from=6.1u to=6.6u
meas tran out_2 avg v(out) from=6.1u to=6.6u
meas tran iq_3 avg iq from=11.7u to=12.2u
meas tran out_3 avg v(out) from=11.7u to=12.2u
let iq_start_ua = iq_start * 1e6
let iq_wake_1_ua = iq_1 * 1e6
let iq_wake_2_ua = iq_2 * 1e6
let iq_wake_3_ua = iq_3 * 1e6
echo iq_start_ua = $&iq_start_ua
echo iq_wake_1_ua = $&iq_wake_1_ua
echo iq_wake_2_ua = $&iq_wake_2_ua
echo iq_wake_3_ua = $&iq_wake_3_ua
echo out_start_v = $&out_start
echo out_wake_1_v = $&out_1
echo out_wake_2_v = $&out_2
echo out_wake_3_v = $&out_3

* least move of OUT from the end of a power-down to its wake's reading
meas tran out_off_1 avg v(out) from=1.4u to=1.5u
meas tran out_off_2 avg v(out) from=5u to=5.1u
meas tran out_off_3 avg v(out) from=10.6u to=10.7u
let out_move_mv = abs(out_off_1 - out_1) * 1e3
if abs(out_off_2 - out_2) * 1e3 < out_move_mv
  let out_move_mv = abs(out_off_2 - out_2) * 1e3
end
if abs(out_off_3 - out_3) * 1e3 < out_move_mv
  let out_move_mv = abs(out_off_3 - out_3) * 1e3
end
echo out_move_mv = $&out_move_mv

* current left in each power-down, at its end
meas tran iq_off_1 avg iq from=1.4u to=1.5u
meas tran iq_off_2 avg iq from=5u to=5.1u
meas tran iq_off_3 avg iq from=10.6u to=10.7u
let iq_off_ua = (abs(iq_off_1) + abs(iq_off_2) + abs(iq_off_3)) * 1e6
echo iq_off_sum_ua = $&iq_off_ua

* spread across the three wakes
* Half the sum of the three pairwise differences is the largest value less the smallest.
let iq_mean = (iq_1 + iq_2 + iq_3) / 3
let iq_spread_pct = (abs(iq_1 - iq_2) + abs(iq_2 - iq_3) + abs(iq_1 - iq_3)) / 2 / iq_mean * 100
let out_spread_mv = (abs(out_1 - out_2) + abs(out_2 - out_3) + abs(out_1 - out_3)) / 2 * 1e3
let iq_from_start_pct = abs(iq_mean / iq_start - 1) * 100
echo iq_spread_pct = $&iq_spread_pct
echo out_spread_mv = $&out_spread_mv
echo iq_from_start_pct = $&iq_from_start_pct
.endc
.end
