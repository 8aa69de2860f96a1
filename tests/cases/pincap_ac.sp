applysigma test: input capacitance of @CELL@ @PIN@ from AC admittance over the swing
.include "@OPTIONS@"
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@

.control
pre_osdi @OSDI@
set num_threads=1
@RUNS@
quit
.endc
.end
