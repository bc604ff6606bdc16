* eurus replica loop
.subckt eurus_replica VCM IREF COMMON VTP VSN VSNI ENB VDD VSS

* preamp output common-mode copy
* The copy of a preamplifier pair device holds the copy tail at the preamplifier tail's Vsd.
Xcopy_tail copy_source VTP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ half of the preamp tail, 4 uA
Xcopy_pair bias_gate VCM copy_source copy_source sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ same as a preamp pair device at balance
Xcopy_load bias_gate VSS VSS rppd w=1u l=330u b=0 $ same as a preamp load, 87 kOhm

* error-amplifier half
* Every tail-rule device uses 4 um fingers (design notes, "Tail currents far off the tail rule").
Xtail common VTP VDD VDD sg13_lv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u $ 48 uA, half of the ea_n tail
Xpair diode bias_gate common common sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ same as an ea_n pair device, gm/ID 24.3 at tt, 0.25 uA/um
Xdiode diode diode VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of Mn, gm/ID 19 at 1.56 uA/um
Xsink diode VSNI VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, gm/ID 10.5, WL 32 um2 for matching

* replica of Mn/15
Xreplica IREF diode VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ carries IREF with its drain held at VCM, as Mn at idle

* loop amplifier
Xloop_tail loop_common VTP VDD VDD sg13_lv_pmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 40 uA by the tail rule
Xloop_ref mirror VCM loop_common loop_common sg13_lv_pmos w=192u l=0.5u ng=20 as=39.36p ad=36.48p ps=219.4u pd=199.6u $ gm/ID 28 at 0.1 uA/um, Vsg 0.41 at ss_cold
Xloop_sense VSN IREF loop_common loop_common sg13_lv_pmos w=192u l=0.5u ng=20 as=39.36p ad=36.48p ps=219.4u pd=199.6u
Xmirror_in mirror mirror VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 13.4 at tt, 2.5 uA/um
Xmirror_out VSN mirror VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* power-down clamp
XMclamp_vsn VSN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restarts the replica loop from zero

* compensation
* Hold the nulling resistor near 1/gm of the loop pair rather than above it. The sink's gm exceeds the loop pair's, so any excess leaves a return-ratio plateau of gm_sink times the excess above the crossover.
Xmiller null VSN cap_cmim w=73u l=73u $ 8 pF, crossover gm_sink/Cm of 6-12 MHz
Xnulling null IREF VSS rppd w=1u l=7.8u $ 2.1 kOhm, 1/gm of the loop pair at ss_hot

.ends eurus_replica
