* eurus preamp

.subckt eurus_preamp IN FB VCM PA PB VTP FOL FOLB VDD VSS

* input and feedback resistors
XRin IN X VSS rppd w=1u l=76u b=0 $ 20 kOhm, w 1 um for matching
XRf X FB VSS rppd w=1u l=76u b=0

* tail
XMtail src VTP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 8 uA by the tail rule

* input pair, n-well on the common source
XMa PA X src src sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ gm/ID 27 at ss_cold, 0.125 uA/um, Vsg 0.415, WL 16 um2 for offset
XMb PB VCM src src sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* loads
XRla PA VSS VSS rppd w=1u l=330u b=0 $ 87 kOhm at 4 uA for a 0.35 V common mode
XRlb PB VSS VSS rppd w=1u l=330u b=0

* wire load estimates
Cw_x X VSS 3f
Cw_src src VSS 3f

.ends eurus_preamp
