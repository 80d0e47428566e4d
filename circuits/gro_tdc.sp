.subckt gro_tdc en strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd vss

* header gate drive
Nenp en_bar en vdd vdd pmos_lvt nfin=2 l=21n
Nenn en_bar en vss vss nmos_lvt nfin=2 l=21n
Cw_en_bar en_bar vss {cwire}

* gated ring
* the gating pair sits next to the output rather than at the rails, because floating virtual rails
* kept feeding the stopped nodes and moved them by about 25 mV over a 4 ns hold
* sram gating devices for low hold leakage, lvt inverters at twice min length for a 26 ps step
Nup0 top0 ring6 vdd vdd pmos_lvt nfin=1 l=42n
Nhead0 ring0 en_bar top0 vdd pmos_sram nfin=1 l=21n
Nfoot0 ring0 en bottom0 vss nmos_sram nfin=1 l=21n
Ndown0 bottom0 ring6 vss vss nmos_lvt nfin=1 l=42n
Nup1 top1 ring0 vdd vdd pmos_lvt nfin=1 l=42n
Nhead1 ring1 en_bar top1 vdd pmos_sram nfin=1 l=21n
Nfoot1 ring1 en bottom1 vss nmos_sram nfin=1 l=21n
Ndown1 bottom1 ring0 vss vss nmos_lvt nfin=1 l=42n
Nup2 top2 ring1 vdd vdd pmos_lvt nfin=1 l=42n
Nhead2 ring2 en_bar top2 vdd pmos_sram nfin=1 l=21n
Nfoot2 ring2 en bottom2 vss nmos_sram nfin=1 l=21n
Ndown2 bottom2 ring1 vss vss nmos_lvt nfin=1 l=42n
Nup3 top3 ring2 vdd vdd pmos_lvt nfin=1 l=42n
Nhead3 ring3 en_bar top3 vdd pmos_sram nfin=1 l=21n
Nfoot3 ring3 en bottom3 vss nmos_sram nfin=1 l=21n
Ndown3 bottom3 ring2 vss vss nmos_lvt nfin=1 l=42n
Nup4 top4 ring3 vdd vdd pmos_lvt nfin=1 l=42n
Nhead4 ring4 en_bar top4 vdd pmos_sram nfin=1 l=21n
Nfoot4 ring4 en bottom4 vss nmos_sram nfin=1 l=21n
Ndown4 bottom4 ring3 vss vss nmos_lvt nfin=1 l=42n
Nup5 top5 ring4 vdd vdd pmos_lvt nfin=1 l=42n
Nhead5 ring5 en_bar top5 vdd pmos_sram nfin=1 l=21n
Nfoot5 ring5 en bottom5 vss nmos_sram nfin=1 l=21n
Ndown5 bottom5 ring4 vss vss nmos_lvt nfin=1 l=42n
Nup6 top6 ring5 vdd vdd pmos_lvt nfin=1 l=42n
Nhead6 ring6 en_bar top6 vdd pmos_sram nfin=1 l=21n
Nfoot6 ring6 en bottom6 vss nmos_sram nfin=1 l=21n
Ndown6 bottom6 ring5 vss vss nmos_lvt nfin=1 l=42n
Cw_ring0 ring0 vss {cwire}
Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring3 ring3 vss {cwire}
Cw_ring4 ring4 vss {cwire}
Cw_ring5 ring5 vss {cwire}
Cw_ring6 ring6 vss {cwire}
Cw_top0 top0 vss {cwire}
Cw_top1 top1 vss {cwire}
Cw_top2 top2 vss {cwire}
Cw_top3 top3 vss {cwire}
Cw_top4 top4 vss {cwire}
Cw_top5 top5 vss {cwire}
Cw_top6 top6 vss {cwire}
Cw_bottom0 bottom0 vss {cwire}
Cw_bottom1 bottom1 vss {cwire}
Cw_bottom2 bottom2 vss {cwire}
Cw_bottom3 bottom3 vss {cwire}
Cw_bottom4 bottom4 vss {cwire}
Cw_bottom5 bottom5 vss {cwire}
Cw_bottom6 bottom6 vss {cwire}

* phase taps
* every ring node sees the same inverter load, and the taps keep sense-amplifier kickback off the held nodes
* sram taps because lvt taps let a half-switched held node move by up to 8 mV
Ntapp0 tap0_n ring0 vdd vdd pmos_sram nfin=1 l=42n
Ntapn0 tap0_n ring0 vss vss nmos_sram nfin=1 l=42n
Ntapp1 tap1_n ring1 vdd vdd pmos_sram nfin=1 l=42n
Ntapn1 tap1_n ring1 vss vss nmos_sram nfin=1 l=42n
Ntapp2 tap2_n ring2 vdd vdd pmos_sram nfin=1 l=42n
Ntapn2 tap2_n ring2 vss vss nmos_sram nfin=1 l=42n
Ntapp3 tap3_n ring3 vdd vdd pmos_sram nfin=1 l=42n
Ntapn3 tap3_n ring3 vss vss nmos_sram nfin=1 l=42n
Ntapp4 tap4_n ring4 vdd vdd pmos_sram nfin=1 l=42n
Ntapn4 tap4_n ring4 vss vss nmos_sram nfin=1 l=42n
Ntapp5 tap5_n ring5 vdd vdd pmos_sram nfin=1 l=42n
Ntapn5 tap5_n ring5 vss vss nmos_sram nfin=1 l=42n
Ntapp6 tap6_n ring6 vdd vdd pmos_sram nfin=1 l=42n
Ntapn6 tap6_n ring6 vss vss nmos_sram nfin=1 l=42n
* stage 0 is regenerated once more, and this single copy feeds both the counter and the p0 flop,
* so the latched p0 and the count agree even when the ring stops inside a stage 0 edge
Ntap0p tap0 tap0_n vdd vdd pmos_lvt nfin=2 l=21n
Ntap0n tap0 tap0_n vss vss nmos_lvt nfin=2 l=21n
Cw_tap0_n tap0_n vss {cwire}
Cw_tap1_n tap1_n vss {cwire}
Cw_tap2_n tap2_n vss {cwire}
Cw_tap3_n tap3_n vss {cwire}
Cw_tap4_n tap4_n vss {cwire}
Cw_tap5_n tap5_n vss {cwire}
Cw_tap6_n tap6_n vss {cwire}
Cw_tap0 tap0 vss {cwire}

* ripple counter
* each count node carries a weak keeper, because the counter clock can rest in either state
* for a whole reference period and a floating count node lost its state at 125 C
* the count stage drives two fins so a full carry ripples within the strobe delay at ss_hot
Ncnt0a s0a count0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0b latch0 tap0 s0a vdd pmos_lvt nfin=1 l=21n
Ncnt0c latch0 count0 vss vss nmos_lvt nfin=1 l=21n
Ncnt0d pre0 tap0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0e pre0 latch0 s0b vss nmos_lvt nfin=1 l=21n
Ncnt0f s0b tap0 vss vss nmos_lvt nfin=1 l=21n
Ncnt0g count0 pre0 vdd vdd pmos_lvt nfin=2 l=21n
Ncnt0h count0 tap0 s0c vss nmos_lvt nfin=2 l=21n
Ncnt0i s0c pre0 vss vss nmos_lvt nfin=2 l=21n
Ncnt0j count0_bar count0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0k count0_bar count0 vss vss nmos_lvt nfin=1 l=21n
Ncnt0l count0 count0_bar vdd vdd pmos_sram nfin=1 l=42n
Ncnt0m count0 count0_bar vss vss nmos_sram nfin=1 l=42n
Cw_s0a s0a vss {cwire}
Cw_latch0 latch0 vss {cwire}
Cw_pre0 pre0 vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_s0c s0c vss {cwire}
Cw_count0 count0 vss {cwire}
Cw_count0_bar count0_bar vss {cwire}
Ncnt1a s1a count1 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1b latch1 count0 s1a vdd pmos_lvt nfin=1 l=21n
Ncnt1c latch1 count1 vss vss nmos_lvt nfin=1 l=21n
Ncnt1d pre1 count0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1e pre1 latch1 s1b vss nmos_lvt nfin=1 l=21n
Ncnt1f s1b count0 vss vss nmos_lvt nfin=1 l=21n
Ncnt1g count1 pre1 vdd vdd pmos_lvt nfin=2 l=21n
Ncnt1h count1 count0 s1c vss nmos_lvt nfin=2 l=21n
Ncnt1i s1c pre1 vss vss nmos_lvt nfin=2 l=21n
Ncnt1j count1_bar count1 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1k count1_bar count1 vss vss nmos_lvt nfin=1 l=21n
Ncnt1l count1 count1_bar vdd vdd pmos_sram nfin=1 l=42n
Ncnt1m count1 count1_bar vss vss nmos_sram nfin=1 l=42n
Cw_s1a s1a vss {cwire}
Cw_latch1 latch1 vss {cwire}
Cw_pre1 pre1 vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s1c s1c vss {cwire}
Cw_count1 count1 vss {cwire}
Cw_count1_bar count1_bar vss {cwire}
Ncnt2a s2a count2 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2b latch2 count1 s2a vdd pmos_lvt nfin=1 l=21n
Ncnt2c latch2 count2 vss vss nmos_lvt nfin=1 l=21n
Ncnt2d pre2 count1 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2e pre2 latch2 s2b vss nmos_lvt nfin=1 l=21n
Ncnt2f s2b count1 vss vss nmos_lvt nfin=1 l=21n
Ncnt2g count2 pre2 vdd vdd pmos_lvt nfin=2 l=21n
Ncnt2h count2 count1 s2c vss nmos_lvt nfin=2 l=21n
Ncnt2i s2c pre2 vss vss nmos_lvt nfin=2 l=21n
Ncnt2j count2_bar count2 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2k count2_bar count2 vss vss nmos_lvt nfin=1 l=21n
Ncnt2l count2 count2_bar vdd vdd pmos_sram nfin=1 l=42n
Ncnt2m count2 count2_bar vss vss nmos_sram nfin=1 l=42n
Cw_s2a s2a vss {cwire}
Cw_latch2 latch2 vss {cwire}
Cw_pre2 pre2 vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_s2c s2c vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_count2_bar count2_bar vss {cwire}
Ncnt3a s3a count3 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3b latch3 count2 s3a vdd pmos_lvt nfin=1 l=21n
Ncnt3c latch3 count3 vss vss nmos_lvt nfin=1 l=21n
Ncnt3d pre3 count2 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3e pre3 latch3 s3b vss nmos_lvt nfin=1 l=21n
Ncnt3f s3b count2 vss vss nmos_lvt nfin=1 l=21n
Ncnt3g count3 pre3 vdd vdd pmos_lvt nfin=2 l=21n
Ncnt3h count3 count2 s3c vss nmos_lvt nfin=2 l=21n
Ncnt3i s3c pre3 vss vss nmos_lvt nfin=2 l=21n
Ncnt3j count3_bar count3 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3k count3_bar count3 vss vss nmos_lvt nfin=1 l=21n
Ncnt3l count3 count3_bar vdd vdd pmos_sram nfin=1 l=42n
Ncnt3m count3 count3_bar vss vss nmos_sram nfin=1 l=42n
Cw_s3a s3a vss {cwire}
Cw_latch3 latch3 vss {cwire}
Cw_pre3 pre3 vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_s3c s3c vss {cwire}
Cw_count3 count3 vss {cwire}
Cw_count3_bar count3_bar vss {cwire}

* mid-rail reference
* rvt at twice min length to keep the self-biased inverter current low
Nmidp vmid vmid vdd vdd pmos_rvt nfin=1 l=42n
Nmidn vmid vmid vss vss nmos_rvt nfin=1 l=42n
Cmid vmid vss {2f*cscale}  $ holds vmid against eleven simultaneous kicks
Cw_vmid vmid vss {cwire}

* sense-amplifier flops
* two-fin input pair against vmid, minimum latch, and a weak rvt holding pair that the write devices overpower
Nsap0tail tail_p0 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap0ina da_p0 tap0 tail_p0 vss nmos_lvt nfin=2 l=21n
Nsap0inb db_p0 vmid tail_p0 vss nmos_lvt nfin=2 l=21n
Nsap0na oa_p0 ob_p0 da_p0 vss nmos_lvt nfin=1 l=21n
Nsap0nb ob_p0 oa_p0 db_p0 vss nmos_lvt nfin=1 l=21n
Nsap0pa oa_p0 ob_p0 vdd vdd pmos_lvt nfin=1 l=21n
Nsap0pb ob_p0 oa_p0 vdd vdd pmos_lvt nfin=1 l=21n
Nsap0ra oa_p0 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap0rb ob_p0 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap0wa p0 oa_p0 vdd vdd pmos_lvt nfin=2 l=21n
Nsap0wb hold_p0 ob_p0 vdd vdd pmos_lvt nfin=2 l=21n
Nsap0ka p0 hold_p0 vdd vdd pmos_rvt nfin=1 l=42n
Nsap0kb p0 hold_p0 vss vss nmos_rvt nfin=1 l=42n
Nsap0kc hold_p0 p0 vdd vdd pmos_rvt nfin=1 l=42n
Nsap0kd hold_p0 p0 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p0 tail_p0 vss {cwire}
Cw_da_p0 da_p0 vss {cwire}
Cw_db_p0 db_p0 vss {cwire}
Cw_oa_p0 oa_p0 vss {cwire}
Cw_ob_p0 ob_p0 vss {cwire}
Cw_hold_p0 hold_p0 vss {cwire}

Nsap1tail tail_p1 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap1ina da_p1 tap1_n tail_p1 vss nmos_lvt nfin=2 l=21n
Nsap1inb db_p1 vmid tail_p1 vss nmos_lvt nfin=2 l=21n
Nsap1na oa_p1 ob_p1 da_p1 vss nmos_lvt nfin=1 l=21n
Nsap1nb ob_p1 oa_p1 db_p1 vss nmos_lvt nfin=1 l=21n
Nsap1pa oa_p1 ob_p1 vdd vdd pmos_lvt nfin=1 l=21n
Nsap1pb ob_p1 oa_p1 vdd vdd pmos_lvt nfin=1 l=21n
Nsap1ra oa_p1 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap1rb ob_p1 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap1wa hold_p1 oa_p1 vdd vdd pmos_lvt nfin=2 l=21n
Nsap1wb p1 ob_p1 vdd vdd pmos_lvt nfin=2 l=21n
Nsap1ka hold_p1 p1 vdd vdd pmos_rvt nfin=1 l=42n
Nsap1kb hold_p1 p1 vss vss nmos_rvt nfin=1 l=42n
Nsap1kc p1 hold_p1 vdd vdd pmos_rvt nfin=1 l=42n
Nsap1kd p1 hold_p1 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p1 tail_p1 vss {cwire}
Cw_da_p1 da_p1 vss {cwire}
Cw_db_p1 db_p1 vss {cwire}
Cw_oa_p1 oa_p1 vss {cwire}
Cw_ob_p1 ob_p1 vss {cwire}
Cw_hold_p1 hold_p1 vss {cwire}

Nsap2tail tail_p2 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap2ina da_p2 tap2_n tail_p2 vss nmos_lvt nfin=2 l=21n
Nsap2inb db_p2 vmid tail_p2 vss nmos_lvt nfin=2 l=21n
Nsap2na oa_p2 ob_p2 da_p2 vss nmos_lvt nfin=1 l=21n
Nsap2nb ob_p2 oa_p2 db_p2 vss nmos_lvt nfin=1 l=21n
Nsap2pa oa_p2 ob_p2 vdd vdd pmos_lvt nfin=1 l=21n
Nsap2pb ob_p2 oa_p2 vdd vdd pmos_lvt nfin=1 l=21n
Nsap2ra oa_p2 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap2rb ob_p2 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap2wa hold_p2 oa_p2 vdd vdd pmos_lvt nfin=2 l=21n
Nsap2wb p2 ob_p2 vdd vdd pmos_lvt nfin=2 l=21n
Nsap2ka hold_p2 p2 vdd vdd pmos_rvt nfin=1 l=42n
Nsap2kb hold_p2 p2 vss vss nmos_rvt nfin=1 l=42n
Nsap2kc p2 hold_p2 vdd vdd pmos_rvt nfin=1 l=42n
Nsap2kd p2 hold_p2 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p2 tail_p2 vss {cwire}
Cw_da_p2 da_p2 vss {cwire}
Cw_db_p2 db_p2 vss {cwire}
Cw_oa_p2 oa_p2 vss {cwire}
Cw_ob_p2 ob_p2 vss {cwire}
Cw_hold_p2 hold_p2 vss {cwire}

Nsap3tail tail_p3 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap3ina da_p3 tap3_n tail_p3 vss nmos_lvt nfin=2 l=21n
Nsap3inb db_p3 vmid tail_p3 vss nmos_lvt nfin=2 l=21n
Nsap3na oa_p3 ob_p3 da_p3 vss nmos_lvt nfin=1 l=21n
Nsap3nb ob_p3 oa_p3 db_p3 vss nmos_lvt nfin=1 l=21n
Nsap3pa oa_p3 ob_p3 vdd vdd pmos_lvt nfin=1 l=21n
Nsap3pb ob_p3 oa_p3 vdd vdd pmos_lvt nfin=1 l=21n
Nsap3ra oa_p3 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap3rb ob_p3 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap3wa hold_p3 oa_p3 vdd vdd pmos_lvt nfin=2 l=21n
Nsap3wb p3 ob_p3 vdd vdd pmos_lvt nfin=2 l=21n
Nsap3ka hold_p3 p3 vdd vdd pmos_rvt nfin=1 l=42n
Nsap3kb hold_p3 p3 vss vss nmos_rvt nfin=1 l=42n
Nsap3kc p3 hold_p3 vdd vdd pmos_rvt nfin=1 l=42n
Nsap3kd p3 hold_p3 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p3 tail_p3 vss {cwire}
Cw_da_p3 da_p3 vss {cwire}
Cw_db_p3 db_p3 vss {cwire}
Cw_oa_p3 oa_p3 vss {cwire}
Cw_ob_p3 ob_p3 vss {cwire}
Cw_hold_p3 hold_p3 vss {cwire}

Nsap4tail tail_p4 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap4ina da_p4 tap4_n tail_p4 vss nmos_lvt nfin=2 l=21n
Nsap4inb db_p4 vmid tail_p4 vss nmos_lvt nfin=2 l=21n
Nsap4na oa_p4 ob_p4 da_p4 vss nmos_lvt nfin=1 l=21n
Nsap4nb ob_p4 oa_p4 db_p4 vss nmos_lvt nfin=1 l=21n
Nsap4pa oa_p4 ob_p4 vdd vdd pmos_lvt nfin=1 l=21n
Nsap4pb ob_p4 oa_p4 vdd vdd pmos_lvt nfin=1 l=21n
Nsap4ra oa_p4 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap4rb ob_p4 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap4wa hold_p4 oa_p4 vdd vdd pmos_lvt nfin=2 l=21n
Nsap4wb p4 ob_p4 vdd vdd pmos_lvt nfin=2 l=21n
Nsap4ka hold_p4 p4 vdd vdd pmos_rvt nfin=1 l=42n
Nsap4kb hold_p4 p4 vss vss nmos_rvt nfin=1 l=42n
Nsap4kc p4 hold_p4 vdd vdd pmos_rvt nfin=1 l=42n
Nsap4kd p4 hold_p4 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p4 tail_p4 vss {cwire}
Cw_da_p4 da_p4 vss {cwire}
Cw_db_p4 db_p4 vss {cwire}
Cw_oa_p4 oa_p4 vss {cwire}
Cw_ob_p4 ob_p4 vss {cwire}
Cw_hold_p4 hold_p4 vss {cwire}

Nsap5tail tail_p5 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap5ina da_p5 tap5_n tail_p5 vss nmos_lvt nfin=2 l=21n
Nsap5inb db_p5 vmid tail_p5 vss nmos_lvt nfin=2 l=21n
Nsap5na oa_p5 ob_p5 da_p5 vss nmos_lvt nfin=1 l=21n
Nsap5nb ob_p5 oa_p5 db_p5 vss nmos_lvt nfin=1 l=21n
Nsap5pa oa_p5 ob_p5 vdd vdd pmos_lvt nfin=1 l=21n
Nsap5pb ob_p5 oa_p5 vdd vdd pmos_lvt nfin=1 l=21n
Nsap5ra oa_p5 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap5rb ob_p5 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap5wa hold_p5 oa_p5 vdd vdd pmos_lvt nfin=2 l=21n
Nsap5wb p5 ob_p5 vdd vdd pmos_lvt nfin=2 l=21n
Nsap5ka hold_p5 p5 vdd vdd pmos_rvt nfin=1 l=42n
Nsap5kb hold_p5 p5 vss vss nmos_rvt nfin=1 l=42n
Nsap5kc p5 hold_p5 vdd vdd pmos_rvt nfin=1 l=42n
Nsap5kd p5 hold_p5 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p5 tail_p5 vss {cwire}
Cw_da_p5 da_p5 vss {cwire}
Cw_db_p5 db_p5 vss {cwire}
Cw_oa_p5 oa_p5 vss {cwire}
Cw_ob_p5 ob_p5 vss {cwire}
Cw_hold_p5 hold_p5 vss {cwire}

Nsap6tail tail_p6 strobe vss vss nmos_lvt nfin=2 l=21n
Nsap6ina da_p6 tap6_n tail_p6 vss nmos_lvt nfin=2 l=21n
Nsap6inb db_p6 vmid tail_p6 vss nmos_lvt nfin=2 l=21n
Nsap6na oa_p6 ob_p6 da_p6 vss nmos_lvt nfin=1 l=21n
Nsap6nb ob_p6 oa_p6 db_p6 vss nmos_lvt nfin=1 l=21n
Nsap6pa oa_p6 ob_p6 vdd vdd pmos_lvt nfin=1 l=21n
Nsap6pb ob_p6 oa_p6 vdd vdd pmos_lvt nfin=1 l=21n
Nsap6ra oa_p6 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap6rb ob_p6 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsap6wa hold_p6 oa_p6 vdd vdd pmos_lvt nfin=2 l=21n
Nsap6wb p6 ob_p6 vdd vdd pmos_lvt nfin=2 l=21n
Nsap6ka hold_p6 p6 vdd vdd pmos_rvt nfin=1 l=42n
Nsap6kb hold_p6 p6 vss vss nmos_rvt nfin=1 l=42n
Nsap6kc p6 hold_p6 vdd vdd pmos_rvt nfin=1 l=42n
Nsap6kd p6 hold_p6 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_p6 tail_p6 vss {cwire}
Cw_da_p6 da_p6 vss {cwire}
Cw_db_p6 db_p6 vss {cwire}
Cw_oa_p6 oa_p6 vss {cwire}
Cw_ob_p6 ob_p6 vss {cwire}
Cw_hold_p6 hold_p6 vss {cwire}

Nsac0tail tail_c0 strobe vss vss nmos_lvt nfin=2 l=21n
Nsac0ina da_c0 count0_bar tail_c0 vss nmos_lvt nfin=2 l=21n
Nsac0inb db_c0 vmid tail_c0 vss nmos_lvt nfin=2 l=21n
Nsac0na oa_c0 ob_c0 da_c0 vss nmos_lvt nfin=1 l=21n
Nsac0nb ob_c0 oa_c0 db_c0 vss nmos_lvt nfin=1 l=21n
Nsac0pa oa_c0 ob_c0 vdd vdd pmos_lvt nfin=1 l=21n
Nsac0pb ob_c0 oa_c0 vdd vdd pmos_lvt nfin=1 l=21n
Nsac0ra oa_c0 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac0rb ob_c0 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac0wa c0 oa_c0 vdd vdd pmos_lvt nfin=2 l=21n
Nsac0wb hold_c0 ob_c0 vdd vdd pmos_lvt nfin=2 l=21n
Nsac0ka c0 hold_c0 vdd vdd pmos_rvt nfin=1 l=42n
Nsac0kb c0 hold_c0 vss vss nmos_rvt nfin=1 l=42n
Nsac0kc hold_c0 c0 vdd vdd pmos_rvt nfin=1 l=42n
Nsac0kd hold_c0 c0 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_c0 tail_c0 vss {cwire}
Cw_da_c0 da_c0 vss {cwire}
Cw_db_c0 db_c0 vss {cwire}
Cw_oa_c0 oa_c0 vss {cwire}
Cw_ob_c0 ob_c0 vss {cwire}
Cw_hold_c0 hold_c0 vss {cwire}

Nsac1tail tail_c1 strobe vss vss nmos_lvt nfin=2 l=21n
Nsac1ina da_c1 count1_bar tail_c1 vss nmos_lvt nfin=2 l=21n
Nsac1inb db_c1 vmid tail_c1 vss nmos_lvt nfin=2 l=21n
Nsac1na oa_c1 ob_c1 da_c1 vss nmos_lvt nfin=1 l=21n
Nsac1nb ob_c1 oa_c1 db_c1 vss nmos_lvt nfin=1 l=21n
Nsac1pa oa_c1 ob_c1 vdd vdd pmos_lvt nfin=1 l=21n
Nsac1pb ob_c1 oa_c1 vdd vdd pmos_lvt nfin=1 l=21n
Nsac1ra oa_c1 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac1rb ob_c1 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac1wa c1 oa_c1 vdd vdd pmos_lvt nfin=2 l=21n
Nsac1wb hold_c1 ob_c1 vdd vdd pmos_lvt nfin=2 l=21n
Nsac1ka c1 hold_c1 vdd vdd pmos_rvt nfin=1 l=42n
Nsac1kb c1 hold_c1 vss vss nmos_rvt nfin=1 l=42n
Nsac1kc hold_c1 c1 vdd vdd pmos_rvt nfin=1 l=42n
Nsac1kd hold_c1 c1 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_c1 tail_c1 vss {cwire}
Cw_da_c1 da_c1 vss {cwire}
Cw_db_c1 db_c1 vss {cwire}
Cw_oa_c1 oa_c1 vss {cwire}
Cw_ob_c1 ob_c1 vss {cwire}
Cw_hold_c1 hold_c1 vss {cwire}

Nsac2tail tail_c2 strobe vss vss nmos_lvt nfin=2 l=21n
Nsac2ina da_c2 count2_bar tail_c2 vss nmos_lvt nfin=2 l=21n
Nsac2inb db_c2 vmid tail_c2 vss nmos_lvt nfin=2 l=21n
Nsac2na oa_c2 ob_c2 da_c2 vss nmos_lvt nfin=1 l=21n
Nsac2nb ob_c2 oa_c2 db_c2 vss nmos_lvt nfin=1 l=21n
Nsac2pa oa_c2 ob_c2 vdd vdd pmos_lvt nfin=1 l=21n
Nsac2pb ob_c2 oa_c2 vdd vdd pmos_lvt nfin=1 l=21n
Nsac2ra oa_c2 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac2rb ob_c2 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac2wa c2 oa_c2 vdd vdd pmos_lvt nfin=2 l=21n
Nsac2wb hold_c2 ob_c2 vdd vdd pmos_lvt nfin=2 l=21n
Nsac2ka c2 hold_c2 vdd vdd pmos_rvt nfin=1 l=42n
Nsac2kb c2 hold_c2 vss vss nmos_rvt nfin=1 l=42n
Nsac2kc hold_c2 c2 vdd vdd pmos_rvt nfin=1 l=42n
Nsac2kd hold_c2 c2 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_c2 tail_c2 vss {cwire}
Cw_da_c2 da_c2 vss {cwire}
Cw_db_c2 db_c2 vss {cwire}
Cw_oa_c2 oa_c2 vss {cwire}
Cw_ob_c2 ob_c2 vss {cwire}
Cw_hold_c2 hold_c2 vss {cwire}

Nsac3tail tail_c3 strobe vss vss nmos_lvt nfin=2 l=21n
Nsac3ina da_c3 count3_bar tail_c3 vss nmos_lvt nfin=2 l=21n
Nsac3inb db_c3 vmid tail_c3 vss nmos_lvt nfin=2 l=21n
Nsac3na oa_c3 ob_c3 da_c3 vss nmos_lvt nfin=1 l=21n
Nsac3nb ob_c3 oa_c3 db_c3 vss nmos_lvt nfin=1 l=21n
Nsac3pa oa_c3 ob_c3 vdd vdd pmos_lvt nfin=1 l=21n
Nsac3pb ob_c3 oa_c3 vdd vdd pmos_lvt nfin=1 l=21n
Nsac3ra oa_c3 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac3rb ob_c3 strobe vdd vdd pmos_lvt nfin=1 l=21n
Nsac3wa c3 oa_c3 vdd vdd pmos_lvt nfin=2 l=21n
Nsac3wb hold_c3 ob_c3 vdd vdd pmos_lvt nfin=2 l=21n
Nsac3ka c3 hold_c3 vdd vdd pmos_rvt nfin=1 l=42n
Nsac3kb c3 hold_c3 vss vss nmos_rvt nfin=1 l=42n
Nsac3kc hold_c3 c3 vdd vdd pmos_rvt nfin=1 l=42n
Nsac3kd hold_c3 c3 vss vss nmos_rvt nfin=1 l=42n
Cw_tail_c3 tail_c3 vss {cwire}
Cw_da_c3 da_c3 vss {cwire}
Cw_db_c3 db_c3 vss {cwire}
Cw_oa_c3 oa_c3 vss {cwire}
Cw_ob_c3 ob_c3 vss {cwire}
Cw_hold_c3 hold_c3 vss {cwire}

.ends
