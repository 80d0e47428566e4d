.param gate_delay=10p gate_reset=30p gate_strobe=80p gate_edge=10p

* swap is not used, because the stand-in ref and div paths are identical and have no mismatch to alternate
.subckt gro_gate ref div swap en en_n strobe sign vdd vss
aslice [ref div] [ref_d div_d] slicer
ahigh high pullup

* start and stop flops with delayed reset
aref_ff high ref_d NULL clear ref_q NULL start_ff
adiv_ff high div_d NULL clear div_q NULL start_ff
aclear [ref_q div_q] clear reset_and
aopen [ref_q div_q] en_q open_xor

* ref came first when ref_q is already set as div_q rises
aorder ref_q div_q NULL NULL order_q NULL order_ff

* strobe follows the fall of en and clears when the next gate opens
aen_n en_q en_q_n inverter
astrobe high en_q_n NULL en_q strobe_q NULL strobe_ff
asign order_q strobe_q NULL NULL sign_q NULL order_ff

adrive [en_q strobe_q sign_q] [en strobe sign] drive
een_n en_n vdd en vss -1

.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pullup d_pullup load=0
.model start_ff d_dff clk_delay={gate_delay/2} set_delay=1p reset_delay=1p rise_delay={gate_delay/2}
+ fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model order_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0
.model strobe_ff d_dff clk_delay={gate_strobe-2p} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model reset_and d_and rise_delay={gate_reset} fall_delay=1p input_load=0
.model open_xor d_xor rise_delay=1p fall_delay=1p input_load=0
.model inverter d_inverter rise_delay=1p fall_delay=1p input_load=0
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={gate_edge} t_fall={gate_edge}
.ends
