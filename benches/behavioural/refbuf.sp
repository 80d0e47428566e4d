.param refbuf_delay=15p refbuf_edge=20p

.subckt refbuf ref_in ref vdd vss
aslice [ref_in] [ref_d] slicer
abuf ref_d ref_q delay
adrive [ref_q] [ref] drive

.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model delay d_buffer rise_delay={refbuf_delay-1p-refbuf_edge/2} fall_delay={refbuf_delay-1p-refbuf_edge/2}
+ input_load=0
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={refbuf_edge} t_fall={refbuf_edge}
.ends
