eurus model rppd noise check
.include $SIGNOFF_HEADER
.include $MODEL_INPUTS

* one Rin-sized rppd fed from a noiseless 20 kOhm source resistor
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC NODE 20k noisy=0
xres NODE 0 0 rppd w=1u l=76u b=0 $ as Rin, w 1 um for matching

.control
set num_threads=1

* resistance at the bias point
op
let current = (v(src) - v(node)) / 20k
let resistance = v(node) / current
let parallel = resistance * 20k / (resistance + 20k)
let thermal = sqrt(4 * 1.380649e-23 * kelvin / resistance) * parallel
echo rppd_ohm = $&resistance
set thermal = $&thermal

* noise density at the node, well above the flicker corner
noise v(node) vsrc dec 1 1meg 10meg
setplot noise1
let ratio = onoise_spectrum[0] / $thermal
echo rppd_noise_ratio = $&ratio
.endc
.end
