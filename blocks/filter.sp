.subckt filter in out vss

* the diode's 1/gm at ctrl, 0.4 to 0.7 kohm, adds to rsecond and is counted in the second time constant.
* rsecond is kept small because its load on cfirst pushes the two poles apart.
Cfirst in vss {600f*cfactor} $ limits ripple at in
Rfirst in middle {12.5k*rfactor} $ first time constant 7.5 ns
Csecond middle vss {3.8p*cfactor} $ second time constant 7.7 ns
Rsecond middle out {1.5k*rfactor} $ small, keeps poles close

cmiddle middle vss {cwire}
cout out vss {cwire}
.ends
