supply power of each analog block, open loop at 4.0 GHz

vsupply vdd 0 {vdd}

* a zero-volt source in each block's supply
vrefbuf vdd vdd_refbuf 0
vgate vdd vdd_gate 0
vtdc vdd vdd_tdc 0
vdac vdd vdd_dac 0
vregulator vdd vdd_regulator 0
voutbuf vdd vdd_outbuf 0
vdivider vdd vdd_divider 0

* the ring and the buffer's squarer run from vreg, so their rail current is read apart from the regulator's
vring vreg vreg_ring 0
voutbuf_rail vreg vreg_outbuf 0

* static pins: band 5, code 575, divide by 16
rhigh high vdd 100
rlow low 0 100

* restart falls before the first reference edge, through the output resistance of the logic's driver
vrestart restart_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
rrestart restart_source restart {2k*rscale}

* 250 MHz reference with 30 ps edges through the source impedance
vref ref_source 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rref ref_source ref_in 500

* swap toggles 100 ps after every reference edge, as the logic drives it
vswap swap_source 0 pulse(0 {vdd} 1.1n 30p 30p 3.97n 8n)
rswap swap_source swap {2k*rscale}

xrefbuf ref_in ref vdd_refbuf 0 refbuf
xgate ref div swap en en_n strobe sign vdd_gate 0 gro_gate
xtdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd_tdc 0 gro_tdc
xdac high high high high high high low low low high vset vdd_dac 0 dac
xregulator vset vreg vdd_regulator 0 regulator
xring high low high low osc vreg_ring 0 ring
xoutbuf osc clk_out clk_div restart vreg_outbuf vdd_outbuf 0 outbuf
xdivider clk_div low high restart div vdd_divider 0 divider

* wires between blocks, the logic clock root and the fabric
cw_ref ref 0 {cwire}
croot ref 0 {2.34f*cscale}
cw_div div 0 {cwire}
cw_en en 0 {cwire}
cw_en_n en_n 0 {cwire}
cw_strobe strobe 0 {cwire}
cw_sign sign 0 {cwire}
cw_vset vset 0 {cwire}
cw_vreg vreg 0 {cwire}
cw_osc osc 0 {cwire}
cw_clk_div clk_div 0 {cwire}
cw_clk_out clk_out 0 {cwire}
cw_p0 p0 0 {cwire}
cw_p1 p1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_p4 p4 0 {cwire}
cw_p5 p5 0 {cwire}
cw_p6 p6 0 {cwire}
cw_c0 c0 0 {cwire}
cw_c1 c1 0 {cwire}
cw_c2 c2 0 {cwire}
cw_c3 c3 0 {cwire}
cw_swap swap 0 {cwire}
cw_restart restart 0 {cwire}
cfabric clk_out 0 20f

* the dac references need a start near their levels, the ring a kick and the gro its state 0
.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}
.ic v(osc)=0

* the gate's flops hold their state on floating nodes, so they start clear; strobe is held low for the
* operating point, because the sense amplifiers find none while it is high, and rises at the first step
.ic v(xgate.set_a_n)={vdd} v(xgate.set_b_n)={vdd} v(strobe)=0
.ic v(xtdc.ring0)=0 v(xtdc.ring1)={vdd} v(xtdc.ring2)=0 v(xtdc.ring3)={vdd} v(xtdc.ring4)=0 v(xtdc.ring5)={vdd} v(xtdc.ring6)=0

.option method=trap
.tran 4p 25n 0 4p

* four reference cycles from 9 ns, two periods of swap, after the start has settled
* the rail currents of the ring and the squarer are charged at vdd, because the pass device draws them
* from the supply, and the regulator keeps only its own bias, amplifier and bleed
.meas tran refbuf_mw avg par('i(vrefbuf)*vdd*1e3') from=9n to=25n
.meas tran gate_mw avg par('i(vgate)*vdd*1e3') from=9n to=25n
.meas tran tdc_mw avg par('i(vtdc)*vdd*1e3') from=9n to=25n
.meas tran dac_mw avg par('i(vdac)*vdd*1e3') from=9n to=25n
.meas tran regulator_mw avg par('(i(vregulator)-i(vring)-i(voutbuf_rail))*vdd*1e3') from=9n to=25n
.meas tran ring_mw avg par('i(vring)*vdd*1e3') from=9n to=25n
.meas tran outbuf_mw avg par('(i(voutbuf)+i(voutbuf_rail))*vdd*1e3') from=9n to=25n
.meas tran divider_mw avg par('i(vdivider)*vdd*1e3') from=9n to=25n
.meas tran total_mw avg par('-i(vsupply)*vdd*1e3') from=9n to=25n

* the two halves of the window agree once the start has settled
.meas tran total_early_mw avg par('-i(vsupply)*vdd*1e3') from=9n to=17n
.meas tran total_late_mw avg par('-i(vsupply)*vdd*1e3') from=17n to=25n

* operating point
.meas tran vreg_v avg v(vreg) from=9n to=25n
.meas tran clock_first when v(clk_out)={vdd/2} rise=1 td=9n
.meas tran clock_last when v(clk_out)={vdd/2} rise=61 td=9n
.meas tran ring_ghz param='60 / (clock_last - clock_first) * 1e-9'
.meas tran open_first when v(en)={vdd/2} rise=1 td=9n
.meas tran close_first when v(en)={vdd/2} fall=1 td=9n
.meas tran open_last when v(en)={vdd/2} rise=4 td=9n
.meas tran close_last when v(en)={vdd/2} fall=4 td=9n
.meas tran gate_first_ps param='(close_first - open_first) * 1e12'
.meas tran gate_last_ps param='(close_last - open_last) * 1e12'
.end
