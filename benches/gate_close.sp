gro gate closing just before the falling edge of the logic clock

vsupply vdd 0 {vdd}

* ref and div through a source impedance into the buffers that drive the gate, a primer gate,
* then two gates that div closes 70 and 40 ps before ref falls at the pins
vref ref_source 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0 5n 0 5.03n {vdd} 7n {vdd} 7.03n 0
+ 9n 0 9.03n {vdd} 11n {vdd} 11.03n 0)
rref ref_source ref_in 500
* output capacitance of the source, because trap rings on a bare input node behind the resistor
* and the step collapses there
cdrive_ref ref_in 0 {10f*cscale}
xrefbuf ref_in ref vdd 0 refbuf
vdiv div_source 0 pwl(0 0 1.2n 0 1.23n {vdd} 1.8n {vdd} 1.83n 0 6.93n 0 6.96n {vdd} 7.53n {vdd} 7.56n 0
+ 10.96n 0 10.99n {vdd} 11.56n {vdd} 11.59n 0)
rdiv div_source div_in 500
cdrive_div div_in 0 {10f*cscale}
xdivbuf div_in div vdd 0 refbuf
cclock ref 0 {3.4f*cscale}
cw_ref ref 0 {cwire}
cw_div div 0 {cwire}

* swap toggles 100 ps after every reference edge, as the logic drives it
vswap swap_source 0 pulse(0 {vdd} 1.1n 30p 30p 3.97n 8n)
rswap swap_source swap {2k*rscale}
cdrive_swap swap 0 {10f*cscale}
cw_swap swap 0 {cwire}

xgate ref div swap en strobe sign vdd 0 gro_gate
xtdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc
cw_en en 0 {cwire}
cw_strobe strobe 0 {cwire}
cload_p0 p0 0 {1f*cscale}
cload_p1 p1 0 {1f*cscale}
cload_p2 p2 0 {1f*cscale}
cload_p3 p3 0 {1f*cscale}
cload_p4 p4 0 {1f*cscale}
cload_p5 p5 0 {1f*cscale}
cload_p6 p6 0 {1f*cscale}
cload_c0 c0 0 {1f*cscale}
cload_c1 c1 0 {1f*cscale}
cload_c2 c2 0 {1f*cscale}
cload_c3 c3 0 {1f*cscale}
cload_sign sign 0 {1f*cscale}

* the gate and the GRO have no operating point at the extreme corners, so the ring starts in its state 0
.ic v(xtdc.ring0)=0 v(xtdc.ring1)={vdd} v(xtdc.ring2)=0 v(xtdc.ring3)={vdd} v(xtdc.ring4)=0 v(xtdc.ring5)={vdd} v(xtdc.ring6)=0
.option method=trap
.tran 2p 12.5n 0 40p uic

* gate a
.meas tran ref_fall_a when v(ref)={vdd/2} fall=1 td=6.5n
.meas tran en_fall_a when v(en)={vdd/2} fall=1 td=6.5n
.meas tran strobe_a when v(strobe)={vdd/2} rise=1 td=6.5n
.meas tran resolved_p0_a when par('min(v(xtdc.oa_p0), v(xtdc.ob_p0))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p1_a when par('min(v(xtdc.oa_p1), v(xtdc.ob_p1))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p2_a when par('min(v(xtdc.oa_p2), v(xtdc.ob_p2))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p3_a when par('min(v(xtdc.oa_p3), v(xtdc.ob_p3))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p4_a when par('min(v(xtdc.oa_p4), v(xtdc.ob_p4))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p5_a when par('min(v(xtdc.oa_p5), v(xtdc.ob_p5))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_p6_a when par('min(v(xtdc.oa_p6), v(xtdc.ob_p6))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_c0_a when par('min(v(xtdc.oa_c0), v(xtdc.ob_c0))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_c1_a when par('min(v(xtdc.oa_c1), v(xtdc.ob_c1))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_c2_a when par('min(v(xtdc.oa_c2), v(xtdc.ob_c2))')={vdd/2} fall=1 td=6.5n
.meas tran resolved_c3_a when par('min(v(xtdc.oa_c3), v(xtdc.ob_c3))')={vdd/2} fall=1 td=6.5n
.meas tran latched_a param='max(max(max(max(resolved_p0_a, resolved_p1_a), max(resolved_p2_a, resolved_p3_a)), max(max(resolved_p4_a, resolved_p5_a), max(resolved_p6_a, resolved_c0_a))), max(max(resolved_c1_a, resolved_c2_a), resolved_c3_a))'
.meas tran close_before_edge_a_ps param='(ref_fall_a - en_fall_a) * 1e12'
.meas tran strobe_delay_a_ps param='(strobe_a - en_fall_a) * 1e12'
.meas tran word_delay_a_ps param='(latched_a - en_fall_a) * 1e12'

* gate b
.meas tran ref_fall_b when v(ref)={vdd/2} fall=1 td=10.5n
.meas tran en_fall_b when v(en)={vdd/2} fall=1 td=10.5n
.meas tran strobe_b when v(strobe)={vdd/2} rise=1 td=10.5n
.meas tran resolved_p0_b when par('min(v(xtdc.oa_p0), v(xtdc.ob_p0))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p1_b when par('min(v(xtdc.oa_p1), v(xtdc.ob_p1))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p2_b when par('min(v(xtdc.oa_p2), v(xtdc.ob_p2))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p3_b when par('min(v(xtdc.oa_p3), v(xtdc.ob_p3))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p4_b when par('min(v(xtdc.oa_p4), v(xtdc.ob_p4))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p5_b when par('min(v(xtdc.oa_p5), v(xtdc.ob_p5))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_p6_b when par('min(v(xtdc.oa_p6), v(xtdc.ob_p6))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_c0_b when par('min(v(xtdc.oa_c0), v(xtdc.ob_c0))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_c1_b when par('min(v(xtdc.oa_c1), v(xtdc.ob_c1))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_c2_b when par('min(v(xtdc.oa_c2), v(xtdc.ob_c2))')={vdd/2} fall=1 td=10.5n
.meas tran resolved_c3_b when par('min(v(xtdc.oa_c3), v(xtdc.ob_c3))')={vdd/2} fall=1 td=10.5n
.meas tran latched_b param='max(max(max(max(resolved_p0_b, resolved_p1_b), max(resolved_p2_b, resolved_p3_b)), max(max(resolved_p4_b, resolved_p5_b), max(resolved_p6_b, resolved_c0_b))), max(max(resolved_c1_b, resolved_c2_b), resolved_c3_b))'
.meas tran close_before_edge_b_ps param='(ref_fall_b - en_fall_b) * 1e12'
.meas tran strobe_delay_b_ps param='(strobe_b - en_fall_b) * 1e12'
.meas tran word_delay_b_ps param='(latched_b - en_fall_b) * 1e12'

.meas tran word_delay_ps param='max(word_delay_a_ps, word_delay_b_ps)'
.meas tran strobe_delay_ps param='max(strobe_delay_a_ps, strobe_delay_b_ps)'
.end
