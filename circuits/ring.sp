.subckt ring b0 b1 b2 b3 osc vreg vss

* inverter stages
* slvt for the most headroom over threshold when cold, 72 fins at twice min length for flicker noise
Nn1 n1 osc s1 vss nmos_slvt nfin=72 l=42n
Np1 n1 osc t1 vreg pmos_slvt nfin=72 l=42n
Nn2 n2 n1 s2 vss nmos_slvt nfin=72 l=42n
Np2 n2 n1 t2 vreg pmos_slvt nfin=72 l=42n
Nn3 osc n2 s3 vss nmos_slvt nfin=72 l=42n
Np3 osc n2 t3 vreg pmos_slvt nfin=72 l=42n

* source degeneration
* 540 ohm carries most of the stage resistance, which holds K/f near 2.2 per volt at 0.47 V
Rs1 s1 vss {540*rscale}
Rs2 s2 vss {540*rscale}
Rs3 s3 vss {540*rscale}
Rt1 t1 vreg {540*rscale}
Rt2 t2 vreg {540*rscale}
Rt3 t3 vreg {540*rscale}

* fixed load
* 6 fF holds band 0 near 4.9 GHz at ss, -40 C and code 767, so the bank is not spent above 4.6 GHz
Cf1 n1 vss {6f*cscale}
Cf2 n2 vss {6f*cscale}
Cf3 osc vss {6f*cscale}

* band banks
* unit 3.0 fF puts band 15 at 2.8 GHz at ff, 125 C and code 256, and gives about 24 ps of period a band step at tt
Ca0 n1 da0 {3.0f*cscale}
Ca1 n1 da1 {6.0f*cscale}
Ca2 n1 da2 {12.0f*cscale}
Ca3 n1 da3 {24.0f*cscale}
Cb0 n2 db0 {3.0f*cscale}
Cb1 n2 db1 {6.0f*cscale}
Cb2 n2 db2 {12.0f*cscale}
Cb3 n2 db3 {24.0f*cscale}
Cc0 osc dc0 {3.0f*cscale}
Cc1 osc dc1 {6.0f*cscale}
Cc2 osc dc2 {12.0f*cscale}
Cc3 osc dc3 {24.0f*cscale}

* band switches
* fins scale with the capacitor so every bit settles alike, min length for low on-resistance
Nsa0 da0 b0 vss vss nmos_lvt nfin=4 l=21n
Nsa1 da1 b1 vss vss nmos_lvt nfin=8 l=21n
Nsa2 da2 b2 vss vss nmos_lvt nfin=16 l=21n
Nsa3 da3 b3 vss vss nmos_lvt nfin=32 l=21n
Nsb0 db0 b0 vss vss nmos_lvt nfin=4 l=21n
Nsb1 db1 b1 vss vss nmos_lvt nfin=8 l=21n
Nsb2 db2 b2 vss vss nmos_lvt nfin=16 l=21n
Nsb3 db3 b3 vss vss nmos_lvt nfin=32 l=21n
Nsc0 dc0 b0 vss vss nmos_lvt nfin=4 l=21n
Nsc1 dc1 b1 vss vss nmos_lvt nfin=8 l=21n
Nsc2 dc2 b2 vss vss nmos_lvt nfin=16 l=21n
Nsc3 dc3 b3 vss vss nmos_lvt nfin=32 l=21n

* wire loads
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_da0 da0 vss {cwire}
Cw_da1 da1 vss {cwire}
Cw_da2 da2 vss {cwire}
Cw_da3 da3 vss {cwire}
Cw_db0 db0 vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_db2 db2 vss {cwire}
Cw_db3 db3 vss {cwire}
Cw_dc0 dc0 vss {cwire}
Cw_dc1 dc1 vss {cwire}
Cw_dc2 dc2 vss {cwire}
Cw_dc3 dc3 vss {cwire}
.ends
