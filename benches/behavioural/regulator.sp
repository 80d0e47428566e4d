.param reg_pole=60meg reg_dropout=0.1

.subckt regulator vset vreg vdd vss
Esense sense vss vset vss 1
Rpole sense target {1/(6.2831853*reg_pole*1p)}
Cpole target vss 1p
Bvreg vreg vss V = min(v(target,vss), v(vdd,vss)-reg_dropout)
.ends
