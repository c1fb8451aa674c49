yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/sequencer/sequencer.v

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

synth -top sequencer -flatten
dfflibmap -liberty $liberty
# The heaviest output load, the input of a sg13g2_buf_16 (17 fF), is set on every output.
set constraints build/sequencer/abc.constr
set handle [open $constraints w]
puts $handle "set_driving_cell sg13g2_buf_4"
puts $handle "set_load 0.017"
close $handle
abc -liberty $liberty -constr $constraints -D 300
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr $netlist
