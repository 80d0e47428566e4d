.subckt refbuf ref_in ref vdd vss
Nin_p ref_n ref_in vdd vdd pmos_lvt nfin=2 l=21n
Nin_n ref_n ref_in vss vss nmos_lvt nfin=2 l=21n
Nout_p ref ref_n vdd vdd pmos_lvt nfin=4 l=21n  $ gate inputs and the logic clock
Nout_n ref ref_n vss vss nmos_lvt nfin=4 l=21n
Cw_ref_n ref_n vss {cwire}
.ends
