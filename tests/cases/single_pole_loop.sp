single-pole loop, DC return ratio 100, pole 1 MHz
* ideal parts: this is a test of the measurement code, not of the IP
e1 amp 0 back 0 -100
r1 amp out 1k
c1 out 0 159.155p
vprobe_fb out fb dc 0 ac 0
iprobe_fb 0 fb dc 0 ac 0
r2 fb back 1
r3 back 0 1g
* second probe on a loop with a second pole at 150 MHz
e2 amp2 0 back2 0 -100
r4 amp2 mid2 1k
c2 mid2 0 159.155p
e3 buf2 0 mid2 0 1
r5 buf2 out2 1k
c3 out2 0 1.06103p
vprobe_out out2 x2 dc 0 ac 0
iprobe_out 0 x2 dc 0 ac 0
r6 x2 back2 1
r7 back2 0 1g
.control
set num_threads=1
alter vprobe_fb acmag=1
ac dec 50 1k 2g
alter vprobe_fb acmag=0
alter iprobe_fb acmag=1
ac dec 50 1k 2g
alter iprobe_fb acmag=0
alter vprobe_out acmag=1
ac dec 50 1k 2g
alter vprobe_out acmag=0
alter iprobe_out acmag=1
ac dec 50 1k 2g
let tv_fb = -ac1.v(out) / ac1.v(fb)
let ti_fb = -ac2.i(vprobe_fb) / (1 + ac2.i(vprobe_fb))
let t_fb = (tv_fb * ti_fb - 1) / (tv_fb + ti_fb + 2)
let tv_out = -ac3.v(out2) / ac3.v(x2)
let ti_out = -ac4.i(vprobe_out) / (1 + ac4.i(vprobe_out))
let t_out = (tv_out * ti_out - 1) / (tv_out + ti_out + 2)
write loop.raw t_fb t_out
.endc
.end
