# Sequencer synthesis

yosys -import

set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

# Read the cells as black boxes and the RTL through slang
read_liberty -lib $liberty
read_slang --top eurus_seq $::env(SEQUENCER_RTL)

# Map to the fewest cells
# ABC runs its default area mapping without a delay target or buffering, because the block has
# more than 15 ns of slack and every cell leaks in power-down.
synth -top eurus_seq -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
yosys rename -wire -suffix _reg t:sg13g2_dfrbpq_1
opt_clean -purge

# Check and write the netlist
check -assert -mapped
tee -o $::env(SEQUENCER_SYNTH_REPORT) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(SEQUENCER_NETLIST)
