* eurus core
.subckt eurus_core PA PB OUT CC VCM IREF VTP VSN VSNI EN ENB VDD VSS VDDO VSSO

* error amplifiers
xean PA PB GN VTP VSNI VDD VSS eurus_ea_n
xeap PA PB GP VTP VSNI VDD VSS eurus_ea_p

* replica loop
xrep VCM IREF VTP VSN VSNI ENB VDD VSS eurus_replica

* output pair and compensation
xout GN GP OUT CC PA PB EN ENB VDDO VSSO VSS eurus_output

* wire load estimates
Cw_gn GN VSS 15f
Cw_gp GP VSS 20f
.ends eurus_core
