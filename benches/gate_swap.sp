gro gate with swap toggling inside each gate

vsupply vdd 0 {vdd}

* ref, and div 200 ps later, each high for 2 ns as from the reference buffer and divider
* div starts a period late, so the first gate is a long one from the first ref edge and the
* widths are taken from the second on
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref ref_source ref 1k
vdiv div_source 0 pulse(0 {vdd} 5.2n 50p 50p 1.95n 4n)
rdiv div_source div 1k

* the logic toggles swap 100 ps after every reference edge, inside the gate
vswap swap_source 0 pulse(0 {vdd} 1.1n 30p 30p 3.97n 8n)
rswap swap_source swap 2k

xgate ref div swap en strobe sign vdd 0 gro_gate

* No operating point is found for the gate and GRO at ss_hot and ff_cold, so the run starts from
* zero with the ring in its state 0.
.ic v(xtdc.ring0)=0 v(xtdc.ring1)={vdd} v(xtdc.ring2)=0 v(xtdc.ring3)={vdd} v(xtdc.ring4)=0 v(xtdc.ring5)={vdd} v(xtdc.ring6)=0
xtdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc

.option method=trap
.tran 2p 30n 0 2p uic

* en width of six gates, swap alternating
.meas tran width1 trig v(en) val={vdd/2} rise=1 td=5.5n targ v(en) val={vdd/2} fall=1 td=5.5n
.meas tran width2 trig v(en) val={vdd/2} rise=2 td=5.5n targ v(en) val={vdd/2} fall=2 td=5.5n
.meas tran width3 trig v(en) val={vdd/2} rise=3 td=5.5n targ v(en) val={vdd/2} fall=3 td=5.5n
.meas tran width4 trig v(en) val={vdd/2} rise=4 td=5.5n targ v(en) val={vdd/2} fall=4 td=5.5n
.meas tran width5 trig v(en) val={vdd/2} rise=5 td=5.5n targ v(en) val={vdd/2} fall=5 td=5.5n
.meas tran width6 trig v(en) val={vdd/2} rise=6 td=5.5n targ v(en) val={vdd/2} fall=6 td=5.5n
.meas tran widest param='max(max(max(width1, width2), max(width3, width4)), max(width5, width6))'
.meas tran narrowest param='min(min(min(width1, width2), min(width3, width4)), min(width5, width6))'
.meas tran width_spread_ps param='(widest - narrowest) * 1e12'
.meas tran width_shortfall_ps param='(200p - narrowest) * 1e12'
.end
