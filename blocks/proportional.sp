.subckt proportional vdd vss q qb enable trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias out

* trim unit bias
Ntrimfeed trimgate pbias vdd vdd pmos_lvt l=100n nfin=2 $ bias unit, 10 ua
Ntrimdiode1 trimgate trimgate vss vss nmos_lvt l=100n nfin=8 $ 8 unit fins
Ntrimdiode2 trimgate trimgate vss vss nmos_lvt l=100n nfin=8 $ 8 unit fins

* binary groups of trim units
Ntrim0unit1 group0 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim0switch sum trim0 group0 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim1unit1 group1 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim1unit2 group1 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim1switch sum trim1 group1 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim2unit1 group2 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim2unit2 group2 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim2unit3 group2 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim2unit4 group2 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim2switch sum trim2 group2 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim3unit1 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit2 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit3 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit4 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit5 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit6 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit7 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3unit8 group3 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim3switch sum trim3 group3 vss nmos_lvt l=20n nfin=1 $ sized to group current
Ntrim4unit1 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit2 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit3 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit4 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit5 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit6 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit7 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit8 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit9 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit10 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit11 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit12 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit13 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit14 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit15 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4unit16 group4 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim4switch sum trim4 group4 vss nmos_lvt l=20n nfin=2 $ sized to group current
Ntrim5unit1 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit2 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit3 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit4 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit5 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit6 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit7 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit8 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit9 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit10 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit11 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit12 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit13 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit14 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit15 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit16 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit17 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit18 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit19 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit20 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit21 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit22 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit23 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit24 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit25 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit26 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit27 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit28 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit29 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit30 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit31 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5unit32 group5 trimgate vss vss nmos_lvt l=100n nfin=1 $ one unit, 0.63 ua
Ntrim5switch sum trim5 group5 vss nmos_lvt l=20n nfin=4 $ sized to group current
Nenable mirror enable sum vss nmos_lvt l=20n nfin=4 $ carries up to 40 ua

* output mirrors
Nmirror1 mirror mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nmirror2 mirror mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nmirror3 mirror mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nmirror4 mirror mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nsource1 source mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nsource2 source mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nsource3 source mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nsource4 source mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Ncopy1 sinkgate mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Ncopy2 sinkgate mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Ncopy3 sinkgate mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Ncopy4 sinkgate mirror vdd vdd pmos_lvt l=40n nfin=8 $ quarter of ip
Nsinkdiode1 sinkgate sinkgate vss vss nmos_lvt l=100n nfin=2 $ half of ip
Nsinkdiode2 sinkgate sinkgate vss vss nmos_lvt l=100n nfin=2 $ half of ip
Nsink1 sink sinkgate vss vss nmos_lvt l=100n nfin=2 $ half of ip
Nsink2 sink sinkgate vss vss nmos_lvt l=100n nfin=2 $ half of ip

* steering switches
Nupout out qb source vdd pmos_lvt l=20n nfin=8 $ low drop at 40 ua
Nupdump vss q source vdd pmos_lvt l=20n nfin=8 $ matches nupout
Ndownout out qb sink vss nmos_lvt l=20n nfin=4 $ low drop at 40 ua
Ndowndump vdd q sink vss nmos_lvt l=20n nfin=4 $ matches ndownout

ctrimgate trimgate vss {cwire}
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
.ends
