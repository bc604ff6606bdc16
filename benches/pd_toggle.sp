eurus power-down toggle
.param cload=10p
.include $ROOT/benches/supplies.spice
.include $ROOT/spice/eurus_analog.spice

* enable dropped three times, for 1, 2 and 4 us, 1 ns edges through 50 Ohm, as the sequencer's EN follows PD
* The sequencer acts combinationally here, so the analog part is driven directly and the clocked gates stay out.
ven ENSRC 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd}
+ 12u {vdd} 12.001u 0 16u 0 16.001u {vdd})
ren ENSRC EN 50
vmode MODESRC 0 0
rmode MODESRC MODE 50

* input held at the reference through 50 Ohm
vin INSRC 0 {vdd/2}
rin INSRC IN 50

* driver and load
xdut IN OUT REF IBIAS VDD 0 VDDO VSSO EN MODE eurus_analog
rload OUT REF 1k
cload OUT REF {cload}

.control
set num_threads=1
save i(vddo) i(vsso) v(out) v(en)
tran 2n 20u
let iq = (i(vsso) - i(vddo)) / 2

* settled values before the first edge and at the end of each wake
meas tran iq_start avg iq from=0.5u to=1u
meas tran out_start avg v(out) from=0.5u to=1u
meas tran iq_1 avg iq from=5.5u to=6u
meas tran out_1 avg v(out) from=5.5u to=6u
meas tran iq_2 avg iq from=11.5u to=12u
meas tran out_2 avg v(out) from=11.5u to=12u
meas tran iq_3 avg iq from=19.5u to=20u
meas tran out_3 avg v(out) from=19.5u to=20u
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

* current left in each power-down, at its end
meas tran iq_off_1 avg iq from=1.9u to=2u
meas tran iq_off_2 avg iq from=7.9u to=8u
meas tran iq_off_3 avg iq from=15.9u to=16u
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
