* eurus analog part
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt eurus_analog IN OUT VCM IBIAS VDD VSS VDDO VSSO EN MODE

* complements of the enable and the mode line, as the kit's standard-cell transistors
xinv_enb ENB EN VDD VSS sg13g2_inv_1
xinv_mode MODEB MODE VDD VSS sg13g2_inv_1

* bias and preamplifier
xbias IBIAS VTP IREF EN ENB VDD VSS eurus_bias
xpre IN OUT VCM PA PB VTP MODE MODEB VDD VSS eurus_preamp

* core, with the Miller capacitor on OUT and the replica loop closed at VSN
xcore PA PB OUT OUT VCM IREF VTP VSN VSN EN ENB VDD VSS VDDO VSSO eurus_core

* wire load estimates
Cw_pa PA VSS 20f
Cw_pb PB VSS 20f
Cw_ibias IBIAS VSS 30f
Cw_vtp VTP VSS 30f
Cw_iref IREF VSS 10f
Cw_vsn VSN VSS 20f
Cw_out OUT VSS 30f
Cw_en EN VSS 20f
Cw_mode MODE VSS 10f
.ends eurus_analog
