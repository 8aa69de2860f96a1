# yosys -c designs/dcalc_map.tcl, with LIBERTY (a list of files) and OUT in the environment
yosys -import
read_verilog designs/cmp4.v
synth -top cmp4 -flatten

set libraries {}
foreach path $::env(LIBERTY) {
    lappend libraries -liberty $path
}
abc {*}$libraries
opt_clean
stat {*}$libraries
write_verilog -noattr $::env(OUT)
