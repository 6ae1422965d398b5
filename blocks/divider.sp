.subckt divider vdd vss clk ring m0 m1 m2 fb mid
* falling-edge clock and odd select
Nclockinvp clkn clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, clock edge
Nclockinvn clkn clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins, clock edge
Nselectinvp m0n m0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, light load
Nselectinvn m0n m0 vss vss nmos_lvt l=20n nfin=1 $ minimum, light load

* half-period counter, each flop holds the complement of its state
* count runs from 3 - 2 m2 - m1 to 6 (7 in the long half for odd m)
Ncount0_1 count0_s1 count0d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount0_2 count0_x clk count0_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount0_3 count0_x count0d vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Ncount0_4 count0_y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Ncount0_5 count0_y count0_x count0_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount0_6 count0_s2 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount0_7 count0n count0_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Ncount0_8 count0n count0_y count0_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount0_9 count0_s3 clk vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount1_1 count1_s1 count1d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount1_2 count1_x clk count1_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount1_3 count1_x count1d vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Ncount1_4 count1_y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Ncount1_5 count1_y count1_x count1_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount1_6 count1_s2 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount1_7 count1n count1_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Ncount1_8 count1n count1_y count1_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount1_9 count1_s3 clk vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount2_1 count2_s1 count2d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount2_2 count2_x clk count2_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncount2_3 count2_x count2d vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Ncount2_4 count2_y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Ncount2_5 count2_y count2_x count2_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount2_6 count2_s2 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncount2_7 count2n count2_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Ncount2_8 count2n count2_y count2_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount2_9 count2_s3 clk vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nphase_1 phase_s1 phased vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nphase_2 phase_x clk phase_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nphase_3 phase_x phased vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Nphase_4 phase_y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Nphase_5 phase_y phase_x phase_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nphase_6 phase_s2 clk vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nphase_7 phasen phase_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nphase_8 phasen phase_y phase_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nphase_9 phase_s3 clk vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncount0invp count0 count0n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, light load
Ncount0invn count0 count0n vss vss nmos_lvt l=20n nfin=1 $ minimum, light load
Ncount1invp count1 count1n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, light load
Ncount1invn count1 count1n vss vss nmos_lvt l=20n nfin=1 $ minimum, light load
Nphaseinvp phase phasen vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, carries fb and even mid to the catch
Nphaseinvn phase phasen vss vss nmos_lvt l=20n nfin=2 $ 2 fins, carries fb and even mid to the catch

* long half for odd m
Nextend1 extendn m0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum nand
Nextend2 extendn phasen vdd vdd pmos_lvt l=20n nfin=1 $ minimum nand
Nextend3 extendn m0 extend_s vss nmos_lvt l=20n nfin=1 $ minimum nand
Nextend4 extend_s phasen vss vss nmos_lvt l=20n nfin=1 $ minimum nand
Nextendinvp extend extendn vdd vdd pmos_lvt l=20n nfin=1 $ minimum, light load
Nextendinvn extend extendn vss vss nmos_lvt l=20n nfin=1 $ minimum, light load

* terminal count
Nwrap1 wrap count2n vss vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Nwrap2 wrap count1n vss vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Nwrap3 wrap count0n wrap_s vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Nwrap4 wrap_s extend vss vss nmos_lvt l=20n nfin=1 $ minimum pull-down
Nwrap5 wrap_up1 count2n vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, three in series
Nwrap6 wrap_up2 count1n wrap_up1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, three in series
Nwrap7 wrap count0n wrap_up2 vdd pmos_lvt l=20n nfin=2 $ 2 fins, three in series
Nwrap8 wrap extend wrap_up2 vdd pmos_lvt l=20n nfin=2 $ 2 fins, three in series
Nwrapinvp wrapn wrap vdd vdd pmos_lvt l=20n nfin=1 $ minimum, light load
Nwrapinvn wrapn wrap vss vss nmos_lvt l=20n nfin=1 $ minimum, light load

* next state, load at the terminal count, else count up
Nload0_1 load0_up m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nload0_2 count0d wrapn load0_up vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nload0_3 count0d wrap load0_down vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nload0_4 load0_down m1 vss vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep0_1 step0_up count0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep0_2 count0d wrap step0_up vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep0_3 count0d wrapn step0_down vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep0_4 step0_down count0 vss vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nxnor1n count1x count0 count1 vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nxnor1p count1x count0n count1 vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nxnor2n count1x count0n count1n vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nxnor2p count1x count0 count1n vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nload1_1 load1_up m2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nload1_2 count1d wrapn load1_up vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nload1_3 count1d wrap load1_down vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nload1_4 load1_down m2 vss vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep1_1 step1_up count1x vdd vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep1_2 count1d wrap step1_up vdd pmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep1_3 count1d wrapn step1_down vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nstep1_4 step1_down count1x vss vss nmos_lvt l=20n nfin=1 $ minimum mux branch
Nnext1 count2d wrap vss vss nmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext2 count2d count2n count2_s vss nmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext3 count2_s count1n vss vss nmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext4 count2_s count0n vss vss nmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext5 count2_up1 wrap vdd vdd pmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext6 count2d count2n count2_up1 vdd pmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext7 count2_up2 count1n count2_up1 vdd pmos_lvt l=20n nfin=1 $ minimum complex gate
Nnext8 count2d count0n count2_up2 vdd pmos_lvt l=20n nfin=1 $ minimum complex gate
Ntoggle1n phased wrap phasen vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Ntoggle1p phased wrapn phasen vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Ntoggle2n phased wrapn phase vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Ntoggle2p phased wrap phase vdd pmos_lvt l=20n nfin=1 $ minimum pass gate

* phase copied on the falling edge, half a prescaler cycle later
Nlate_1 late_s1 phasen vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nlate_2 late_x clkn late_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nlate_3 late_x phasen vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Nlate_4 late_y clkn vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Nlate_5 late_y late_x late_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nlate_6 late_s2 clkn vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nlate_7 late late_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nlate_8 late late_y late_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nlate_9 late_s3 clkn vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip

* retiming inputs, odd m takes mid from the late copy, which two gates hold back to
* reach the catch with fb; it is a faster path than phase through the fb inverter
Nlateinv1p laten late vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Nlateinv1n laten late vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Nlateinv2p lated laten vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives a pass gate
Nlateinv2n lated laten vss vss nmos_lvt l=20n nfin=1 $ minimum, drives a pass gate
Nfbsourcep fbd phase vdd vdd pmos_lvt l=20n nfin=1 $ minimum, matches pass gate
Nfbsourcen fbd phase vss vss nmos_lvt l=20n nfin=1 $ minimum, matches pass gate
Nmidoddn midd m0 lated vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmidoddp midd m0n lated vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nmidevenn midd m0n phase vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmidevenp midd m0 phase vdd pmos_lvt l=20n nfin=1 $ minimum pass gate

* the prescaler's data reach this ring phase about 50 to 65 ps after its falling edge, so
* the ring clock is delayed by eight gates to centre the catch between falling edges up to
* 11.5 ghz; the data cross on the delayed falling edge and are retimed half a period later
Nringinvp ringn ring vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, light load on the ring
Nringinvn ringn ring vss vss nmos_lvt l=20n nfin=2 $ 2 fins, light load on the ring
Ndelay1p ringd1 ringn vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay1n ringd1 ringn vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay2p ringd2 ringd1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay2n ringd2 ringd1 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay3p ringd3 ringd2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay3n ringd3 ringd2 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay4p ringd4 ringd3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay4n ringd4 ringd3 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay5p ringd5 ringd4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay5n ringd5 ringd4 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay6p ringd6 ringd5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay6n ringd6 ringd5 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay stage
Ndelay7p ringd7 ringd6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, drives the clock driver
Ndelay7n ringd7 ringd6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, drives the clock driver
Ncatchclockp catchclock ringd7 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, two flop clocks and the next driver
Ncatchclockn catchclock ringd7 vss vss nmos_lvt l=20n nfin=4 $ 4 fins, two flop clocks and the next driver
Nretimeclockp retimeclock catchclock vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins, two flop clocks
Nretimeclockn retimeclock catchclock vss vss nmos_lvt l=20n nfin=4 $ 4 fins, two flop clocks
Ncatchfb_1 catchfb_s1 fbd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncatchfb_2 catchfb_x catchclock catchfb_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncatchfb_3 catchfb_x fbd vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Ncatchfb_4 catchfb_y catchclock vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Ncatchfb_5 catchfb_y catchfb_x catchfb_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncatchfb_6 catchfb_s2 catchclock vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncatchfb_7 fbc catchfb_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Ncatchfb_8 fbc catchfb_y catchfb_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncatchfb_9 catchfb_s3 catchclock vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncatchmid_1 catchmid_s1 midd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncatchmid_2 catchmid_x catchclock catchmid_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Ncatchmid_3 catchmid_x midd vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Ncatchmid_4 catchmid_y catchclock vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Ncatchmid_5 catchmid_y catchmid_x catchmid_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncatchmid_6 catchmid_s2 catchclock vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Ncatchmid_7 midc catchmid_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Ncatchmid_8 midc catchmid_y catchmid_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Ncatchmid_9 catchmid_s3 catchclock vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip

* both flops sample on the same delayed ring edge, so mid follows fb by exactly m ring periods
Nretimefb_1 retimefb_s1 fbc vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nretimefb_2 retimefb_x retimeclock retimefb_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nretimefb_3 retimefb_x fbc vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Nretimefb_4 retimefb_y retimeclock vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Nretimefb_5 retimefb_y retimefb_x retimefb_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nretimefb_6 retimefb_s2 retimeclock vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nretimefb_7 fbq retimefb_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nretimefb_8 fbq retimefb_y retimefb_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nretimefb_9 retimefb_s3 retimeclock vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nretimemid_1 retimemid_s1 midc vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nretimemid_2 retimemid_x retimeclock retimemid_s1 vdd pmos_lvt l=20n nfin=2 $ 2 fins, series pair
Nretimemid_3 retimemid_x midc vss vss nmos_lvt l=20n nfin=2 $ matches input pair
Nretimemid_4 retimemid_y retimeclock vdd vdd pmos_lvt l=20n nfin=2 $ precharge in half cycle
Nretimemid_5 retimemid_y retimemid_x retimemid_s2 vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nretimemid_6 retimemid_s2 retimeclock vss vss nmos_lvt l=20n nfin=2 $ fast evaluate
Nretimemid_7 midq retimemid_y vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nretimemid_8 midq retimemid_y retimemid_s3 vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nretimemid_9 retimemid_s3 retimeclock vss vss nmos_lvt l=20n nfin=1 $ 1 fin, limits dip
Nfboutp fb fbq vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, drives pulse generator
Nfboutn fb fbq vss vss nmos_lvt l=20n nfin=2 $ 2 fins, drives pulse generator
Nmidoutp mid midq vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, drives pulse generator
Nmidoutn mid midq vss vss nmos_lvt l=20n nfin=2 $ 2 fins, drives pulse generator

* wire load
cclkn clkn vss {cwire}
cm0n m0n vss {cwire}
ccount0_x count0_x vss {cwire}
ccount0_y count0_y vss {cwire}
ccount0_s1 count0_s1 vss {cwire}
ccount0_s2 count0_s2 vss {cwire}
ccount0_s3 count0_s3 vss {cwire}
ccount0n count0n vss {cwire}
ccount1_x count1_x vss {cwire}
ccount1_y count1_y vss {cwire}
ccount1_s1 count1_s1 vss {cwire}
ccount1_s2 count1_s2 vss {cwire}
ccount1_s3 count1_s3 vss {cwire}
ccount1n count1n vss {cwire}
ccount2_x count2_x vss {cwire}
ccount2_y count2_y vss {cwire}
ccount2_s1 count2_s1 vss {cwire}
ccount2_s2 count2_s2 vss {cwire}
ccount2_s3 count2_s3 vss {cwire}
ccount2n count2n vss {cwire}
cphase_x phase_x vss {cwire}
cphase_y phase_y vss {cwire}
cphase_s1 phase_s1 vss {cwire}
cphase_s2 phase_s2 vss {cwire}
cphase_s3 phase_s3 vss {cwire}
cphasen phasen vss {cwire}
ccount0 count0 vss {cwire}
ccount1 count1 vss {cwire}
cphase phase vss {cwire}
cextendn extendn vss {cwire}
cextend_s extend_s vss {cwire}
cextend extend vss {cwire}
cwrap wrap vss {cwire}
cwrap_s wrap_s vss {cwire}
cwrap_up1 wrap_up1 vss {cwire}
cwrap_up2 wrap_up2 vss {cwire}
cwrapn wrapn vss {cwire}
cload0_up load0_up vss {cwire}
cload0_down load0_down vss {cwire}
ccount0d count0d vss {cwire}
cstep0_up step0_up vss {cwire}
cstep0_down step0_down vss {cwire}
ccount1x count1x vss {cwire}
cload1_up load1_up vss {cwire}
cload1_down load1_down vss {cwire}
ccount1d count1d vss {cwire}
cstep1_up step1_up vss {cwire}
cstep1_down step1_down vss {cwire}
ccount2d count2d vss {cwire}
ccount2_s count2_s vss {cwire}
ccount2_up1 count2_up1 vss {cwire}
ccount2_up2 count2_up2 vss {cwire}
cphased phased vss {cwire}
clate_x late_x vss {cwire}
clate_y late_y vss {cwire}
clate_s1 late_s1 vss {cwire}
clate_s2 late_s2 vss {cwire}
clate_s3 late_s3 vss {cwire}
clate late vss {cwire}
claten laten vss {cwire}
clated lated vss {cwire}
cfbd fbd vss {cwire}
cmidd midd vss {cwire}
cringn ringn vss {cwire}
cringd1 ringd1 vss {cwire}
cringd2 ringd2 vss {cwire}
cringd3 ringd3 vss {cwire}
cringd4 ringd4 vss {cwire}
cringd5 ringd5 vss {cwire}
cringd6 ringd6 vss {cwire}
cringd7 ringd7 vss {cwire}
ccatchclock catchclock vss {cwire}
cretimeclock retimeclock vss {cwire}
ccatchfb_x catchfb_x vss {cwire}
ccatchfb_y catchfb_y vss {cwire}
ccatchfb_s1 catchfb_s1 vss {cwire}
ccatchfb_s2 catchfb_s2 vss {cwire}
ccatchfb_s3 catchfb_s3 vss {cwire}
cfbc fbc vss {cwire}
ccatchmid_x catchmid_x vss {cwire}
ccatchmid_y catchmid_y vss {cwire}
ccatchmid_s1 catchmid_s1 vss {cwire}
ccatchmid_s2 catchmid_s2 vss {cwire}
ccatchmid_s3 catchmid_s3 vss {cwire}
cmidc midc vss {cwire}
cretimefb_x retimefb_x vss {cwire}
cretimefb_y retimefb_y vss {cwire}
cretimefb_s1 retimefb_s1 vss {cwire}
cretimefb_s2 retimefb_s2 vss {cwire}
cretimefb_s3 retimefb_s3 vss {cwire}
cfbq fbq vss {cwire}
cretimemid_x retimemid_x vss {cwire}
cretimemid_y retimemid_y vss {cwire}
cretimemid_s1 retimemid_s1 vss {cwire}
cretimemid_s2 retimemid_s2 vss {cwire}
cretimemid_s3 retimemid_s3 vss {cwire}
cmidq midq vss {cwire}
cfb fb vss {cwire}
cmid mid vss {cwire}
.ends
