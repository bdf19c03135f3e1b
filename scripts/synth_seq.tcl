yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set count [expr {[info exists ::env(SEQ_N)] ? $::env(SEQ_N) : 11}]

read_liberty -lib $liberty
read_slang rtl/odeum_seq.sv -G N=$count --top odeum_seq
hierarchy -check -top odeum_seq
synth -top odeum_seq -flatten
# Low-power isolation cells have no place in an always-on block
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/odeum_seq.v
