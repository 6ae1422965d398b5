.subckt bias vdd vss nbias pbias

* beta multiplier
Nreference1 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nreference2 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nreference3 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nreference4 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nreference5 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nreference6 nbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit diode, sets nbias
Nfeed1 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed2 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed3 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed4 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed5 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed6 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed7 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed8 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed9 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed10 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed11 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed12 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed13 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed14 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed15 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed16 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed17 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed18 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed19 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed20 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed21 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed22 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed23 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed24 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed25 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed26 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed27 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed28 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed29 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed30 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed31 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed32 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed33 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed34 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed35 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Nfeed36 nbias core vdd vdd pmos_slvt l=200n nfin=4 $ drain held at the core side's by the amplifier
Ncore1 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore2 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore3 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore4 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore5 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore6 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore7 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore8 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore9 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore10 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore11 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore12 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore13 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore14 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore15 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore16 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore17 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore18 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore19 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore20 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore21 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore22 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore23 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Ncore24 sense core vdd vdd pmos_slvt l=200n nfin=4 $ as nfeed, two thirds
Nmultiplier1 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier2 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier3 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier4 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier5 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier6 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier7 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier8 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier9 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier10 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier11 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier12 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier13 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier14 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier15 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier16 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier17 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier18 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier19 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier20 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier21 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier22 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier23 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Nmultiplier24 sense nbias tail vss nmos_lvt l=100n nfin=128 $ 24 units, density 1/384
Rtail tail vss {6.6k*rfactor} $ 9.3 ua a unit at tt

* feed drain equaliser
* the amplifier holds sense at nbias, so the feed and core mirrors see the same drain voltage and their ratio
* no longer moves with vdd. its tail is a fifth of a unit: a unit tail latched the loop at three times the current.
Nampsense mirror sense common vss nmos_lvt l=100n nfin=4 $ input, core side
Nampnbias core nbias common vss nmos_lvt l=100n nfin=4 $ input, feed side; lvt leaves core room at ss
Namptail common nbias vss vss nmos_lvt l=200n nfin=1 $ about 2 ua tail
Namploadmirror mirror mirror vdd vdd pmos_slvt l=200n nfin=4 $ as the core mirror
Namploadcore core mirror vdd vdd pmos_slvt l=200n nfin=4 $ as the core mirror

* pbias from nbias
Ncopy1 pbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit, copies nbias
Ncopy2 pbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit, copies nbias
Ncopy3 pbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit, copies nbias
Ncopy4 pbias nbias vss vss nmos_lvt l=100n nfin=2 $ unit, copies nbias
Npdiode1 pbias pbias vdd vdd pmos_lvt l=100n nfin=2 $ unit diode, sets pbias
Npdiode2 pbias pbias vdd vdd pmos_lvt l=100n nfin=2 $ unit diode, sets pbias
Npdiode3 pbias pbias vdd vdd pmos_lvt l=100n nfin=2 $ unit diode, sets pbias
Npdiode4 pbias pbias vdd vdd pmos_lvt l=100n nfin=2 $ unit diode, sets pbias

* start-up
Npullup kick vss vdd vdd pmos_lvt l=1000n nfin=1 $ weak pull-up
Nsense kick nbias vss vss nmos_lvt l=40n nfin=4 $ trips near threshold
Nkick core kick nbias vss nmos_lvt l=40n nfin=2 $ injects until running

* decoupling
Cdecapn nbias vss {200f*cfactor} $ quiets nbias for the mirrors
Cdecapp pbias vdd {200f*cfactor} $ quiets pbias for the mirrors
Cmiller sense core {100f*cfactor} $ splits the amplifier's and the mirror's poles
Crelease kick vss {10f*cfactor} $ slows the release edge

cnbias nbias vss {cwire}
cmirror mirror vss {cwire}
ccommon common vss {cwire}
cpbias pbias vss {cwire}
ccore core vss {cwire}
csense sense vss {cwire}
ctail tail vss {cwire}
ckick kick vss {cwire}
.ends
