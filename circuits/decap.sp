.subckt decap vdd vss

* damped supply decoupling
* 50 pF resonates with a 1 nH package lead near 710 MHz, and 4.5 ohm is close to sqrt(L/C), which damps it
Cdec vdd mid {50p*cscale}
Rdamp mid vss {4.5*rscale}

* wire loads
Cw_mid mid vss {cwire}
.ends
