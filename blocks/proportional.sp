.subckt proportional vdd vss q qb enable trim0 trim1 trim2 trim3 trim4 trim5 dacgate out

* binary groups of trim units, each a copy of a dac coarse unit on the dac's trimmed sink gate
Ntrim0unit1 group0 dacgate trim0source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim0unit1 trim0source1 vss {562.5k*rfactor}
Ntrim0switch sum trim0 group0 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim1unit1 group1 dacgate trim1source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim1unit1 trim1source1 vss {562.5k*rfactor}
Ntrim1unit2 group1 dacgate trim1source2 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim1unit2 trim1source2 vss {562.5k*rfactor}
Ntrim1switch sum trim1 group1 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim2unit1 group2 dacgate trim2source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim2unit1 trim2source1 vss {562.5k*rfactor}
Ntrim2unit2 group2 dacgate trim2source2 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim2unit2 trim2source2 vss {562.5k*rfactor}
Ntrim2unit3 group2 dacgate trim2source3 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim2unit3 trim2source3 vss {562.5k*rfactor}
Ntrim2unit4 group2 dacgate trim2source4 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim2unit4 trim2source4 vss {562.5k*rfactor}
Ntrim2switch sum trim2 group2 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim3unit1 group3 dacgate trim3source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit1 trim3source1 vss {562.5k*rfactor}
Ntrim3unit2 group3 dacgate trim3source2 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit2 trim3source2 vss {562.5k*rfactor}
Ntrim3unit3 group3 dacgate trim3source3 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit3 trim3source3 vss {562.5k*rfactor}
Ntrim3unit4 group3 dacgate trim3source4 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit4 trim3source4 vss {562.5k*rfactor}
Ntrim3unit5 group3 dacgate trim3source5 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit5 trim3source5 vss {562.5k*rfactor}
Ntrim3unit6 group3 dacgate trim3source6 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit6 trim3source6 vss {562.5k*rfactor}
Ntrim3unit7 group3 dacgate trim3source7 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit7 trim3source7 vss {562.5k*rfactor}
Ntrim3unit8 group3 dacgate trim3source8 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim3unit8 trim3source8 vss {562.5k*rfactor}
Ntrim3switch sum trim3 group3 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim4unit1 group4 dacgate trim4source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit1 trim4source1 vss {562.5k*rfactor}
Ntrim4unit2 group4 dacgate trim4source2 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit2 trim4source2 vss {562.5k*rfactor}
Ntrim4unit3 group4 dacgate trim4source3 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit3 trim4source3 vss {562.5k*rfactor}
Ntrim4unit4 group4 dacgate trim4source4 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit4 trim4source4 vss {562.5k*rfactor}
Ntrim4unit5 group4 dacgate trim4source5 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit5 trim4source5 vss {562.5k*rfactor}
Ntrim4unit6 group4 dacgate trim4source6 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit6 trim4source6 vss {562.5k*rfactor}
Ntrim4unit7 group4 dacgate trim4source7 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit7 trim4source7 vss {562.5k*rfactor}
Ntrim4unit8 group4 dacgate trim4source8 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit8 trim4source8 vss {562.5k*rfactor}
Ntrim4unit9 group4 dacgate trim4source9 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit9 trim4source9 vss {562.5k*rfactor}
Ntrim4unit10 group4 dacgate trim4source10 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit10 trim4source10 vss {562.5k*rfactor}
Ntrim4unit11 group4 dacgate trim4source11 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit11 trim4source11 vss {562.5k*rfactor}
Ntrim4unit12 group4 dacgate trim4source12 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit12 trim4source12 vss {562.5k*rfactor}
Ntrim4unit13 group4 dacgate trim4source13 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit13 trim4source13 vss {562.5k*rfactor}
Ntrim4unit14 group4 dacgate trim4source14 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit14 trim4source14 vss {562.5k*rfactor}
Ntrim4unit15 group4 dacgate trim4source15 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit15 trim4source15 vss {562.5k*rfactor}
Ntrim4unit16 group4 dacgate trim4source16 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim4unit16 trim4source16 vss {562.5k*rfactor}
Ntrim4switch sum trim4 group4 vss nmos_lvt l=20n nfin=2 $ sized to group current
Ntrim5unit1 group5 dacgate trim5source1 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit1 trim5source1 vss {562.5k*rfactor}
Ntrim5unit2 group5 dacgate trim5source2 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit2 trim5source2 vss {562.5k*rfactor}
Ntrim5unit3 group5 dacgate trim5source3 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit3 trim5source3 vss {562.5k*rfactor}
Ntrim5unit4 group5 dacgate trim5source4 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit4 trim5source4 vss {562.5k*rfactor}
Ntrim5unit5 group5 dacgate trim5source5 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit5 trim5source5 vss {562.5k*rfactor}
Ntrim5unit6 group5 dacgate trim5source6 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit6 trim5source6 vss {562.5k*rfactor}
Ntrim5unit7 group5 dacgate trim5source7 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit7 trim5source7 vss {562.5k*rfactor}
Ntrim5unit8 group5 dacgate trim5source8 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit8 trim5source8 vss {562.5k*rfactor}
Ntrim5unit9 group5 dacgate trim5source9 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit9 trim5source9 vss {562.5k*rfactor}
Ntrim5unit10 group5 dacgate trim5source10 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit10 trim5source10 vss {562.5k*rfactor}
Ntrim5unit11 group5 dacgate trim5source11 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit11 trim5source11 vss {562.5k*rfactor}
Ntrim5unit12 group5 dacgate trim5source12 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit12 trim5source12 vss {562.5k*rfactor}
Ntrim5unit13 group5 dacgate trim5source13 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit13 trim5source13 vss {562.5k*rfactor}
Ntrim5unit14 group5 dacgate trim5source14 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit14 trim5source14 vss {562.5k*rfactor}
Ntrim5unit15 group5 dacgate trim5source15 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit15 trim5source15 vss {562.5k*rfactor}
Ntrim5unit16 group5 dacgate trim5source16 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit16 trim5source16 vss {562.5k*rfactor}
Ntrim5unit17 group5 dacgate trim5source17 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit17 trim5source17 vss {562.5k*rfactor}
Ntrim5unit18 group5 dacgate trim5source18 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit18 trim5source18 vss {562.5k*rfactor}
Ntrim5unit19 group5 dacgate trim5source19 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit19 trim5source19 vss {562.5k*rfactor}
Ntrim5unit20 group5 dacgate trim5source20 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit20 trim5source20 vss {562.5k*rfactor}
Ntrim5unit21 group5 dacgate trim5source21 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit21 trim5source21 vss {562.5k*rfactor}
Ntrim5unit22 group5 dacgate trim5source22 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit22 trim5source22 vss {562.5k*rfactor}
Ntrim5unit23 group5 dacgate trim5source23 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit23 trim5source23 vss {562.5k*rfactor}
Ntrim5unit24 group5 dacgate trim5source24 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit24 trim5source24 vss {562.5k*rfactor}
Ntrim5unit25 group5 dacgate trim5source25 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit25 trim5source25 vss {562.5k*rfactor}
Ntrim5unit26 group5 dacgate trim5source26 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit26 trim5source26 vss {562.5k*rfactor}
Ntrim5unit27 group5 dacgate trim5source27 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit27 trim5source27 vss {562.5k*rfactor}
Ntrim5unit28 group5 dacgate trim5source28 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit28 trim5source28 vss {562.5k*rfactor}
Ntrim5unit29 group5 dacgate trim5source29 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit29 trim5source29 vss {562.5k*rfactor}
Ntrim5unit30 group5 dacgate trim5source30 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit30 trim5source30 vss {562.5k*rfactor}
Ntrim5unit31 group5 dacgate trim5source31 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit31 trim5source31 vss {562.5k*rfactor}
Ntrim5unit32 group5 dacgate trim5source32 vss nmos_lvt l=100n nfin=16 $ as a dac coarse unit
Rtrim5unit32 trim5source32 vss {562.5k*rfactor}
Ntrim5switch sum trim5 group5 vss nmos_lvt l=20n nfin=4 $ sized to group current
Nenable mirror enable sum vss nmos_lvt l=20n nfin=4 $ carries up to 40 ua

* output mirrors
Nmirror1 mirror mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nmirror2 mirror mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nmirror3 mirror mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nmirror4 mirror mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nsource1 source mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nsource2 source mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nsource3 source mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nsource4 source mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Ncopy1 sinkgate mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Ncopy2 sinkgate mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Ncopy3 sinkgate mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Ncopy4 sinkgate mirror vdd vdd pmos_lvt l=200n nfin=8 $ quarter of ip, long for a mirror gain within 2%
Nsinkdiode1 sinkgate sinkgate vss vss nmos_lvt l=200n nfin=2 $ half of ip, long for a mirror gain within 2%
Nsinkdiode2 sinkgate sinkgate vss vss nmos_lvt l=200n nfin=2 $ half of ip, long for a mirror gain within 2%
Nsink1 sink sinkgate vss vss nmos_lvt l=200n nfin=2 $ half of ip, long for a mirror gain within 2%
Nsink2 sink sinkgate vss vss nmos_lvt l=200n nfin=2 $ half of ip, long for a mirror gain within 2%

* steering switches
Nupout out qb source vdd pmos_lvt l=20n nfin=8 $ low drop at 40 ua
Nupdump vss q source vdd pmos_lvt l=20n nfin=8 $ matches nupout
Ndownout out qb sink vss nmos_lvt l=20n nfin=4 $ low drop at 40 ua
Ndowndump vdd q sink vss nmos_lvt l=20n nfin=4 $ matches ndownout

cgroup0 group0 vss {cwire}
cgroup1 group1 vss {cwire}
cgroup2 group2 vss {cwire}
cgroup3 group3 vss {cwire}
cgroup4 group4 vss {cwire}
cgroup5 group5 vss {cwire}
csum sum vss {cwire}
cmirror mirror vss {cwire}
csinkgate sinkgate vss {cwire}
csource source vss {cwire}
csink sink vss {cwire}
cout out vss {cwire}
ctrim0source1 trim0source1 vss {cwire}
ctrim1source1 trim1source1 vss {cwire}
ctrim1source2 trim1source2 vss {cwire}
ctrim2source1 trim2source1 vss {cwire}
ctrim2source2 trim2source2 vss {cwire}
ctrim2source3 trim2source3 vss {cwire}
ctrim2source4 trim2source4 vss {cwire}
ctrim3source1 trim3source1 vss {cwire}
ctrim3source2 trim3source2 vss {cwire}
ctrim3source3 trim3source3 vss {cwire}
ctrim3source4 trim3source4 vss {cwire}
ctrim3source5 trim3source5 vss {cwire}
ctrim3source6 trim3source6 vss {cwire}
ctrim3source7 trim3source7 vss {cwire}
ctrim3source8 trim3source8 vss {cwire}
ctrim4source1 trim4source1 vss {cwire}
ctrim4source2 trim4source2 vss {cwire}
ctrim4source3 trim4source3 vss {cwire}
ctrim4source4 trim4source4 vss {cwire}
ctrim4source5 trim4source5 vss {cwire}
ctrim4source6 trim4source6 vss {cwire}
ctrim4source7 trim4source7 vss {cwire}
ctrim4source8 trim4source8 vss {cwire}
ctrim4source9 trim4source9 vss {cwire}
ctrim4source10 trim4source10 vss {cwire}
ctrim4source11 trim4source11 vss {cwire}
ctrim4source12 trim4source12 vss {cwire}
ctrim4source13 trim4source13 vss {cwire}
ctrim4source14 trim4source14 vss {cwire}
ctrim4source15 trim4source15 vss {cwire}
ctrim4source16 trim4source16 vss {cwire}
ctrim5source1 trim5source1 vss {cwire}
ctrim5source2 trim5source2 vss {cwire}
ctrim5source3 trim5source3 vss {cwire}
ctrim5source4 trim5source4 vss {cwire}
ctrim5source5 trim5source5 vss {cwire}
ctrim5source6 trim5source6 vss {cwire}
ctrim5source7 trim5source7 vss {cwire}
ctrim5source8 trim5source8 vss {cwire}
ctrim5source9 trim5source9 vss {cwire}
ctrim5source10 trim5source10 vss {cwire}
ctrim5source11 trim5source11 vss {cwire}
ctrim5source12 trim5source12 vss {cwire}
ctrim5source13 trim5source13 vss {cwire}
ctrim5source14 trim5source14 vss {cwire}
ctrim5source15 trim5source15 vss {cwire}
ctrim5source16 trim5source16 vss {cwire}
ctrim5source17 trim5source17 vss {cwire}
ctrim5source18 trim5source18 vss {cwire}
ctrim5source19 trim5source19 vss {cwire}
ctrim5source20 trim5source20 vss {cwire}
ctrim5source21 trim5source21 vss {cwire}
ctrim5source22 trim5source22 vss {cwire}
ctrim5source23 trim5source23 vss {cwire}
ctrim5source24 trim5source24 vss {cwire}
ctrim5source25 trim5source25 vss {cwire}
ctrim5source26 trim5source26 vss {cwire}
ctrim5source27 trim5source27 vss {cwire}
ctrim5source28 trim5source28 vss {cwire}
ctrim5source29 trim5source29 vss {cwire}
ctrim5source30 trim5source30 vss {cwire}
ctrim5source31 trim5source31 vss {cwire}
ctrim5source32 trim5source32 vss {cwire}
.ends
