* eurus output stage
.subckt eurus_output GN GP OUT CC PA PB EN ENB VDDO VSSO VSS

* output devices
XMn OUT GN VSSO VSS sg13_lv_nmos w=96u l=0.5u ng=15 as=19.2p ad=19.2p ps=108.4u pd=108.4u $ 15 diode fingers, gm/ID 19 at Iq, Vds,sat 0.15 V at 3 Iq (tt)
XMp OUT GP VDDO VDDO sg13_lv_pmos w=240u l=0.25u ng=30 as=48p ad=45.6p ps=268u pd=251.4u $ 30 fingers of 8 um, gm/ID 20 at Iq, Vds,sat 0.15 V at 3 Iq (tt)

* power-down clamps
* Both clamps hold gates whose error amplifier is already off, so minimum devices do.
XMclamp_gn GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Mn off
XMclamp_gp GP EN VDDO VDDO sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Mp off

* compensation
* Cc ends on its own port CC, joined to OUT at the top level, so that a probe can open the Miller loop.
XCc PB CC cap_cmim w=23u l=23u $ 0.8 pF Miller capacitor, bottom plate on the low-impedance OUT
XCpa PA VSS cap_cmim w=23u l=23u $ equal load so that PA-PB sees one pole

.ends eurus_output
