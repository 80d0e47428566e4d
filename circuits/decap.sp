.subckt decap vdd vss

* damped supply decoupling
* 80 pF resonates with the 1 nH package lead near 560 MHz, and 3.9 ohm is near sqrt(L/C), which damps it
* the bare 20 pF takes the edge currents of the output buffer, which the damping resistor would turn into supply noise
* MOS capacitors at 10 fF/um2: 2000 um2 bare and 8000 um2 damped, 10000 um2 in all
Cbare vdd vss {20p*cscale}
Cdec vdd mid {80p*cscale}
Rdamp mid vss {3.9*rscale}

* wire loads
Cw_mid mid vss {cwire}
.ends
