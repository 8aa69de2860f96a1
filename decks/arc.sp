applysigma arc @CELL@ @RELATED@ to @OUTPUT@, output @EDGE@
.include "@OPTIONS@"
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
vin_@RELATED@ @RELATED@ 0 @INPUT@
@SIDES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 1f
@NODESETS@

* each point sets the load and the input edge, runs one transient and
* measures the delay (d) and the output transition (t)
.control
pre_osdi @OSDI@
set num_threads=1
@POINTS@
quit
.endc
.end
