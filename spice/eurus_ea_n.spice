* eurus error amplifier n
.subckt eurus_ea_n PA PB GN COMMON VTP VSNI VDD VSS

* tail
* Every tail-rule device uses 4 um fingers (design notes, "Tail currents far off the tail rule").
XMtail common VTP VDD VDD sg13_lv_pmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u $ 96 uA, 4 um fingers as the reference, WL 192 um2 for matching

* input pair
XMpa GN PA common common sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ gm/ID 24.3 at tt, 26.5 at ss_cold, 0.25 uA/um
XMpb drain_b PB common common sg13_lv_pmos w=192u l=0.25u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u $ gm/ID 24.3 at tt, 26.5 at ss_cold, 0.25 uA/um

* diode loads
XMda GN GN VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of Mn, gm/ID 20 at 7.7 uA
XMdb drain_b drain_b VSS VSS sg13_lv_nmos w=3.2u l=0.25u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one finger of Mn, gm/ID 20 at 7.7 uA

* sinks
XMsa GN VSNI VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, gm/ID 10.4, WL 32 um2 for matching
XMsb drain_b VSNI VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 40 uA, gm/ID 10.4, WL 32 um2 for matching

.ends eurus_ea_n
