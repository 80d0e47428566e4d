.subckt outbuf osc clk_out clk_div restart vreg vdd vss

* squarer on the ring rail
* two stages keep the osc-to-clk_out path even with a single inverter on vdd, and the rail carries none of the supply ripple
Nn1 sq1 osc vss vss nmos_slvt nfin=8 l=21n  $ loads osc far less than a 72-fin ring stage
Np1 sq1 osc vreg vreg pmos_slvt nfin=8 l=21n

* second stage, held low in restart
Nn0 sq sq1 vss vss nmos_slvt nfin=12 l=21n  $ drives the 16 fF coupling capacitor
Nr0 sq restart vss vss nmos_slvt nfin=2 l=21n  $ holds sq low while the series pmos is off
Np0 sq sq1 sqp vreg pmos_slvt nfin=24 l=21n  $ twice the nmos, series pair
Nr1 sqp restart vreg vreg pmos_slvt nfin=24 l=21n  $ gate at 0 V when running, so vdd ripple never reaches its drive

* ac-coupled restorer
* rf biases x at the trip point of the vdd inverter, with a time constant near 1 ns against the 10 ns ripple period
Cc sq x {16f*cscale}
Rf x bias {50k*rscale}
Nbias_n bias run y vss nmos_slvt nfin=1 l=21n  $ bias gate opens in restart, a few kohm against 50 kohm
Nbias_p bias restart y vdd pmos_slvt nfin=1 l=21n  $ passes the high half of y alike
Nn2 y x vss vss nmos_slvt nfin=28 l=21n  $ drives both drivers directly, fanout near three
Np2 y x vdd vdd pmos_slvt nfin=28 l=21n

* park at restart
* sq is held low and x pulled to vdd with the bias loop open, so a stopped ring leaves every stage at a rail
* and clk_div high
Nrun_n run restart vss vss nmos_lvt nfin=1 l=21n  $ static input
Nrun_p run restart vdd vdd pmos_lvt nfin=1 l=21n  $ static input
Npark x run vdd vdd pmos_slvt nfin=2 l=21n  $ no fight, sq is static in restart

* fabric driver
Nn4 clk_out y vss vss nmos_slvt nfin=72 l=21n  $ 20 fF load, a short rising edge that the supply moves little
Np4 clk_out y vdd vdd pmos_slvt nfin=72 l=21n

* divider driver
Nn5 clk_div y vss vss nmos_slvt nfin=6 l=21n  $ 3 fF tspc clock
Np5 clk_div y vdd vdd pmos_slvt nfin=6 l=21n

* wire loads
Cw_sq1 sq1 vss {cwire}
Cw_sqp sqp vss {cwire}
Cw_sq sq vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_bias bias vss {cwire}
Cw_run run vss {cwire}
.ends
