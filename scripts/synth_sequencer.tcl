# yosys -c scripts/synth_sequencer.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/sequencer

read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
stat -liberty $liberty
write_verilog -noattr -noexpr build/sequencer/sequencer.v
