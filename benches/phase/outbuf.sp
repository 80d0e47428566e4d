* clk_out is a sine of the ring's phase 3% short of the rails, parked high while restart is asserted,
* and clk_div passes the phase on to the divider stand-in
.subckt outbuf osc clk_out clk_div restart vreg vdd vss
Bpark park vss V = 0.5*(1+tanh(40*(v(restart,vss)/vdd-0.5)))
Bout clk_out vss V = vdd*(v(park,vss) + (1-v(park,vss))*(0.5+0.47*sin(2*pi*v(osc,vss))))
Bdiv clk_div vss V = v(osc,vss)
.ends
