* eurus driver
.include $ROOT/spice/eurus_analog.spice
.include $ROOT/build/seq/eurus_seq.spice
.subckt eurus_driver IN OUT VCM IBIAS VDD VSS VDDO VSSO PD FOL CLK RST_N READY

* sequencer, as the flow's gate netlist on the kit's standard-cell transistors
xseq CLK RST_N PD FOL EN MODE READY VDD VSS eurus_seq

* analog part
xanalog IN OUT VCM IBIAS VDD VSS VDDO VSSO EN MODE eurus_analog
.ends eurus_driver
