* resistors around the 0.05 ohm floor, with SPICE scale factors
.subckt PM_FLOORx1_ASAP7_75t_R%Y vss 1 2
r1 1 2 1m
r2 1 2 1M
r3 1 2 10u
r4 1 2 1k
r5 1 2 2.5meg
.ends

.subckt FLOORx1_ASAP7_75t_R VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt w=8.1e-08 l=2e-08 nfin=3
r6 A Y 0.0499
r7 A Y 0.05
r8 A Y 0.0501
r9 A Y 10ohm
r10 A Y 50m
.ends
