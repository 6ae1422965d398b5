.subckt buffer vdd vss in out

Nfirstp middle in vdd vdd pmos_lvt l=20n nfin=6 $ light load on the ring
Nfirstn middle in vss vss nmos_lvt l=20n nfin=6 $ light load on the ring
cmiddle middle vss {cwire}

Nlastp out middle vdd vdd pmos_lvt l=20n nfin=24 $ 4x, full swing into 20 ff
Nlastn out middle vss vss nmos_lvt l=20n nfin=24 $ 4x, full swing into 20 ff
cout out vss {cwire}

.ends
