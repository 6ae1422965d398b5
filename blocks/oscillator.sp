.subckt oscillator vdd vss ctrl band0 band1 band2 band3 band4 phase1 phase2 phase3

* control mirror
Ndiode ctrl ctrl vss vss nmos_lvt l=40n nfin=48 $ 200 uA near 0.36 v, 1/gm under 500 ohm
Nmirror pgate ctrl vss vss nmos_lvt l=40n nfin=24 $ half the diode, 100 uA
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=24 $ pmos reference at 100 uA
cpgate pgate vss {cwire}

* band switches
* a low band bit turns its switch on through the local inverter and adds the capacitor, so frequency
* rises with the band code. an off plate rides the phase around vdd, held there through its resistor
* to the band line, which is at 0 v whenever the switch is on, so neither state draws current.
Nbandn0 bandlow0 band0 vss vss nmos_lvt l=20n nfin=2 $ local inverter
Nbandp0 bandlow0 band0 vdd vdd pmos_lvt l=20n nfin=4 $ local inverter
cbandlow0 bandlow0 vss {cwire}
Nbandn1 bandlow1 band1 vss vss nmos_lvt l=20n nfin=2 $ local inverter
Nbandp1 bandlow1 band1 vdd vdd pmos_lvt l=20n nfin=4 $ local inverter
cbandlow1 bandlow1 vss {cwire}
Nbandn2 bandlow2 band2 vss vss nmos_lvt l=20n nfin=2 $ local inverter
Nbandp2 bandlow2 band2 vdd vdd pmos_lvt l=20n nfin=4 $ local inverter
cbandlow2 bandlow2 vss {cwire}
Nbandn3 bandlow3 band3 vss vss nmos_lvt l=20n nfin=2 $ local inverter
Nbandp3 bandlow3 band3 vdd vdd pmos_lvt l=20n nfin=4 $ local inverter
cbandlow3 bandlow3 vss {cwire}
Nbandn4 bandlow4 band4 vss vss nmos_lvt l=20n nfin=2 $ local inverter
Nbandp4 bandlow4 band4 vdd vdd pmos_lvt l=20n nfin=4 $ local inverter
cbandlow4 bandlow4 vss {cwire}

* stage 1
Npstarve1 top1 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv1 phase1 phase3 top1 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv1 phase1 phase3 foot1 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve1 foot1 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed1 phase1 vss {16f*cfactor} $ sets the top band with the devices' 9 ff
cphase1 phase1 vss {cwire}
ctop1 top1 vss {cwire}
cfoot1 foot1 vss {cwire}
Cband1_0 phase1 plate1_0 {1.8f*cfactor} $ 1x band unit
Nswitch1_0 plate1_0 bandlow0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold1_0 plate1_0 band0 {320k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate1_0 plate1_0 vss {cwire}
Cband1_1 phase1 plate1_1 {3.6f*cfactor} $ 2x band unit
Nswitch1_1 plate1_1 bandlow1 vss vss nmos_lvt l=20n nfin=8 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold1_1 plate1_1 band1 {160k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate1_1 plate1_1 vss {cwire}
Cband1_2 phase1 plate1_2 {7.2f*cfactor} $ 4x band unit
Nswitch1_2 plate1_2 bandlow2 vss vss nmos_lvt l=20n nfin=16 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold1_2 plate1_2 band2 {80k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate1_2 plate1_2 vss {cwire}
Cband1_3 phase1 plate1_3 {14.4f*cfactor} $ 8x band unit
Nswitch1_3 plate1_3 bandlow3 vss vss nmos_lvt l=20n nfin=32 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold1_3 plate1_3 band3 {40k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate1_3 plate1_3 vss {cwire}
Cband1_4 phase1 plate1_4 {28.8f*cfactor} $ 16x band unit
Nswitch1_4 plate1_4 bandlow4 vss vss nmos_lvt l=20n nfin=64 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold1_4 plate1_4 band4 {20k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate1_4 plate1_4 vss {cwire}

* stage 2
Npstarve2 top2 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv2 phase2 phase1 top2 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv2 phase2 phase1 foot2 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve2 foot2 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed2 phase2 vss {16f*cfactor} $ sets the top band with the devices' 9 ff
cphase2 phase2 vss {cwire}
ctop2 top2 vss {cwire}
cfoot2 foot2 vss {cwire}
Cband2_0 phase2 plate2_0 {1.8f*cfactor} $ 1x band unit
Nswitch2_0 plate2_0 bandlow0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold2_0 plate2_0 band0 {320k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate2_0 plate2_0 vss {cwire}
Cband2_1 phase2 plate2_1 {3.6f*cfactor} $ 2x band unit
Nswitch2_1 plate2_1 bandlow1 vss vss nmos_lvt l=20n nfin=8 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold2_1 plate2_1 band1 {160k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate2_1 plate2_1 vss {cwire}
Cband2_2 phase2 plate2_2 {7.2f*cfactor} $ 4x band unit
Nswitch2_2 plate2_2 bandlow2 vss vss nmos_lvt l=20n nfin=16 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold2_2 plate2_2 band2 {80k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate2_2 plate2_2 vss {cwire}
Cband2_3 phase2 plate2_3 {14.4f*cfactor} $ 8x band unit
Nswitch2_3 plate2_3 bandlow3 vss vss nmos_lvt l=20n nfin=32 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold2_3 plate2_3 band3 {40k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate2_3 plate2_3 vss {cwire}
Cband2_4 phase2 plate2_4 {28.8f*cfactor} $ 16x band unit
Nswitch2_4 plate2_4 bandlow4 vss vss nmos_lvt l=20n nfin=64 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold2_4 plate2_4 band4 {20k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate2_4 plate2_4 vss {cwire}

* stage 3
Npstarve3 top3 pgate vdd vdd pmos_lvt l=40n nfin=192 $ 8x pmos reference, 800 uA
Npinv3 phase3 phase2 top3 vdd pmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nninv3 phase3 phase2 foot3 vss nmos_slvt l=20n nfin=96 $ strong, so starving sets delay
Nnstarve3 foot3 ctrl vss vss nmos_lvt l=40n nfin=192 $ 4x diode, 800 uA
Cfixed3 phase3 vss {16f*cfactor} $ sets the top band with the devices' 9 ff
cphase3 phase3 vss {cwire}
ctop3 top3 vss {cwire}
cfoot3 foot3 vss {cwire}
Cband3_0 phase3 plate3_0 {1.8f*cfactor} $ 1x band unit
Nswitch3_0 plate3_0 bandlow0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold3_0 plate3_0 band0 {320k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate3_0 plate3_0 vss {cwire}
Cband3_1 phase3 plate3_1 {3.6f*cfactor} $ 2x band unit
Nswitch3_1 plate3_1 bandlow1 vss vss nmos_lvt l=20n nfin=8 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold3_1 plate3_1 band1 {160k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate3_1 plate3_1 vss {cwire}
Cband3_2 phase3 plate3_2 {7.2f*cfactor} $ 4x band unit
Nswitch3_2 plate3_2 bandlow2 vss vss nmos_lvt l=20n nfin=16 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold3_2 plate3_2 band2 {80k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate3_2 plate3_2 vss {cwire}
Cband3_3 phase3 plate3_3 {14.4f*cfactor} $ 8x band unit
Nswitch3_3 plate3_3 bandlow3 vss vss nmos_lvt l=20n nfin=32 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold3_3 plate3_3 band3 {40k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate3_3 plate3_3 vss {cwire}
Cband3_4 phase3 plate3_4 {28.8f*cfactor} $ 16x band unit
Nswitch3_4 plate3_4 bandlow4 vss vss nmos_lvt l=20n nfin=64 $ 4 fins a unit, ron x cband 2.4 ps at tt, 4 ps at ss
Rhold3_4 plate3_4 band4 {20k*rfactor} $ holds an off plate at vdd, 0.6 ns with its capacitor
cplate3_4 plate3_4 vss {cwire}

.ends
