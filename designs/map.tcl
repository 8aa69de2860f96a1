# yosys -c designs/map.tcl, with LIBERTY and OUT in the environment
yosys -import
read_verilog designs/cmp4.v
synth -top cmp4 -flatten
abc -liberty $::env(LIBERTY)
opt_clean
stat -liberty $::env(LIBERTY)
write_verilog -noattr $::env(OUT)
