.subckt oscillator vdd vss ctrl band0 band1 band2 band3 band4 phase1 phase2 phase3

* control mirror
Ndiode ctrl ctrl vss vss nmos_lvt l=40n nfin=48 $ 200 uA near 0.36 v, 1/gm under 500 ohm
Nmirror pgate ctrl vss vss nmos_lvt l=40n nfin=24 $ half the diode, 100 uA
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=24 $ pmos reference at 100 uA
cpgate pgate vss {cwire}

* a low band bit turns its pmos switch on and adds the capacitor, so frequency
* rises with the band code

* stage 1
Npstarve1 top1 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv1 phase1 phase3 top1 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv1 phase1 phase3 foot1 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve1 foot1 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed1 phase1 vss {24f*cfactor} $ sets the top band
cphase1 phase1 vss {cwire}
ctop1 top1 vss {cwire}
cfoot1 foot1 vss {cwire}
Cband1_0 phase1 plate1_0 {3.1f*cfactor} $ 1x band unit
Nswitch1_0 plate1_0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins a unit
cplate1_0 plate1_0 vss {cwire}
Cband1_1 phase1 plate1_1 {6.2f*cfactor} $ 2x band unit
Nswitch1_1 plate1_1 band1 vdd vdd pmos_lvt l=20n nfin=4 $ 2 fins a unit
cplate1_1 plate1_1 vss {cwire}
Cband1_2 phase1 plate1_2 {12.4f*cfactor} $ 4x band unit
Nswitch1_2 plate1_2 band2 vdd vdd pmos_lvt l=20n nfin=8 $ 2 fins a unit
cplate1_2 plate1_2 vss {cwire}
Cband1_3 phase1 plate1_3 {24.8f*cfactor} $ 8x band unit
Nswitch1_3 plate1_3 band3 vdd vdd pmos_lvt l=20n nfin=16 $ 2 fins a unit
cplate1_3 plate1_3 vss {cwire}
Cband1_4 phase1 plate1_4 {49.6f*cfactor} $ 16x band unit
Nswitch1_4 plate1_4 band4 vdd vdd pmos_lvt l=20n nfin=32 $ 2 fins a unit
cplate1_4 plate1_4 vss {cwire}

* stage 2
Npstarve2 top2 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv2 phase2 phase1 top2 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv2 phase2 phase1 foot2 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve2 foot2 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed2 phase2 vss {24f*cfactor} $ sets the top band
cphase2 phase2 vss {cwire}
ctop2 top2 vss {cwire}
cfoot2 foot2 vss {cwire}
Cband2_0 phase2 plate2_0 {3.1f*cfactor} $ 1x band unit
Nswitch2_0 plate2_0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins a unit
cplate2_0 plate2_0 vss {cwire}
Cband2_1 phase2 plate2_1 {6.2f*cfactor} $ 2x band unit
Nswitch2_1 plate2_1 band1 vdd vdd pmos_lvt l=20n nfin=4 $ 2 fins a unit
cplate2_1 plate2_1 vss {cwire}
Cband2_2 phase2 plate2_2 {12.4f*cfactor} $ 4x band unit
Nswitch2_2 plate2_2 band2 vdd vdd pmos_lvt l=20n nfin=8 $ 2 fins a unit
cplate2_2 plate2_2 vss {cwire}
Cband2_3 phase2 plate2_3 {24.8f*cfactor} $ 8x band unit
Nswitch2_3 plate2_3 band3 vdd vdd pmos_lvt l=20n nfin=16 $ 2 fins a unit
cplate2_3 plate2_3 vss {cwire}
Cband2_4 phase2 plate2_4 {49.6f*cfactor} $ 16x band unit
Nswitch2_4 plate2_4 band4 vdd vdd pmos_lvt l=20n nfin=32 $ 2 fins a unit
cplate2_4 plate2_4 vss {cwire}

* stage 3
Npstarve3 top3 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv3 phase3 phase2 top3 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv3 phase3 phase2 foot3 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve3 foot3 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed3 phase3 vss {24f*cfactor} $ sets the top band
cphase3 phase3 vss {cwire}
ctop3 top3 vss {cwire}
cfoot3 foot3 vss {cwire}
Cband3_0 phase3 plate3_0 {3.1f*cfactor} $ 1x band unit
Nswitch3_0 plate3_0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins a unit
cplate3_0 plate3_0 vss {cwire}
Cband3_1 phase3 plate3_1 {6.2f*cfactor} $ 2x band unit
Nswitch3_1 plate3_1 band1 vdd vdd pmos_lvt l=20n nfin=4 $ 2 fins a unit
cplate3_1 plate3_1 vss {cwire}
Cband3_2 phase3 plate3_2 {12.4f*cfactor} $ 4x band unit
Nswitch3_2 plate3_2 band2 vdd vdd pmos_lvt l=20n nfin=8 $ 2 fins a unit
cplate3_2 plate3_2 vss {cwire}
Cband3_3 phase3 plate3_3 {24.8f*cfactor} $ 8x band unit
Nswitch3_3 plate3_3 band3 vdd vdd pmos_lvt l=20n nfin=16 $ 2 fins a unit
cplate3_3 plate3_3 vss {cwire}
Cband3_4 phase3 plate3_4 {49.6f*cfactor} $ 16x band unit
Nswitch3_4 plate3_4 band4 vdd vdd pmos_lvt l=20n nfin=32 $ 2 fins a unit
cplate3_4 plate3_4 vss {cwire}

.ends
