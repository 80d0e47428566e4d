* two pairs of known fins in a nested subcircuit, for the area report's tests
.param unit=2

.subckt pair a b vss width=1
Nn a b vss vss nmos_lvt nfin={2*width} l=21n
Np a b vss vss pmos_rvt
+ nfin=3 l=42n  $ two gate pitches
Cpair a vss {5f*cscale} ; five femtofarads at cscale = 1
Cw_a a vss {cwire}
.ends pair

.subckt nested a b vss
x1 a b vss pair
x2 b a vss pair width={unit}
Rtop a b {4k*rscale}
.ends
