.subckt bias vdd vss nbias pbias

* beta multiplier
Nreference nbias nbias vss vss nmos_lvt l=40n nfin=2 $ unit diode, sets nbias
Nmultiplier1 pbias nbias tail vss nmos_lvt l=40n nfin=2 $ one of four, sets ratio
Nmultiplier2 pbias nbias tail vss nmos_lvt l=40n nfin=2 $ one of four, sets ratio
Nmultiplier3 pbias nbias tail vss nmos_lvt l=40n nfin=2 $ one of four, sets ratio
Nmultiplier4 pbias nbias tail vss nmos_lvt l=40n nfin=2 $ one of four, sets ratio
Rtail tail vss {7.3k*rfactor} $ sets 10 ua at tt
Nmirror nbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit, feeds diode
Ndiode pbias pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit diode, sets pbias

* start-up
Npullup kick vss vdd vdd pmos_lvt l=1000n nfin=1 $ weak pull-up, 1.5 ua
Nsense kick nbias vss vss nmos_lvt l=40n nfin=4 $ trips near 0.25 v
Nkick pbias kick nbias vss nmos_lvt l=40n nfin=2 $ injects until running

* decoupling
Cdecapn nbias vss {200f*cfactor} $ quiets nbias for the mirrors
Cdecapp pbias vdd {200f*cfactor} $ quiets pbias for the mirrors

cnbias nbias vss {cwire}
cpbias pbias vss {cwire}
ctail tail vss {cwire}
ckick kick vss {cwire}
.ends
