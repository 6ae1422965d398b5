.subckt sampler vdd vss clk d db early earlyb

* replica of the detector set pulse
Nclkdelay1p clkdelay1 clk vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay1n clkdelay1 clk vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay2p clkdelay2 clkdelay1 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay2n clkdelay2 clkdelay1 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay3p clkdelay3 clkdelay2 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay3n clkdelay3 clkdelay2 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay4p clkdelay4 clkdelay3 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay4n clkdelay4 clkdelay3 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay5p clkdelay5 clkdelay4 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nclkdelay5n clkdelay5 clkdelay4 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nsetbp1 setb clk vdd vdd pmos_lvt l=20n nfin=2 $ as detector set pulse
Nsetbp2 setb clkdelay5 vdd vdd pmos_lvt l=20n nfin=2 $ as detector set pulse
Nsetbn1 setb clk setstack vss nmos_lvt l=20n nfin=2 $ as detector set pulse
Nsetbn2 setstack clkdelay5 vss vss nmos_lvt l=20n nfin=2 $ as detector set pulse

* replica latch, reset by the decision
* The sense clock stays high until one output has fallen, so a near tie resolves
* instead of being cut off at the end of the set pulse.
Nsamplep1 sample setb vdd vdd pmos_lvt l=20n nfin=2 $ as detector latch
Nsamplep2 sample sampleb vdd vdd pmos_lvt l=20n nfin=2 $ as detector latch
Nsamplen1 sample sampleb samplestack vss nmos_lvt l=20n nfin=2 $ as detector latch
Nsamplen2 samplestack setb vss vss nmos_lvt l=20n nfin=2 $ as detector latch
Nsamplebp1 sampleb release vdd vdd pmos_lvt l=20n nfin=2 $ as detector latch
Nsamplebp2 sampleb sample vdd vdd pmos_lvt l=20n nfin=2 $ as detector latch
Nsamplebn1 sampleb sample samplebstack vss nmos_lvt l=20n nfin=2 $ as detector latch
Nsamplebn2 samplebstack release vss vss nmos_lvt l=20n nfin=2 $ as detector latch

* strongarm sense amplifier
* d and db swing to the rails during the decision and cut off one input device.
* The finish pair to the tail completes regeneration, which the plain circuit left
* stuck halfway with the output latch keeping its old state. It carries no input, so
* it is kept weak: at full strength it outran the input path under offsets and decided
* against a cut-off input.
Ntail tail sample vss vss nmos_lvt l=20n nfin=6 $ wide tail, early aperture
Ninputd draind d tail vss nmos_lvt l=20n nfin=2 $ input pair
Ninputdb draindb db tail vss nmos_lvt l=20n nfin=2 $ input pair
Nregend outd outdb draind vss nmos_lvt l=20n nfin=2 $ regeneration
Nregendb outdb outd draindb vss nmos_lvt l=20n nfin=2 $ regeneration
Nfinishd outd outdb tail vss nmos_lvt l=40n nfin=1 $ long gate, loses to the input path
Nfinishdb outdb outd tail vss nmos_lvt l=40n nfin=1 $ long gate, loses to the input path
Nloadd outd outdb vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nloaddb outdb outd vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nprechargeoutd outd sample vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nprechargeoutdb outdb sample vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nprechargedraind draind sample vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nprechargedraindb draindb sample vdd vdd pmos_lvt l=20n nfin=1 $ precharge

* decision done, release the replica latch
Ndonep1 done outd vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Ndonep2 done outdb vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Ndonen1 done outd donestack vss nmos_lvt l=20n nfin=1 $ small gate
Ndonen2 donestack outdb vss vss nmos_lvt l=20n nfin=1 $ small gate
Nreleasep release done vdd vdd pmos_lvt l=20n nfin=2 $ drives latch input
Nreleasen release done vss vss nmos_lvt l=20n nfin=2 $ drives latch input

* output set-reset latch
Nearlyp1 early outd vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Nearlyp2 early earlyb vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Nearlyn1 early earlyb earlystack vss nmos_lvt l=20n nfin=1 $ small gate
Nearlyn2 earlystack outd vss vss nmos_lvt l=20n nfin=1 $ small gate
Nearlybp1 earlyb outdb vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Nearlybp2 earlyb early vdd vdd pmos_lvt l=20n nfin=1 $ small gate
Nearlybn1 earlyb early earlybstack vss nmos_lvt l=20n nfin=1 $ small gate
Nearlybn2 earlybstack outdb vss vss nmos_lvt l=20n nfin=1 $ small gate

* wire load
cclkdelay1 clkdelay1 vss {cwire}
cclkdelay2 clkdelay2 vss {cwire}
cclkdelay3 clkdelay3 vss {cwire}
cclkdelay4 clkdelay4 vss {cwire}
cclkdelay5 clkdelay5 vss {cwire}
csetb setb vss {cwire}
csetstack setstack vss {cwire}
csample sample vss {cwire}
csampleb sampleb vss {cwire}
csamplestack samplestack vss {cwire}
csamplebstack samplebstack vss {cwire}
ctail tail vss {cwire}
cdraind draind vss {cwire}
cdraindb draindb vss {cwire}
coutd outd vss {cwire}
coutdb outdb vss {cwire}
cdone done vss {cwire}
cdonestack donestack vss {cwire}
crelease release vss {cwire}
cearlystack earlystack vss {cwire}
cearlybstack earlybstack vss {cwire}
cearly early vss {cwire}
cearlyb earlyb vss {cwire}
.ends
