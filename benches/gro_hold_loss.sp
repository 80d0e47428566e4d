gro hold loss over the 3.8 ns rest of lock

vsupply vdd 0 {vdd}

* a long gate, four 150 ps gates and a last long gate; instance a rests 3.8 ns before each
* short gate and before the last one, instance b 0.3 ns, so start and stop asymmetry cancels in the
* difference of their phases in the last gate; strobe rises 150 ps after each gate, as from the gate
ven_a en_a_source 0 pwl(0 0 5n 0 5.03n {vdd} 5.8n {vdd} 5.83n 0 9.63n 0 9.66n {vdd} 9.78n {vdd}
+ 9.81n 0 13.58n 0 13.61n {vdd} 13.73n {vdd} 13.76n 0 17.53n 0 17.56n {vdd} 17.68n {vdd} 17.71n 0
+ 21.48n 0 21.51n {vdd} 21.63n {vdd} 21.66n 0 25.43n 0 25.46n {vdd} 26.93n {vdd} 26.96n 0)
ven_a_n en_a_n_source 0 pwl(0 {vdd} 5n {vdd} 5.03n 0 5.8n 0 5.83n {vdd} 9.63n {vdd} 9.66n 0 9.78n 0
+ 9.81n {vdd} 13.58n {vdd} 13.61n 0 13.73n 0 13.76n {vdd} 17.53n {vdd} 17.56n 0 17.68n 0 17.71n {vdd}
+ 21.48n {vdd} 21.51n 0 21.63n 0 21.66n {vdd} 25.43n {vdd} 25.46n 0 26.93n 0 26.96n {vdd})
vstrobe_a strobe_a_source 0 pwl(0 0 5.95n 0 5.98n {vdd} 9.63n {vdd} 9.66n 0 9.93n 0 9.96n {vdd}
+ 13.58n {vdd} 13.61n 0 13.88n 0 13.91n {vdd} 17.53n {vdd} 17.56n 0 17.83n 0 17.86n {vdd}
+ 21.48n {vdd} 21.51n 0 21.78n 0 21.81n {vdd} 25.43n {vdd} 25.46n 0 27.08n 0 27.11n {vdd})
ven_b en_b_source 0 pwl(0 0 5n 0 5.03n {vdd} 5.8n {vdd} 5.83n 0 6.13n 0 6.16n {vdd} 6.28n {vdd}
+ 6.31n 0 6.58n 0 6.61n {vdd} 6.73n {vdd} 6.76n 0 7.03n 0 7.06n {vdd} 7.18n {vdd} 7.21n 0 7.48n 0
+ 7.51n {vdd} 7.63n {vdd} 7.66n 0 7.93n 0 7.96n {vdd} 9.43n {vdd} 9.46n 0)
ven_b_n en_b_n_source 0 pwl(0 {vdd} 5n {vdd} 5.03n 0 5.8n 0 5.83n {vdd} 6.13n {vdd} 6.16n 0 6.28n 0
+ 6.31n {vdd} 6.58n {vdd} 6.61n 0 6.73n 0 6.76n {vdd} 7.03n {vdd} 7.06n 0 7.18n 0 7.21n {vdd} 7.48n {vdd}
+ 7.51n 0 7.63n 0 7.66n {vdd} 7.93n {vdd} 7.96n 0 9.43n 0 9.46n {vdd})
vstrobe_b strobe_b_source 0 pwl(0 0 5.95n 0 5.98n {vdd} 6.13n {vdd} 6.16n 0 6.43n 0 6.46n {vdd}
+ 6.58n {vdd} 6.61n 0 6.88n 0 6.91n {vdd} 7.03n {vdd} 7.06n 0 7.33n 0 7.36n {vdd} 7.48n {vdd}
+ 7.51n 0 7.78n 0 7.81n {vdd} 7.93n {vdd} 7.96n 0 9.58n 0 9.61n {vdd})

* every instance has its own buffers behind 500 ohm, as the gate's drivers, and 1 fF word loads
.subckt held en_source en_n_source strobe_source p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd params: b0=0 b1=0 b2=0 b3=0
ren en_source en_in 500
xenbuf en_in en vdd 0 refbuf
ren_n en_n_source en_n_in 500
xenbuf_n en_n_in en_n vdd 0 refbuf
rstrobe strobe_source strobe_in 500
xstrobebuf strobe_in strobe vdd 0 refbuf
cw_en en 0 {cwire}
cw_en_n en_n 0 {cwire}
cw_strobe strobe 0 {cwire}
xtdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd 0 gro_tdc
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

* ring in its state 0 (ring0 next to rise, tap0 low), every counter stage static on its clock level
.ic v(en)=0 v(xenbuf.ref_n)={vdd} v(en_n)={vdd} v(xenbuf_n.ref_n)=0 v(strobe)=0 v(xstrobebuf.ref_n)={vdd}
+ v(xtdc.en_buf_n)={vdd} v(xtdc.en_foot)=0 v(xtdc.en_bar_buf)=0 v(xtdc.en_bar)={vdd}
+ v(xtdc.ring0)=0 v(xtdc.ring1)={vdd} v(xtdc.ring2)=0 v(xtdc.ring3)={vdd} v(xtdc.ring4)=0 v(xtdc.ring5)={vdd} v(xtdc.ring6)=0
+ v(xtdc.tap0_n)={vdd} v(xtdc.tap1_n)=0 v(xtdc.tap2_n)={vdd} v(xtdc.tap3_n)=0 v(xtdc.tap4_n)={vdd} v(xtdc.tap5_n)=0 v(xtdc.tap6_n)={vdd}
+ v(xtdc.top0)={vdd} v(xtdc.top1)={vdd} v(xtdc.top2)={vdd} v(xtdc.top3)={vdd} v(xtdc.top4)={vdd} v(xtdc.top5)={vdd} v(xtdc.top6)={vdd}
+ v(xtdc.bottom0)=0 v(xtdc.bottom1)=0 v(xtdc.bottom2)=0 v(xtdc.bottom3)=0 v(xtdc.bottom4)=0 v(xtdc.bottom5)=0 v(xtdc.bottom6)=0
+ v(xtdc.tap0)=0 v(xtdc.tap0_keep)={vdd} v(xtdc.clock0_n)={vdd}
+ v(xtdc.clock1_n)={vdd-b0*vdd} v(xtdc.clock2_n)={vdd-b1*vdd} v(xtdc.clock3_n)={vdd-b2*vdd}
+ v(xtdc.count0)={b0*vdd} v(xtdc.count1)={b1*vdd} v(xtdc.count2)={b2*vdd} v(xtdc.count3)={b3*vdd}
+ v(xtdc.count0_bar)={vdd-b0*vdd} v(xtdc.count1_bar)={vdd-b1*vdd} v(xtdc.count2_bar)={vdd-b2*vdd} v(xtdc.count3_bar)={vdd-b3*vdd}
+ v(xtdc.master0)={b0*vdd} v(xtdc.master1)={abs(b1-b0)*vdd} v(xtdc.master2)={abs(b2-b1)*vdd} v(xtdc.master3)={abs(b3-b2)*vdd}
+ v(xtdc.master0_bar)={vdd-b0*vdd} v(xtdc.master1_bar)={vdd-abs(b1-b0)*vdd} v(xtdc.master2_bar)={vdd-abs(b2-b1)*vdd} v(xtdc.master3_bar)={vdd-abs(b3-b2)*vdd}
+ v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(c0)=0 v(c1)=0 v(c2)=0 v(c3)=0
+ v(xtdc.hold_p0)={vdd} v(xtdc.hold_p1)={vdd} v(xtdc.hold_p2)={vdd} v(xtdc.hold_p3)={vdd} v(xtdc.hold_p4)={vdd} v(xtdc.hold_p5)={vdd} v(xtdc.hold_p6)={vdd}
+ v(xtdc.hold_c0)={vdd} v(xtdc.hold_c1)={vdd} v(xtdc.hold_c2)={vdd} v(xtdc.hold_c3)={vdd}
.ends

xa en_a_source en_a_n_source strobe_a_source ap0 ap1 ap2 ap3 ap4 ap5 ap6 ac0 ac1 ac2 ac3 vdd held b0=0 b1=0 b2=0 b3=0
xb en_b_source en_b_n_source strobe_b_source bp0 bp1 bp2 bp3 bp4 bp5 bp6 bc0 bc1 bc2 bc3 vdd held b0=0 b1=0 b2=0 b3=0

* bench-only 40 GHz sines, each on its own capacitor, hold the step near 2 ps through the
* truncation error around every edge and gate and die away in the holds; the devices lose the
* time step on an edge taken at a larger step, and breakpoints every few ps did not help
vpace0a pace0a 0 sin(0 1 40G 4.9n 8.52e+08 0)
cpace0a pace0a 0 1p
vpace0b pace0b 0 sin(0 1 40G 4.9n 8.52e+08 90)
cpace0b pace0b 0 1p
vpace1a pace1a 0 sin(0 1 40G 13.45n 6.57e+09 0)
cpace1a pace1a 0 1p
vpace1b pace1b 0 sin(0 1 40G 13.45n 6.57e+09 90)
cpace1b pace1b 0 1p
vpace2a pace2a 0 sin(0 1 40G 17.4n 6.57e+09 0)
cpace2a pace2a 0 1p
vpace2b pace2b 0 sin(0 1 40G 17.4n 6.57e+09 90)
cpace2b pace2b 0 1p
vpace3a pace3a 0 sin(0 1 40G 21.35n 6.57e+09 0)
cpace3a pace3a 0 1p
vpace3b pace3b 0 sin(0 1 40G 21.35n 6.57e+09 90)
cpace3b pace3b 0 1p
vpace4a pace4a 0 sin(0 1 40G 25.33n 2.42e+09 0)
cpace4a pace4a 0 1p
vpace4b pace4b 0 sin(0 1 40G 25.33n 2.42e+09 90)
cpace4b pace4b 0 1p

.option method=trap
.tran 1n 27.5n

* hold loss from the phase of the last long gate
.meas tran a_last when v(xa.en)='vdd/2' rise=6
.meas tran a_cross when v(xa.xtdc.ring0)='vdd/2' rise=1 td=25.43n
.meas tran a_next when v(xa.xtdc.ring0)='vdd/2' rise=2 td=25.43n
.meas tran b_last when v(xb.en)='vdd/2' rise=6
.meas tran b_cross when v(xb.xtdc.ring0)='vdd/2' rise=1 td=7.93n
.meas tran gate_step_ps param='(a_next-a_cross)/14*1e12'
.meas tran hold_shift_ps param='((a_cross-a_last)-(b_cross-b_last))*1e12'
.meas tran hold_shift_steps param='hold_shift_ps/gate_step_ps/5*3.8/3.5'
.meas tran hold_loss_steps param='abs(hold_shift_steps)'
.end
