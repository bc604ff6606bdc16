* eurus bias

.subckt eurus_bias IBIAS IREF VDD VSS

* reference diode, cascoded
* IBIAS is also the gate line of every one-device tail (VTP at the level above), as in any low-voltage
* cascoded mirror. A resistor that joined a separate VTP port let the operating point run away to a
* false solution in a few mismatch samples, so the pin itself is the gate line.
* Keep every device on this line in fingers of 4 um. The kit's PMOS model loses current in fingers wider than about 12 um, and the density still moves a few percent between 2 and 10 um.
XMref nref IBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ tail rule device, gm/ID 15 at ss_cold, 0.5 uA/um, Vsg 0.505
XMrefc IBIAS VCP nref VDD sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 0.25 uA/um, weak inversion for a low Vsd,sat

* cascode gate
XMhelp nhelp IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA helper by the tail rule
XMnd nhelp nhelp VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/ID 18 at ss_cold, 1 uA/um
XMns VCP nhelp VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcd ncd ncd VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same density as Mref, so ncd follows VTP
XRshift ncd VCP VSS rppd w=0.5u l=96u b=0 $ 2 uA x 50 kOhm sets Mref Vsd near 0.18 V

* reference output
XMout nout IBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMoutc IREF VCP nout VDD sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* wire load estimates
Cw_ibias IBIAS VSS 5f
Cw_vcp VCP VSS 3f
Cw_nref nref VSS 2f
Cw_nout nout VSS 2f
Cw_nhelp nhelp VSS 2f
Cw_ncd ncd VSS 2f

.ends eurus_bias
