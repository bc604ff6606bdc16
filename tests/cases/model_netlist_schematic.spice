* output devices in schematic form, fingers counted by ng
.subckt eurus_output GN GP OUT CC PA PB EN ENB VDD VDDO VSSO VSS
XMn OUT GN VSSO VSS sg13_lv_nmos w=48u l=0.25u ng=15 as=9.6p ad=9.6p ps=57.2u pd=57.2u $ 15 diode fingers
XMp OUT GP VDDO VDD sg13_lv_pmos w=243.2u l=0.25u ng=38 as=48.128p ad=46.208p ps=271.04u pd=257.64u $ 38 fingers
XMclamp_gn GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Mn off
.ends eurus_output
