regulator rail after a 96-code step down and back up, ring running

* codes 767 and 671 differ in bits 5 and 6, which fall at 20 ns and rise again at 80 ns
* the rail falls at the rate that the ring and the sink draw from the decoupling capacitor
vsupply vdd 0 {vdd}
rlow low 0 100
rhigh high vdd 100
vstep step 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 80n 0 80.02n {vdd})
rstep step stepped 100
xdac high high high high high stepped stepped high low high vset vdd 0 dac
xregulator vset vreg vdd 0 regulator
xring low low low high osc vreg 0 ring
xoutbuf osc clk_out clk_div 0 vreg vdd 0 outbuf
cout clk_out 0 20f
cdivider clk_div 0 2f

.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}
.ic v(osc)=0
.option method=trap

* 50 steps a cycle of the ring up to 4 GHz
.control
tran 1p 140n 0 5p
let final_time = time[length(time) - 1]
print final_time

meas tran rail_high avg v(vreg) from=12n to=20n
meas tran rail_low avg v(vreg) from=72n to=80n
meas tran rail_back avg v(vreg) from=132n to=140n
let fall_level = rail_high - 0.9 * (rail_high - rail_low)
let rise_level = rail_low + 0.9 * (rail_back - rail_low)
meas tran fall_at when v(vreg)=$&fall_level fall=1 td=20n
meas tran rise_at when v(vreg)=$&rise_level rise=1 td=80n
let step_mv = (rail_high - rail_low) * 1000
let fall90_ns = (fall_at - 20n) * 1e9
let rise90_ns = (rise_at - 80n) * 1e9
print step_mv fall90_ns rise90_ns
quit
.endc
.end
