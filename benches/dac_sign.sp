dac polarity and the major carry

vsupply vdd 0 {vdd}
rlow low 0 100
rhigh high vdd 100

* codes 0, 511, 512 and 1023
xzero low low low low low low low low low low vset0 vdd 0 dac
xbelow high high high high high high high high high low vset511 vdd 0 dac
xabove low low low low low low low low low high vset512 vdd 0 dac
xfull high high high high high high high high high high vset1023 vdd 0 dac

* the reference followers need a start near their levels
.nodeset v(xzero.vh)={0.6*vdd/0.7} v(xzero.vl)={0.35*vdd/0.7}
.nodeset v(xbelow.vh)={0.6*vdd/0.7} v(xbelow.vl)={0.35*vdd/0.7}
.nodeset v(xabove.vh)={0.6*vdd/0.7} v(xabove.vl)={0.35*vdd/0.7}
.nodeset v(xfull.vh)={0.6*vdd/0.7} v(xfull.vl)={0.35*vdd/0.7}
.option reltol=1e-5 vntol=1e-8

.control
op
let span_mv = (v(vset1023) - v(vset0)) * 1000
let carry_step_lsb = (v(vset512) - v(vset511)) / ((v(vset1023) - v(vset0)) / 1023)
print span_mv carry_step_lsb
.endc
.end
