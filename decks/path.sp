applysigma path @NAME@
.include "@OPTIONS@"
.include "@MODELS@"
@NETLISTS@
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
@INSTANCES@
@LOADS@
* the nets at their logic levels before the edge, for the operating point
@NODESETS@

* one transient; each stage's delay (d) and output transition (t)
.control
pre_osdi @OSDI@
set num_threads=1
* where Newton, gmin and source stepping find no operating point, 1 us of
* settling in 100 ps steps; the default 100 ns steps stop on the step size
optran 1 1 1 100p 1u 0
tran 0.1p @STOP@ 0 @MAXSTEP@
@MEASURES@
quit
.endc
.end
