start-up records of Iq, one time constant a run
* ideal parts: this is a test of the measurement code, not of the IP
.param tau_clocked=200n tau_stopped=100n stopped=0
vstep step 0 pwl(0 0 100n 0 100.1n 1)
r1 step node 1k
c1 node 0 {(tau_clocked * (1 - stopped) + tau_stopped * stopped) / 1k}
.control
set num_threads=1
tran 1n 2.5u 0 1n
let iq = v(node) * 150e-6
write startup_clocked.raw iq
alterparam stopped = 1
reset
tran 1n 2.5u 0 1n
let iq = v(node) * 150e-6
write startup_stopped.raw iq
.endc
.end
