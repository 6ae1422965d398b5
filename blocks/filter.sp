.subckt filter in middle out vss

* the diode's 1/gm at ctrl, 0.4 to 0.7 kohm, adds to rsecond and is counted in the second time constant.
* rsecond is kept small because its load on cfirst pushes the two poles apart.
* the dac's switched units enter at middle, so rsecond and csecond filter their steps.
Cfirst in vss {600f*cfactor} $ limits ripple at in
Rfirst in middle {12.5k*rfactor} $ first time constant 7.5 ns
Csecond middle vss {6.1p*cfactor} $ second time constant 7.6 ns with the diode
Rsecond middle out {750*rfactor} $ small, keeps poles close and the units' drop near 30 mv

cin in vss {cwire}
cmiddle middle vss {cwire}
cout out vss {cwire}
.ends
