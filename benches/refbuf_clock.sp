reference buffer driving the gate and the logic clock root

vsupply vdd 0 {vdd}

* 250 MHz reference with 30 ps edges through the source impedance, and div 200 ps later
vref ref_source 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rref ref_source ref_in 500
xrefbuf ref_in ref vdd 0 refbuf
vdiv div_source 0 pulse(0 {vdd} 1.2n 30p 30p 1.97n 4n)
rdiv div_source div_in 500
xdivbuf div_in div vdd 0 refbuf

* ref loads: the gate, and a BUFx12f clock root (2.34 fF, A pin in the typical RVT Liberty of the
* kit) with 1 fF of wire
cclock ref 0 {3.4f*cscale}
cw_ref ref 0 {cwire}
cw_div div 0 {cwire}
vswap swap_source 0 pulse(0 {vdd} 1.1n 30p 30p 3.97n 8n)
rswap swap_source swap {2k*rscale}
cw_swap swap 0 {cwire}
xgate ref div swap en strobe sign vdd 0 gro_gate
xtdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc
cw_en en 0 {cwire}
cw_strobe strobe 0 {cwire}

* the gate and the GRO have no operating point at the extreme corners, so the ring starts in its state 0
.ic v(xtdc.ring0)=0 v(xtdc.ring1)={vdd} v(xtdc.ring2)=0 v(xtdc.ring3)={vdd} v(xtdc.ring4)=0 v(xtdc.ring5)={vdd} v(xtdc.ring6)=0
.option method=trap
.tran 2p 14n 0 2p uic

* third reference cycle
.meas tran rise_first when v(ref)={vdd/2} rise=1 td=8.5n
.meas tran fall_first when v(ref)={vdd/2} fall=1 td=8.5n
.meas tran rise_next when v(ref)={vdd/2} rise=2 td=8.5n
.meas tran duty_pct param='(fall_first - rise_first) / (rise_next - rise_first) * 100'
.meas tran rise_time trig v(ref) val={0.2*vdd} rise=1 td=8.5n targ v(ref) val={0.8*vdd} rise=1 td=8.5n
.meas tran fall_time trig v(ref) val={0.8*vdd} fall=1 td=8.5n targ v(ref) val={0.2*vdd} fall=1 td=8.5n
.meas tran delay_rise_time trig v(ref_in) val={vdd/2} rise=1 td=8.5n targ v(ref) val={vdd/2} rise=1 td=8.5n
.meas tran delay_fall_time trig v(ref_in) val={vdd/2} fall=1 td=8.5n targ v(ref) val={vdd/2} fall=1 td=8.5n
.meas tran rise_ps param='rise_time * 1e12'
.meas tran fall_ps param='fall_time * 1e12'
.meas tran delay_rise_ps param='delay_rise_time * 1e12'
.meas tran delay_fall_ps param='delay_fall_time * 1e12'
.end
