regulator supply ripple, 10 mV at 100 MHz on vdd, dac at code 767 and the ring running

* code 767 is the top of the locked window, so the pass device has its least drain voltage
* the ring runs in band 8 and drives the output buffer, which loads the rail as in the loop
vsupply vdd 0 sin({vdd} 10m 100meg)
rlow low 0 100
rhigh high vdd 100
xdac high high high high high high high high low high vset vdd 0 dac
xregulator vset vreg vdd 0 regulator
xring low low low high osc vreg 0 ring
xoutbuf osc clk_out clk_div 0 vreg vdd 0 outbuf
cout clk_out 0 20f
cdivider clk_div 0 2f

* the dac references need a start near their levels, and the ring a kick
.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}
.ic v(osc)=0
.option method=trap

* 50 steps a cycle of the ring up to 4 GHz
.control
tran 1p 70n 0 5p
let final_time = time[length(time) - 1]
print final_time

* 100 MHz content over five ripple periods from 20 ns, clear of the start
let window = 50n
let phase = 2 * pi * 100e6 * time
let vreg_sin = v(vreg) * sin(phase)
let vreg_cos = v(vreg) * cos(phase)
let vset_sin = v(vset) * sin(phase)
let vset_cos = v(vset) * cos(phase)
let vdd_sin = v(vdd) * sin(phase)
let vdd_cos = v(vdd) * cos(phase)
meas tran vreg_a integ vreg_sin from=20n to=70n
meas tran vreg_b integ vreg_cos from=20n to=70n
meas tran vset_a integ vset_sin from=20n to=70n
meas tran vset_b integ vset_cos from=20n to=70n
meas tran vdd_a integ vdd_sin from=20n to=70n
meas tran vdd_b integ vdd_cos from=20n to=70n
meas tran vreg_mean avg v(vreg) from=20n to=70n
let ripple_vreg_mv = 2 / window * sqrt(vreg_a^2 + vreg_b^2) * 1000
let ripple_vset_mv = 2 / window * sqrt(vset_a^2 + vset_b^2) * 1000
let ripple_vdd_mv = 2 / window * sqrt(vdd_a^2 + vdd_b^2) * 1000
print ripple_vreg_mv ripple_vset_mv ripple_vdd_mv vreg_mean
quit
.endc
.end
