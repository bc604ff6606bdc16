single-pole step response, tau 10 ns
* ideal parts: this is a test of the measurement code, not of the IP
vin in 0 pulse(0.4 0.8 200n 1n 1n 500n 2u)
e1 buffered 0 in 0 -1
r1 buffered out 1k
c1 out 0 10p
.control
set num_threads=1
tran 0.05n 1.2u 0 0.1n
write settle.raw v(in) v(out)
.endc
.end
