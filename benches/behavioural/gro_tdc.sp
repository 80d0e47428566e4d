.param gro_step=25p gro_edge=10p

.subckt gro_tdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd vss

* phase in raw steps, held while en is low
Bgro vss phase I = min(max(v(en,vss)/v(vdd,vss), 0), 1)
Cgro phase vss {gro_step}
Rgro phase vss 1e15

* code modulo 224, stage state and cycle count
Bcode code vss V = floor(v(phase)) - 224*floor((floor(v(phase))+0.5)/224)
Bstate state vss V = v(code) - 14*floor((v(code)+0.5)/14)
* the counter steps as p0 rises, so states 1 to 13 carry the next count
Bcount count vss V = floor((v(code)+0.5)/14) + (v(state) > 0.5 ? 1 : 0)

* ring0 is stage 0 before the sense flops, as in the transistor ring
Bp0 ring0 vss V = (v(state) > 0.5 && v(state) < 7.5) ? 1 : 0
Bp1 p1_a vss V = (v(state) > 1.5 && v(state) < 8.5) ? 0 : 1
Bp2 p2_a vss V = (v(state) > 2.5 && v(state) < 9.5) ? 1 : 0
Bp3 p3_a vss V = (v(state) > 3.5 && v(state) < 10.5) ? 0 : 1
Bp4 p4_a vss V = (v(state) > 4.5 && v(state) < 11.5) ? 1 : 0
Bp5 p5_a vss V = (v(state) > 5.5 && v(state) < 12.5) ? 0 : 1
Bp6 p6_a vss V = (v(state) > 6.5 && v(state) < 13.5) ? 1 : 0
Bc0 c0_a vss V = floor((v(count)+0.5)/1) - 2*floor((v(count)+0.5)/2)
Bc1 c1_a vss V = floor((v(count)+0.5)/2) - 2*floor((v(count)+0.5)/4)
Bc2 c2_a vss V = floor((v(count)+0.5)/4) - 2*floor((v(count)+0.5)/8)
Bc3 c3_a vss V = floor((v(count)+0.5)/8) - 2*floor((v(count)+0.5)/16)

* sense flops on strobe
aword [ring0 p1_a p2_a p3_a p4_a p5_a p6_a c0_a c1_a c2_a c3_a]
+ [p0_d p1_d p2_d p3_d p4_d p5_d p6_d c0_d c1_d c2_d c3_d] slicer
aclock [strobe] [strobe_d] strobe_slicer
ap0 p0_d strobe_d NULL NULL p0_q NULL sense_ff
ap1 p1_d strobe_d NULL NULL p1_q NULL sense_ff
ap2 p2_d strobe_d NULL NULL p2_q NULL sense_ff
ap3 p3_d strobe_d NULL NULL p3_q NULL sense_ff
ap4 p4_d strobe_d NULL NULL p4_q NULL sense_ff
ap5 p5_d strobe_d NULL NULL p5_q NULL sense_ff
ap6 p6_d strobe_d NULL NULL p6_q NULL sense_ff
ac0 c0_d strobe_d NULL NULL c0_q NULL sense_ff
ac1 c1_d strobe_d NULL NULL c1_q NULL sense_ff
ac2 c2_d strobe_d NULL NULL c2_q NULL sense_ff
ac3 c3_d strobe_d NULL NULL c3_q NULL sense_ff
adrive [p0_q p1_q p2_q p3_q p4_q p5_q p6_q c0_q c1_q c2_q c3_q]
+ [p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3] drive

.model slicer adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model strobe_slicer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sense_ff d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={gro_edge} t_fall={gro_edge}
.ends
