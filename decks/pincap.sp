applysigma pin capacitance @CELL@ @PIN@, input @EDGE@
.include "@OPTIONS@"
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@
@NODESETS@

.control
pre_osdi @OSDI@
set num_threads=1
tran 0.1p @STOP@ 0 @MAXSTEP@
meas tran charge integ i(vin_@PIN@) from=0 to=@STOP@
meas tran charge_half integ i(vin_@PIN@) from=0 to=@HALF@
@SETTLED@
quit
.endc
.end
