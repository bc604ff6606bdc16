* eurus output stage
.subckt eurus_output GN GP OUT CC PA PB EN ENB VDD VDDO VSSO VSS

* output devices
* Mp's n-well is VDD, shared with its PMOS diode, so that VDDO carries only Mp's current.
XMn OUT GN VSSO VSS sg13_lv_nmos w=48u l=0.25u ng=15 as=9.6p ad=9.6p ps=57.2u pd=57.2u $ 15 diode fingers, L 0.25 um keeps the GN pole above the inner loop's crossover
XMp OUT GP VDDO VDD sg13_lv_pmos w=243.2u l=0.25u ng=38 as=48.128p ad=46.208p ps=271.04u pd=257.64u $ 38 fingers of 6.4 um, 19 per PMOS-diode finger

* power-down clamps
* Both clamps hold gates whose error amplifier is already off, so minimum devices do.
XMclamp_gn GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Mn off
XMclamp_gp GP EN VDDO VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Mp off

* compensation
* Cc ends on its own port CC, joined to OUT at the top level, so that a probe can open the Miller loop.
XCc PB CC cap_cmim w=23u l=23u $ 0.8 pF Miller capacitor, bottom plate on the low-impedance OUT
XCpa PA VSS cap_cmim w=32u l=32u $ 1.5 pF, sets the main loop's margin at 20 pF
XCpb PB VSS cap_cmim w=16u l=16u $ 0.4 pF, divides the Miller feedback to lower the inner loop's crossover

.ends eurus_output
