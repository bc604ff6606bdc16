* eurus core
.subckt eurus_core PA PB OUT CC VCM IREF VTP VSN VSNI EN ENB VDD VSS VDDO VSSO

* error amplifiers
* Each tail node is a net of the core, so that benches probe it by one name before and after extraction.
xean PA PB GN EAN_COMMON VTP VSNI VDD VSS eurus_ea_n
xeap PA PB GP EAP_COMMON VTP VSNI VDD VSS eurus_ea_p

* replica loop
xrep VCM IREF REP_COMMON VTP VSN VSNI ENB VDD VSS eurus_replica

* output pair and compensation
xout GN GP OUT CC PA PB EN ENB VDD VDDO VSSO VSS eurus_output

.ends eurus_core
