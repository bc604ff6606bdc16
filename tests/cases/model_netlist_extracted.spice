* output fingers in extracted form, one line a finger
.subckt eurus_core PA PB OUT CC VCM IREF VTP VSN VSNI EN ENB VDD VSS VDDO VSSO
X14 OUT gp VDDO VDD sg13_lv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=0.25u pre_layout=0
X16 OUT gn VSSO VSS sg13_lv_nmos ad=1.088p pd=7.08u as=1.088p ps=7.08u w=3.2u l=0.25u pre_layout=0
X17 gn VSNI VSS VSS sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X20 OUT gp VDDO VDD sg13_lv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=0.25u pre_layout=0
X28 OUT gp VDDO VDD sg13_lv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=0.25u pre_layout=0
X40 OUT gn VSSO VSS sg13_lv_nmos ad=1.088p pd=7.08u as=1.088p ps=7.08u w=3.2u l=0.25u pre_layout=0
X41 gp EN VDDO VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends eurus_core
