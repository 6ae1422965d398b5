.subckt prescaler vdd vss clk out outb

* clock squaring
Nclockp clock clk vdd vdd pmos_lvt l=20n nfin=4 $ light load on the ring
Nclockn clock clk vss vss nmos_lvt l=20n nfin=4 $ light load on the ring

* tspc flop, its inverted output fed back
Nfirstp first state vdd vdd pmos_lvt l=20n nfin=4 $ pull-up pair, speed
Nfirstc sample clock first vdd pmos_lvt l=20n nfin=4 $ pull-up pair, speed
Nfirstn sample state vss vss nmos_lvt l=20n nfin=2 $ single pull-down
Nsecondc precharge clock vdd vdd pmos_lvt l=20n nfin=4 $ precharge, speed
Nseconds precharge sample second vss nmos_lvt l=20n nfin=4 $ evaluate pair, speed
Nsecondn second clock vss vss nmos_lvt l=20n nfin=4 $ evaluate pair, speed
Nthirdp state precharge vdd vdd pmos_lvt l=20n nfin=4 $ output stage, speed
Nthirdc state clock third vss nmos_lvt l=20n nfin=4 $ output pull-down pair
Nthirdn third precharge vss vss nmos_lvt l=20n nfin=4 $ output pull-down pair
cclock clock vss {cwire}
cfirst first vss {cwire}
csample sample vss {cwire}
cprecharge precharge vss {cwire}
csecond second vss {cwire}
cstate state vss {cwire}
cthird third vss {cwire}

* output drivers
Noutbp outb state vdd vdd pmos_lvt l=20n nfin=2 $ small load on the flop
Noutbn outb state vss vss nmos_lvt l=20n nfin=2 $ small load on the flop
Noutp out outb vdd vdd pmos_lvt l=20n nfin=4 $ drives the divider clock
Noutn out outb vss vss nmos_lvt l=20n nfin=4 $ drives the divider clock
coutb outb vss {cwire}
cout out vss {cwire}

.ends
