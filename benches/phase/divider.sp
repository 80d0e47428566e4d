.param div_start=0.7 div_sharpness=36

* A sharp edge from a digital bridge into the transistor gate stopped the transient, so div is a
* sine of the divided phase, 3% short of the rails and steepened by tanh to an edge of about 30 ps.
* The clk pin carries the ring's phase in cycles from the outbuf stand-in.
.subckt divider clk s0 s1 restart div vdd vss
* phase at the release of restart, held after it
Breset reset vss V = 0.5*(1+tanh(40*(v(restart,vss)/vdd-0.5)))
Btrack vss held I = 0.1*v(reset,vss)*(v(clk,vss)-v(held,vss))
Cheld held vss 1p
Rheld held vss 1e15
.ic v(held)=0

* div rises div_start cycles after the release and then every N cycles, at half duty
* the ratio is written out, because a node holding it starts from zero under uic
Bturn turn vss V = (v(clk,vss)-v(held,vss)-div_start)/(v(s1,vss) > 0.5*vdd ? 16 : (v(s0,vss) > 0.5*vdd ? 14 : 12))
Bdiv div vss V = vdd*(0.5+0.47*tanh(div_sharpness*sin(2*pi*v(turn,vss)))/tanh(div_sharpness))
.ends
