* eurus preamp

.subckt eurus_preamp IN FB VCM PA PB VTP FOL FOLB VDD VSS

* input and feedback resistors
XRin IN X VSS rppd w=1u l=76u b=0 $ 20 kOhm, w 1 um for matching
XRf X FB VSS rppd w=1u l=76u b=0 $ equal to Rin for a gain of -1

* non-inverting gate select
XMsel_vcm_n PLUS FOLB VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 38 kOhm with its PMOS at VDD/2, ss_cold
XMsel_vcm_p PLUS FOL VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same width as the NMOS
XMsel_in_n PLUS FOL IN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.2 to 38 kOhm over the input range, ss_cold
XMsel_in_p PLUS FOLB IN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same width as the NMOS

* tail
XMtail src VTP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 8 uA by the tail rule

* input pair
XMa PA X src well sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ gm/ID 27 at ss_cold, 0.125 uA/um, Vsg 0.415, WL 16 um2 for offset
XMb PB PLUS src well sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ twin of XMa

* pair n-well, lifted to VDD in follower mode
* With IN at 0.15 V, ff and 85 C, a well on the common source leaves the PLUS device 78 mV of Vsd against
* a Vdsat of 134 mV. The lifted well raises the common source by about 0.1 V through the body effect. The
* well stays on the common source in inverting mode, so the tail keeps its headroom at ss_cold, and the
* switch and the spill device share it, so the split at IN = VCM holds.
XMwell_src well FOL src VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um, so the well follows the common source near crossover
XMwell_vdd well FOLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries junction leakage only

* spill to VSS in follower mode
* With IN at 0.15 V the tail runs 5 % above its idle current. The spill device takes about 7 % of the
* pair current to VSS, which holds PA and PB below 0.40 V at ss_hot.
XMspill spill PLUS src well sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 of 68 um on the tail
XMspill_on spill FOL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS, so the spill drain sits near VSS

* loads
XRla PA VSS VSS rppd w=1u l=330u b=0 $ 87 kOhm at 4 uA for a 0.35 V common mode
XRlb PB VSS VSS rppd w=1u l=330u b=0 $ twin of XRla

* current switch
XMswitch switch_drain switch_gate src well sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ as wide as the pair, so the tail splits evenly at IN = VCM
XMswitch_vcm_n switch_gate FOL VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate current only
XMswitch_vcm_p switch_gate FOLB VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same width as the NMOS
XMswitch_off switch_gate FOL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the switch off in inverting mode

* NMOS tail and fold mirrors, cascoded
* Cascode the copies, because the kit's NMOS at L = 2 um gains about 50 % per volt of Vds and the tail's
* Vds moves by 0.4 V over the input range.
XMsteer_top switch_drain switch_drain steer VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascode gate, same density as the cascodes
XMsteer steer steer VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four 2 um units, 1 uA/um at 8 uA
XMsteer_off steer FOLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the NMOS tail off in inverting mode
XMntail tail_low steer VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copies the switch current 1:1
XMntail_cas common switch_drain tail_low VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same density as the stack top
XMnfold fold_low steer VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half, for the fold reference
XMnfold_cas fold_gate switch_drain fold_low VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same density as the stack top
XMncas cascode_gate steer VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter, for the cascode gate

* NMOS input pair
XMna fold_a X common VSS sg13_lv_nmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ gm/ID 30 at ss_cold, 0.17 uA/um at the top of the range, WL 12 um2 for offset
XMnb fold_b PLUS common VSS sg13_lv_nmos w=24u l=0.5u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ twin of XMna

* NMOS pair held in depletion in inverting mode
* With the tail off, floating sources and drains let the channels invert, and about 115 fF of gate
* capacitance joins X to PLUS, whose only path to VCM is the 38 kOhm gate select. Sources and drains
* are held at VDD instead, the drains through the fold sources switched fully on.
XMcommon_hold common FOL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries no current, the tail is off
XMfold_hold fold_gate FOLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries no current, the cascodes are off

* fold reference and cascode gate
XMfold_ref fold_top fold_gate VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ half of a fold source
XMcascode_ref fold_gate cascode_gate fold_top VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as a fold cascode, so both fold sources see its Vsd
XMcascode_bias cascode_gate cascode_gate VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Vsg 0.2 V above a cascode's at the top of the range, the fold sources' Vsd
XMcascode_off cascode_gate FOL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the cascodes off in inverting mode

* folded cascode into the loads
XMfold_a fold_a fold_gate VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ carries the NMOS tail current, WL 16 um2 for offset
XMfold_b fold_b fold_gate VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twin of XMfold_a
XMcascode_a PA cascode_gate fold_a VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/ID 23, weak inversion for a low Vsg
XMcascode_b PB cascode_gate fold_b VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twin of XMcascode_a

* wire load estimates
Cw_x X VSS 3f
Cw_src src VSS 3f
Cw_plus PLUS VSS 3f
Cw_common common VSS 2f
Cw_fold_a fold_a VSS 2f
Cw_fold_b fold_b VSS 2f

.ends eurus_preamp
