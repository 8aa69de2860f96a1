* applysigma numerical setup, included by every deck
* gear with trtol 0.15, because the default trtol moved a light-load, long-slew delay by 3 ps,
* and reltol 1e-4, because 1e-3 left a light-load transition of NAND2xp33 1.2% off a 0.02 ps fixed step
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 klu
.options itl1=500 itl4=50
* gmin 1e-11, ten times the default, because FAx1_R at 0.50 V with every input high found no
* operating point; rshunt=1e15 also found it but made one INVx8_L transient take 92 s instead of 0.6 s
.options gmin=1e-11
