.subckt regulator vset vreg vdd vss

* bias
* the reference current comes from vdd, so a midpoint capacitor filters it, because a
* tail current that follows supply ripple moves the pass gate against vdd
Rbias1 vdd bmid {20k*rscale}
Cbias bmid vss {5p*cscale}
Rbias2 bmid vbn {20k*rscale}
Nbias vbn vbn vss vss nmos_lvt nfin=4 l=42n  $ 10 uA reference
Cw_bmid bmid vss {cwire}
Cw_vbn vbn vss {cwire}

* ota
Ntail tail vbn vss vss nmos_lvt nfin=160 l=42n  $ 40x mirror for a 400 uA tail, gm for 3.8 nV/rtHz at ss_hot
Nin1 diode vreg tail vss nmos_lvt nfin=320 l=21n  $ lvt puts the tail low, so pair and load keep drain room at a 0.565 V rail
Nin2 gate vset tail vss nmos_lvt nfin=320 l=21n  $ matched to nin1
Nld1 diode diode vdd vdd pmos_slvt nfin=256 l=21n  $ low vsg leaves drain room for the pair
Nld2 gate diode vdd vdd pmos_slvt nfin=256 l=21n  $ matched to nld1
* the shunt sets the gain and the pole at the pass gate, and it returns to the diode so
* that no offset is added at balance
Rshunt gate diode {10k*rscale}
Cw_tail tail vss {cwire}
Cw_diode diode vss {cwire}
Cw_gate gate vss {cwire}

* pass device and decoupling
Npass vreg gate vdd vdd pmos_slvt nfin=800 l=42n  $ twice min length halves the drain conductance that carries supply ripple
* 50 pF needs about 5000 um2 of thin-oxide mos capacitor
Cdec vreg vss {50p*cscale}

* bleed
* the pass device only sources, so the rail falls at the rate of the ring and this sink
* after a code step down (about 5 mV/ns at tt)
Nbleed vreg vbn vss vss nmos_lvt nfin=28 l=42n  $ 7x mirror, 55 to 95 uA over corners
.ends regulator
