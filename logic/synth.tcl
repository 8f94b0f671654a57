yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/logic

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/reset_sequencer.sv
hierarchy -check -top reset_sequencer
synth -top reset_sequencer -flatten

# MAP
# The second flop size is kept out, as the OpenROAD flow platform does.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
opt
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X

# REPORT AND WRITE
check -assert
tee -o $out_dir/reset_sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/reset_sequencer_gates.v
