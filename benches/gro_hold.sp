gro counter and ring held for 1 us

vsupply vdd 0 {vdd}

* three counter states (0, 5 and 10) held with tap0 low, then one short gate lifts tap0 and steps
* each count (to 15, 4 and 9), and the new state is held with tap0 high; the word is latched before
* and after each hold
ven_hold en_hold_source 0 pwl(0 0 1002n 0 1002.03n {vdd} 1002.13n {vdd} 1002.16n 0)
ven_hold_n en_hold_n_source 0 pwl(0 {vdd} 1002n {vdd} 1002.03n 0 1002.13n 0 1002.16n {vdd})
vstrobe_hold strobe_hold_source 0 pwl(0 0 0.5n 0 0.53n {vdd} 1001n {vdd} 1001.03n 0 1001.3n 0
+ 1001.33n {vdd} 1001.97n {vdd} 1002n 0 1002.3n 0 1002.33n {vdd} 2003n {vdd} 2003.03n 0 2003.3n 0
+ 2003.33n {vdd})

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

xh0 en_hold_source en_hold_n_source strobe_hold_source h0p0 h0p1 h0p2 h0p3 h0p4 h0p5 h0p6 h0c0 h0c1 h0c2 h0c3 vdd held b0=0 b1=0 b2=0 b3=0
xh1 en_hold_source en_hold_n_source strobe_hold_source h1p0 h1p1 h1p2 h1p3 h1p4 h1p5 h1p6 h1c0 h1c1 h1c2 h1c3 vdd held b0=1 b1=0 b2=1 b3=0
xh2 en_hold_source en_hold_n_source strobe_hold_source h2p0 h2p1 h2p2 h2p3 h2p4 h2p5 h2p6 h2c0 h2c1 h2c2 h2c3 vdd held b0=0 b1=1 b2=0 b3=1

* bench-only 40 GHz sines, each on its own capacitor, hold the step near 2 ps through the
* truncation error around every edge and gate and die away in the holds; the devices lose the
* time step on an edge taken at a larger step, and breakpoints every few ps did not help
vpace0a pace0a 0 sin(0 1 40G 0n 3.83e+09 0)
cpace0a pace0a 0 1p
vpace0b pace0b 0 sin(0 1 40G 0n 3.83e+09 90)
cpace0b pace0b 0 1p
vpace1a pace1a 0 sin(0 1 40G 1000.9n 2.09e+09 0)
cpace1a pace1a 0 1p
vpace1b pace1b 0 sin(0 1 40G 1000.9n 2.09e+09 90)
cpace1b pace1b 0 1p
vpace2a pace2a 0 sin(0 1 40G 2002.9n 4.6e+09 0)
cpace2a pace2a 0 1p
vpace2b pace2b 0 sin(0 1 40G 2002.9n 4.6e+09 90)
cpace2b pace2b 0 1p

.option method=trap
.tran 1n 2004n

* words before and after each hold, and the count steps of the short gate
.meas tran word_h0_a1 find par('u(v(h0p0)-vdd/2) + 2*u(v(h0p1)-vdd/2) + 4*u(v(h0p2)-vdd/2) + 8*u(v(h0p3)-vdd/2) + 16*u(v(h0p4)-vdd/2) + 32*u(v(h0p5)-vdd/2) + 64*u(v(h0p6)-vdd/2) + 128*u(v(h0c0)-vdd/2) + 256*u(v(h0c1)-vdd/2) + 512*u(v(h0c2)-vdd/2) + 1024*u(v(h0c3)-vdd/2)') at=0.9n
.meas tran word_h0_a2 find par('u(v(h0p0)-vdd/2) + 2*u(v(h0p1)-vdd/2) + 4*u(v(h0p2)-vdd/2) + 8*u(v(h0p3)-vdd/2) + 16*u(v(h0p4)-vdd/2) + 32*u(v(h0p5)-vdd/2) + 64*u(v(h0p6)-vdd/2) + 128*u(v(h0c0)-vdd/2) + 256*u(v(h0c1)-vdd/2) + 512*u(v(h0c2)-vdd/2) + 1024*u(v(h0c3)-vdd/2)') at=1001.7n
.meas tran word_h0_b1 find par('u(v(h0p0)-vdd/2) + 2*u(v(h0p1)-vdd/2) + 4*u(v(h0p2)-vdd/2) + 8*u(v(h0p3)-vdd/2) + 16*u(v(h0p4)-vdd/2) + 32*u(v(h0p5)-vdd/2) + 64*u(v(h0p6)-vdd/2) + 128*u(v(h0c0)-vdd/2) + 256*u(v(h0c1)-vdd/2) + 512*u(v(h0c2)-vdd/2) + 1024*u(v(h0c3)-vdd/2)') at=1002.8n
.meas tran word_h0_b2 find par('u(v(h0p0)-vdd/2) + 2*u(v(h0p1)-vdd/2) + 4*u(v(h0p2)-vdd/2) + 8*u(v(h0p3)-vdd/2) + 16*u(v(h0p4)-vdd/2) + 32*u(v(h0p5)-vdd/2) + 64*u(v(h0p6)-vdd/2) + 128*u(v(h0c0)-vdd/2) + 256*u(v(h0c1)-vdd/2) + 512*u(v(h0c2)-vdd/2) + 1024*u(v(h0c3)-vdd/2)') at=2003.7n
.meas tran word_h1_a1 find par('u(v(h1p0)-vdd/2) + 2*u(v(h1p1)-vdd/2) + 4*u(v(h1p2)-vdd/2) + 8*u(v(h1p3)-vdd/2) + 16*u(v(h1p4)-vdd/2) + 32*u(v(h1p5)-vdd/2) + 64*u(v(h1p6)-vdd/2) + 128*u(v(h1c0)-vdd/2) + 256*u(v(h1c1)-vdd/2) + 512*u(v(h1c2)-vdd/2) + 1024*u(v(h1c3)-vdd/2)') at=0.9n
.meas tran word_h1_a2 find par('u(v(h1p0)-vdd/2) + 2*u(v(h1p1)-vdd/2) + 4*u(v(h1p2)-vdd/2) + 8*u(v(h1p3)-vdd/2) + 16*u(v(h1p4)-vdd/2) + 32*u(v(h1p5)-vdd/2) + 64*u(v(h1p6)-vdd/2) + 128*u(v(h1c0)-vdd/2) + 256*u(v(h1c1)-vdd/2) + 512*u(v(h1c2)-vdd/2) + 1024*u(v(h1c3)-vdd/2)') at=1001.7n
.meas tran word_h1_b1 find par('u(v(h1p0)-vdd/2) + 2*u(v(h1p1)-vdd/2) + 4*u(v(h1p2)-vdd/2) + 8*u(v(h1p3)-vdd/2) + 16*u(v(h1p4)-vdd/2) + 32*u(v(h1p5)-vdd/2) + 64*u(v(h1p6)-vdd/2) + 128*u(v(h1c0)-vdd/2) + 256*u(v(h1c1)-vdd/2) + 512*u(v(h1c2)-vdd/2) + 1024*u(v(h1c3)-vdd/2)') at=1002.8n
.meas tran word_h1_b2 find par('u(v(h1p0)-vdd/2) + 2*u(v(h1p1)-vdd/2) + 4*u(v(h1p2)-vdd/2) + 8*u(v(h1p3)-vdd/2) + 16*u(v(h1p4)-vdd/2) + 32*u(v(h1p5)-vdd/2) + 64*u(v(h1p6)-vdd/2) + 128*u(v(h1c0)-vdd/2) + 256*u(v(h1c1)-vdd/2) + 512*u(v(h1c2)-vdd/2) + 1024*u(v(h1c3)-vdd/2)') at=2003.7n
.meas tran word_h2_a1 find par('u(v(h2p0)-vdd/2) + 2*u(v(h2p1)-vdd/2) + 4*u(v(h2p2)-vdd/2) + 8*u(v(h2p3)-vdd/2) + 16*u(v(h2p4)-vdd/2) + 32*u(v(h2p5)-vdd/2) + 64*u(v(h2p6)-vdd/2) + 128*u(v(h2c0)-vdd/2) + 256*u(v(h2c1)-vdd/2) + 512*u(v(h2c2)-vdd/2) + 1024*u(v(h2c3)-vdd/2)') at=0.9n
.meas tran word_h2_a2 find par('u(v(h2p0)-vdd/2) + 2*u(v(h2p1)-vdd/2) + 4*u(v(h2p2)-vdd/2) + 8*u(v(h2p3)-vdd/2) + 16*u(v(h2p4)-vdd/2) + 32*u(v(h2p5)-vdd/2) + 64*u(v(h2p6)-vdd/2) + 128*u(v(h2c0)-vdd/2) + 256*u(v(h2c1)-vdd/2) + 512*u(v(h2c2)-vdd/2) + 1024*u(v(h2c3)-vdd/2)') at=1001.7n
.meas tran word_h2_b1 find par('u(v(h2p0)-vdd/2) + 2*u(v(h2p1)-vdd/2) + 4*u(v(h2p2)-vdd/2) + 8*u(v(h2p3)-vdd/2) + 16*u(v(h2p4)-vdd/2) + 32*u(v(h2p5)-vdd/2) + 64*u(v(h2p6)-vdd/2) + 128*u(v(h2c0)-vdd/2) + 256*u(v(h2c1)-vdd/2) + 512*u(v(h2c2)-vdd/2) + 1024*u(v(h2c3)-vdd/2)') at=1002.8n
.meas tran word_h2_b2 find par('u(v(h2p0)-vdd/2) + 2*u(v(h2p1)-vdd/2) + 4*u(v(h2p2)-vdd/2) + 8*u(v(h2p3)-vdd/2) + 16*u(v(h2p4)-vdd/2) + 32*u(v(h2p5)-vdd/2) + 64*u(v(h2p6)-vdd/2) + 128*u(v(h2c0)-vdd/2) + 256*u(v(h2c1)-vdd/2) + 512*u(v(h2c2)-vdd/2) + 1024*u(v(h2c3)-vdd/2)') at=2003.7n

.meas tran hold_errors param='min(1, abs(word_h0_a2-word_h0_a1)) + min(1, abs(word_h0_b2-word_h0_b1)) + min(1, abs(word_h1_a2-word_h1_a1)) + min(1, abs(word_h1_b2-word_h1_b1)) + min(1, abs(word_h2_a2-word_h2_a1)) + min(1, abs(word_h2_b2-word_h2_b1))'
.meas tran count_steps param='min(1, abs(floor(word_h0_b1/128)-floor(word_h0_a2/128))) + min(1, abs(floor(word_h1_b1/128)-floor(word_h1_a2/128))) + min(1, abs(floor(word_h2_b1/128)-floor(word_h2_a2/128)))'

* drift of the held ring nodes of the first instance, over the first hold and over the last 900 ns
* of the second, after the keepers have settled the node that the short gate left mid-swing
.meas tran ring0_a1 find v(xh0.xtdc.ring0) at=0.9n
.meas tran ring0_a2 find v(xh0.xtdc.ring0) at=1000.9n
.meas tran ring0_b1 find v(xh0.xtdc.ring0) at=1102.9n
.meas tran ring0_b2 find v(xh0.xtdc.ring0) at=2002.9n
.meas tran ring1_a1 find v(xh0.xtdc.ring1) at=0.9n
.meas tran ring1_a2 find v(xh0.xtdc.ring1) at=1000.9n
.meas tran ring1_b1 find v(xh0.xtdc.ring1) at=1102.9n
.meas tran ring1_b2 find v(xh0.xtdc.ring1) at=2002.9n
.meas tran ring2_a1 find v(xh0.xtdc.ring2) at=0.9n
.meas tran ring2_a2 find v(xh0.xtdc.ring2) at=1000.9n
.meas tran ring2_b1 find v(xh0.xtdc.ring2) at=1102.9n
.meas tran ring2_b2 find v(xh0.xtdc.ring2) at=2002.9n
.meas tran ring3_a1 find v(xh0.xtdc.ring3) at=0.9n
.meas tran ring3_a2 find v(xh0.xtdc.ring3) at=1000.9n
.meas tran ring3_b1 find v(xh0.xtdc.ring3) at=1102.9n
.meas tran ring3_b2 find v(xh0.xtdc.ring3) at=2002.9n
.meas tran ring4_a1 find v(xh0.xtdc.ring4) at=0.9n
.meas tran ring4_a2 find v(xh0.xtdc.ring4) at=1000.9n
.meas tran ring4_b1 find v(xh0.xtdc.ring4) at=1102.9n
.meas tran ring4_b2 find v(xh0.xtdc.ring4) at=2002.9n
.meas tran ring5_a1 find v(xh0.xtdc.ring5) at=0.9n
.meas tran ring5_a2 find v(xh0.xtdc.ring5) at=1000.9n
.meas tran ring5_b1 find v(xh0.xtdc.ring5) at=1102.9n
.meas tran ring5_b2 find v(xh0.xtdc.ring5) at=2002.9n
.meas tran ring6_a1 find v(xh0.xtdc.ring6) at=0.9n
.meas tran ring6_a2 find v(xh0.xtdc.ring6) at=1000.9n
.meas tran ring6_b1 find v(xh0.xtdc.ring6) at=1102.9n
.meas tran ring6_b2 find v(xh0.xtdc.ring6) at=2002.9n
.meas tran drift0 param='max(abs(ring0_a2-ring0_a1), abs(ring0_b2-ring0_b1))'
.meas tran drift1 param='max(abs(ring1_a2-ring1_a1), abs(ring1_b2-ring1_b1))'
.meas tran drift2 param='max(abs(ring2_a2-ring2_a1), abs(ring2_b2-ring2_b1))'
.meas tran drift3 param='max(abs(ring3_a2-ring3_a1), abs(ring3_b2-ring3_b1))'
.meas tran drift4 param='max(abs(ring4_a2-ring4_a1), abs(ring4_b2-ring4_b1))'
.meas tran drift5 param='max(abs(ring5_a2-ring5_a1), abs(ring5_b2-ring5_b1))'
.meas tran drift6 param='max(abs(ring6_a2-ring6_a1), abs(ring6_b2-ring6_b1))'
.meas tran hold_drift_mv param='1000*max(max(max(drift0, drift1), max(drift2, drift3)), max(max(drift4, drift5), drift6))'

.end
