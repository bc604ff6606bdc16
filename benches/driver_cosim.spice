* eurus driver, sequencer in Icarus
.include $ROOT/spice/eurus_analog.spice
.subckt eurus_driver_cosim IN OUT VCM IBIAS VDD VSS VDDO VSSO PD FOL CLK RST_N READY

* sample every input at one threshold of VDD/2, so that no clock edge passes through an unknown state
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ain [CLK RST_N PD FOL] [clk_d rst_n_d pd_d fol_d] seq_in

* run the sequencer's gate netlist on the kit's Verilog models, built by make cosim
* The delay stands for the gates' own delay, which the zero-delay models leave out. At tt the outputs
* land within 0.2 ns of those of the gate netlist on the kit's transistors.
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/eurus_seq.vvp"] delay=200p
aseq [clk_d rst_n_d pd_d fol_d] [en_d mode_d ready_d] seq_gates

* drive the outputs from rail to rail with the kit's edges, mid-rail while unknown
* A buffer turns a mid-rail input into a rail (14 mV out of sg13g2_buf_1 at tt), so the post step
* checks the bridge side of each buffer as well as the analog side.
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f)
aout [en_d mode_d ready_d] [EN_BRIDGE MODE_BRIDGE READY_BRIDGE] seq_out

* pass each output through one kit buffer
xbuf_en EN EN_BRIDGE VDD VSS sg13g2_buf_1
xbuf_mode MODE MODE_BRIDGE VDD VSS sg13g2_buf_1
xbuf_ready READY READY_BRIDGE VDD VSS sg13g2_buf_1

* analog part
xanalog IN OUT VCM IBIAS VDD VSS VDDO VSSO EN MODE eurus_analog
.ends eurus_driver_cosim
