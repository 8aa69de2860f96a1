* applysigma numerical setup, included by every deck
* gear with trtol 0.15, because the default trtol moved a light-load, long-slew delay by 3 ps,
* and reltol 1e-4, because 1e-3 left a light-load transition of NAND2xp33 1.2% off a 0.02 ps fixed step
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 klu
.options itl1=500 itl4=50
* gmin at its default 1e-12: 1e-11 made the SN rise transition of FAx1_R at 0.70 V with A and B
* high up to 13% long; the benches' .nodeset on the outputs finds the operating points that needed it
