.subckt regulator vset vreg vdd vss

* bias
Rbias vdd vbn {40k*rscale}
Nbias vbn vbn vss vss nmos_lvt nfin=4 l=42n  $ 10 uA reference
Cw_vbn vbn vss {cwire}

* ota
Ntail tail vbn vss vss nmos_lvt nfin=80 l=42n  $ 20x mirror for a 200 uA tail
Nin1 diode vreg tail vss nmos_slvt nfin=80 l=21n  $ slvt and wide to keep the tail saturated at vset 0.35 V
Nin2 gate vset tail vss nmos_slvt nfin=80 l=21n  $ matched to nin1
Nld1 diode diode vdd vdd pmos_slvt nfin=64 l=21n  $ low vsg leaves drain room for the pair at vset 0.6 V
Nld2 gate diode vdd vdd pmos_slvt nfin=64 l=21n  $ matched to nld1
* the shunt sets the pole at the pass gate, and it returns to the diode so that no offset
* is added at balance
Rshunt gate diode {10k*rscale}
Cw_tail tail vss {cwire}
Cw_diode diode vss {cwire}
Cw_gate gate vss {cwire}

* pass device and decoupling
Npass vreg gate vdd vdd pmos_slvt nfin=1600 l=21n  $ 2 mA at 0.1 V dropout with the gate above 0.45 V
* 200 pF needs about 10000 um2 of thin-oxide mos capacitor
Cdec vreg vss {200p*cscale}

* bleed
* the pass device only sources, so the rail falls at the load's rate after a code step down;
* 0.47 mA here with the ring's 0.2 mA lets it fall 3 mV/ns
Rbleed vreg vss {1k*rscale}

.ends regulator
