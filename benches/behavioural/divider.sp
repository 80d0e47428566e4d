.param div_delay=30p div_edge=15p

.subckt divider clk s0 s1 restart div vdd vss
aslice [clk s0 s1 restart] [clk_d s0_d s1_d restart_d] slicer

* johnson counter of 6, 7 or 8 stages gives N = 12, 14 or 16 at half duty
aq0 feed clk_d NULL restart_d q0 NULL count_ff
aq1 q0 clk_d NULL restart_d q1 NULL count_ff
aq2 q1 clk_d NULL restart_d q2 NULL count_ff
aq3 q2 clk_d NULL restart_d q3 NULL count_ff
aq4 q3 clk_d NULL restart_d q4 NULL count_ff
aq5 q4 clk_d NULL restart_d q5 NULL count_ff
aq6 q5 clk_d NULL restart_d q6 NULL count_ff
aq7 q6 clk_d NULL restart_d q7 NULL count_ff

* tap select, s1 s0 = 11 runs as 16
as0_n s0_d s0_n inverter
as1_n s1_d s1_n inverter
atap12 [s1_n s0_n q5] tap12 and3
atap14 [s1_n s0_d q6] tap14 and3
atap16 [s1_d q7] tap16 and2
afeed [tap12 tap14 tap16] feed nor3

adrive [q0] [div] drive

.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model count_ff d_dff clk_delay={div_delay-2p-div_edge/2} set_delay=1p reset_delay=1p rise_delay=1p
+ fall_delay=1p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0
.model inverter d_inverter rise_delay=1p fall_delay=1p input_load=0
.model and2 d_and rise_delay=1p fall_delay=1p input_load=0
.model and3 d_and rise_delay=1p fall_delay=1p input_load=0
.model nor3 d_nor rise_delay=1p fall_delay=1p input_load=0
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={div_edge} t_fall={div_edge}
.ends
