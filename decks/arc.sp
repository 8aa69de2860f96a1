applysigma arc @CELL@ @RELATED@ to @OUTPUT@, output @EDGE@
.include "@OPTIONS@"
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 1f

.control
pre_osdi @OSDI@
set num_threads=1
@RUNS@
quit
.endc
.end
