.subckt outbuf osc clk_out clk_div restart vreg vdd vss

* squarer on the ring rail
* six fins sharpen the edge into the coupling capacitor and still load osc far less than a ring stage
Nn1 sq osc vss vss nmos_slvt nfin=6 l=21n
Np1 sq osc vreg vreg pmos_slvt nfin=6 l=21n

* ac-coupled restorer
* rf biases x at the trip point of the vdd inverter. its 0.4 ns time constant lets that bias follow supply ripple, which keeps the delay steady
Cc sq x {6f*cscale}
Rf x bias {50k*rscale}
Nbias_n bias run y vss nmos_slvt nfin=1 l=21n  $ bias gate opens in restart, a few kohm against 50 kohm
Nbias_p bias restart y vdd pmos_slvt nfin=1 l=21n  $ passes the high half of y alike
Nn2 y x vss vss nmos_slvt nfin=10 l=21n  $ min length for delay, ten fins cut the delay that supply ripple moves
Np2 y x vdd vdd pmos_slvt nfin=10 l=21n

* park at restart
* x is pulled to vss and the bias loop opened, so a stopped ring leaves every stage at a rail
* and clk_div high
Nrun_n run restart vss vss nmos_lvt nfin=1 l=21n  $ static input
Nrun_p run restart vdd vdd pmos_lvt nfin=1 l=21n  $ static input
Npark x restart vss vss nmos_slvt nfin=2 l=21n  $ holds x near 0.14 V against a running ring through cc, 0.6 ps of delay

* predriver
Nn3 z y vss vss nmos_slvt nfin=24 l=21n  $ fanout near two into the drivers
Np3 z y vdd vdd pmos_slvt nfin=24 l=21n

* fabric driver
Nn4 clk_out z vss vss nmos_slvt nfin=48 l=21n  $ 20 fF load
Np4 clk_out z vdd vdd pmos_slvt nfin=48 l=21n

* divider driver
Nn5 clk_div z vss vss nmos_slvt nfin=6 l=21n  $ 3 fF tspc clock
Np5 clk_div z vdd vdd pmos_slvt nfin=6 l=21n

* wire loads
Cw_sq sq vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_bias bias vss {cwire}
Cw_run run vss {cwire}
Cw_z z vss {cwire}
.ends
