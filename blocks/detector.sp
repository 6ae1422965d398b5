.subckt detector vdd vss ref fb q qb

* reference edge pulse
Nrefdelay1p refdelay1 ref vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay1n refdelay1 ref vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay2p refdelay2 refdelay1 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay2n refdelay2 refdelay1 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay3p refdelay3 refdelay2 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay3n refdelay3 refdelay2 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay4p refdelay4 refdelay3 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay4n refdelay4 refdelay3 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay5p refdelay5 refdelay4 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nrefdelay5n refdelay5 refdelay4 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nsetbp1 setb ref vdd vdd pmos_lvt l=20n nfin=2 $ drives latch input
Nsetbp2 setb refdelay5 vdd vdd pmos_lvt l=20n nfin=2 $ drives latch input
Nsetbn1 setb ref setstack vss nmos_lvt l=20n nfin=2 $ edge on top, fast fall
Nsetbn2 setstack refdelay5 vss vss nmos_lvt l=20n nfin=2 $ matches top device

* feedback edge pulse
Nfbdelay1p fbdelay1 fb vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay1n fbdelay1 fb vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay2p fbdelay2 fbdelay1 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay2n fbdelay2 fbdelay1 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay3p fbdelay3 fbdelay2 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay3n fbdelay3 fbdelay2 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay4p fbdelay4 fbdelay3 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay4n fbdelay4 fbdelay3 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay5p fbdelay5 fbdelay4 vdd vdd pmos_slvt l=54n nfin=1 $ long gate sets width
Nfbdelay5n fbdelay5 fbdelay4 vss vss nmos_slvt l=54n nfin=1 $ long gate sets width
Nresetbp1 resetb fb vdd vdd pmos_lvt l=20n nfin=2 $ drives latch input
Nresetbp2 resetb fbdelay5 vdd vdd pmos_lvt l=20n nfin=2 $ drives latch input
Nresetbn1 resetb fb resetstack vss nmos_lvt l=20n nfin=2 $ edge on top, fast fall
Nresetbn2 resetstack fbdelay5 vss vss nmos_lvt l=20n nfin=2 $ matches top device

* cross-coupled nand latch
Nqp1 q setb vdd vdd pmos_lvt l=20n nfin=2 $ set pull-up
Nqp2 q qb vdd vdd pmos_lvt l=20n nfin=2 $ hold pull-up
Nqn1 q qb qstack vss nmos_lvt l=20n nfin=2 $ reset edge on top
Nqn2 qstack setb vss vss nmos_lvt l=20n nfin=2 $ matches top device
Nqbp1 qb resetb vdd vdd pmos_lvt l=20n nfin=2 $ reset pull-up
Nqbp2 qb q vdd vdd pmos_lvt l=20n nfin=2 $ hold pull-up
Nqbn1 qb q qbstack vss nmos_lvt l=20n nfin=2 $ set edge on top
Nqbn2 qbstack resetb vss vss nmos_lvt l=20n nfin=2 $ matches top device

* wire load
crefdelay1 refdelay1 vss {cwire}
crefdelay2 refdelay2 vss {cwire}
crefdelay3 refdelay3 vss {cwire}
crefdelay4 refdelay4 vss {cwire}
crefdelay5 refdelay5 vss {cwire}
csetb setb vss {cwire}
csetstack setstack vss {cwire}
cfbdelay1 fbdelay1 vss {cwire}
cfbdelay2 fbdelay2 vss {cwire}
cfbdelay3 fbdelay3 vss {cwire}
cfbdelay4 fbdelay4 vss {cwire}
cfbdelay5 fbdelay5 vss {cwire}
cresetb resetb vss {cwire}
cresetstack resetstack vss {cwire}
cqstack qstack vss {cwire}
cqbstack qbstack vss {cwire}
cq q vss {cwire}
cqb qb vss {cwire}
.ends
