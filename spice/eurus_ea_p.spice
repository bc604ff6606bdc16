* eurus error amplifier p
.subckt eurus_ea_p PA PB GP COMMON VTP VSNI VDD VSS

* tail
* Every tail-rule device uses 4 um fingers (design notes, "Tail currents far off the tail rule").
XMtail common VTP VDD VDD sg13_lv_pmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u $ 96 uA, 4 um fingers as the reference, WL 192 um2 for matching

* input pair
XMpa drain_a PA common common sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ gm/ID 24.3 at tt, 26.5 at ss_cold, 0.25 uA/um
XMpb drain_b PB common common sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ gm/ID 24.3 at tt, 26.5 at ss_cold, 0.25 uA/um

* diode loads
XMda drain_a drain_a VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of Mn, gm/ID 20 at 7.7 uA
XMdb drain_b drain_b VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of Mn, gm/ID 20 at 7.7 uA

* sinks
XMsa drain_a VSNI VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, gm/ID 10.4, WL 32 um2 for matching
XMsb drain_b VSNI VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, gm/ID 10.4, WL 32 um2 for matching

* fold
* The fold copies the PB side because it inverts, so GP moves against GN.
* Its cascode holds the copy's drain near the diode voltage at every supply and corner.
XMfold fold drain_b VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 1:1 copy of the PB diode
XMcas GP cascode fold VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ same finger as the copy
* Mn sits at VCM while its diode sits at Vgs, which lifts Mn's ratio by about 30% at tt, so the PMOS
* diode carries 2 of Mp's 38 fingers and Mp still matches Mn at balance.
XMdp GP GP VDD VDD sg13_lv_pmos w=12.8u l=0.25u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u $ two Mp fingers, gm/ID 20 at 7.5 uA

* cascode bias
XMbias cascode VTP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA by the tail rule
XMst cascode cascode stack VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ two diode drops, the lower one matching the copy
XMsl stack stack VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ two diode drops, the lower one matching the copy

.ends eurus_ea_p
