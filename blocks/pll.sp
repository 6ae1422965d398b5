* onadcclock loop, every analog block as transistors; the integrator is logic outside

.subckt pll vdd vss ref band0 band1 band2 band3 band4 coarse0 coarse1 coarse2 m0 m1 m2 enable trim0 trim1 trim2 trim3 trim4 trim5
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28
+ c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55
+ c56 c57 c58 c59 c60 c61 c62 c63 c64 c65 c66 c67 c68 c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79 c80 c81 c82
+ c83 c84 c85 c86 c87 c88 c89 c90 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ early earlyb fb mid ctrl clk_out

* bias
xbias vdd vss nbias pbias bias

* detector and samplers
xdetector vdd vss ref fb q qb detector
xsampler vdd vss mid q qb early earlyb sampler

* proportional path
xproportional vdd vss q qb enable trim0 trim1 trim2 trim3 trim4 trim5 sinkgate pout proportional
xfilter pout middle ctrl vss filter

* integral path
xdac vdd vss nbias coarse0 coarse1 coarse2
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28
+ c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55
+ c56 c57 c58 c59 c60 c61 c62 c63 c64 c65 c66 c67 c68 c69 c70 c71 c72 c73 c74 c75 c76 c77 c78 c79 c80 c81 c82
+ c83 c84 c85 c86 c87 c88 c89 c90 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ ctrl middle sinkgate dac

* oscillator and dividers
xoscillator vdd vss ctrl band0 band1 band2 band3 band4 phase1 phase2 phase3 oscillator
xprescaler vdd vss phase1 prescaled prescaledb prescaler
xdivider vdd vss prescaled phase2 m0 m1 m2 fb mid divider
xbuffer vdd vss phase3 clk_out buffer

* wire load
cnbias nbias vss {cwire}
cpbias pbias vss {cwire}
cq q vss {cwire}
cqb qb vss {cwire}
cpout pout vss {cwire}
cmiddle middle vss {cwire}
cctrl ctrl vss {cwire}
cphase1 phase1 vss {cwire}
cphase2 phase2 vss {cwire}
cphase3 phase3 vss {cwire}
cprescaled prescaled vss {cwire}
cprescaledb prescaledb vss {cwire}
.ends pll
