* eurus bias

.subckt eurus_bias IBIAS VTP IREF EN ENB VDD VSS

* power-down switch
* The reference current leaves the gate line VTP through this switch, so the gate line keeps its diode
* and the pin only loses the switch drop. At 10 um the drop is about 25 mV at ss_cold, where VTP sits
* near mid-rail and both devices are weak.
XMpass_n VTP EN IBIAS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 2.3 kOhm with the PMOS at VTP 0.63 V, ss_cold
XMpass_p VTP ENB IBIAS VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same width, fingers of 5 um
XMpullup VTP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um lifts the gate line to VDD within 50 ns and turns every tail off

* reference diode, cascoded
* Every tail-rule device uses 4 um fingers (design notes, "Tail currents far off the tail rule").
XMref nref VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ tail rule device, gm/ID 15 at ss_cold, 0.5 uA/um, Vsg 0.505
XMrefc VTP VCP nref VDD sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 0.25 uA/um, weak inversion for a low Vsd,sat

* cascode gate
XMhelp nhelp VTP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA helper by the tail rule
XMnd nhelp nhelp VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/ID 18 at ss_cold, 1 uA/um
XMns VCP nhelp VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcd ncd ncd VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same density as Mref, so ncd follows VTP
XRshift ncd VCP VSS rppd w=0.5u l=96u b=0 $ 2 uA x 50 kOhm sets Mref Vsd near 0.18 V

* reference output
XMout nout VTP VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMoutc IREF VCP nout VDD sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* wire load estimates
Cw_ibias IBIAS VSS 3f
Cw_vtp VTP VSS 5f
Cw_vcp VCP VSS 3f
Cw_nref nref VSS 2f
Cw_nout nout VSS 2f
Cw_nhelp nhelp VSS 2f
Cw_ncd ncd VSS 2f

.ends eurus_bias
