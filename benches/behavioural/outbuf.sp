.param outbuf_delay=20p outbuf_edge=15p

.subckt outbuf osc clk_out clk_div restart vreg vdd vss
* parked high while restart is asserted
Bsense sense vss V = v(restart,vss) > 0.5*vdd ? 1 : v(osc,vss) - 0.5*v(vreg,vss)
aslice [sense] [sense_d] slicer
abuf sense_d clk_q delay
adrive [clk_q clk_q] [clk_out clk_div] drive

.model slicer adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model delay d_buffer rise_delay={outbuf_delay-1p-outbuf_edge/2} fall_delay={outbuf_delay-1p-outbuf_edge/2}
+ input_load=0
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={outbuf_edge} t_fall={outbuf_edge}
.ends
