* applysigma numerical setup, included by every deck
* gear with trtol 0.15 because the default trtol moved a light-load, long-slew delay by 3 ps
* rshunt because KLU finds the extracted BUFx4 singular at its operating point;
* 1e12 ohm moves a delay by about 1e-5 of itself
.options method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 klu rshunt=1e12
.options itl1=500 itl4=50
