.subckt gro_tdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd vss

* enable buffers
* the footers take en and the headers en_n through equal two-stage chains, so both switch at the
* same moment, and the 84 fins of gating stay off the gate's own drivers
* the gating devices start and stop where their gates cross an sram threshold, so fast edges at
* en_foot and en_bar keep that crossing close to the mid-rail of en
Nenbufp en_buf_n en vdd vdd pmos_lvt nfin=8 l=21n  $ fanout of four into the driver
Nenbufn en_buf_n en vss vss nmos_lvt nfin=8 l=21n
Nenfootp en_foot en_buf_n vdd vdd pmos_lvt nfin=32 l=21n  $ seven 6-fin footers
Nenfootn en_foot en_buf_n vss vss nmos_lvt nfin=32 l=21n
Nenbarbufp en_bar_buf en_n vdd vdd pmos_lvt nfin=8 l=21n
Nenbarbufn en_bar_buf en_n vss vss nmos_lvt nfin=8 l=21n
Nenheadp en_bar en_bar_buf vdd vdd pmos_lvt nfin=32 l=21n  $ seven 6-fin headers
Nenheadn en_bar en_bar_buf vss vss nmos_lvt nfin=32 l=21n
Nenbarload vss en_bar vss vss nmos_lvt nfin=2 l=21n  $ matches the rest-timer clear on en_foot
Cw_en_buf_n en_buf_n vss {cwire}
Cw_en_foot en_foot vss {cwire}
Cw_en_bar_buf en_bar_buf vss {cwire}
Cw_en_bar en_bar vss {cwire}

* gated ring
* the gating pair sits next to the output rather than at the rails, because floating virtual rails
* kept feeding the stopped nodes and moved them by about 25 mV over a 4 ns hold
* six fins on every device make the wire load a small share of each node, so doubled wires move
* the step by about 12% at ss_hot; slvt at 96 nm sets the step near 20 ps at ff_cold and keeps the
* corner spread lower than lvt; sram gating devices for low hold leakage
Nup0 top0 ring6 vdd vdd pmos_slvt nfin=6 l=96n
Nhead0 ring0 en_bar top0 vdd pmos_sram nfin=6 l=21n
Nfoot0 ring0 en_foot bottom0 vss nmos_sram nfin=6 l=21n
Ndown0 bottom0 ring6 vss vss nmos_slvt nfin=6 l=96n
Nup1 top1 ring0 vdd vdd pmos_slvt nfin=6 l=96n
Nhead1 ring1 en_bar top1 vdd pmos_sram nfin=6 l=21n
Nfoot1 ring1 en_foot bottom1 vss nmos_sram nfin=6 l=21n
Ndown1 bottom1 ring0 vss vss nmos_slvt nfin=6 l=96n
Nup2 top2 ring1 vdd vdd pmos_slvt nfin=6 l=96n
Nhead2 ring2 en_bar top2 vdd pmos_sram nfin=6 l=21n
Nfoot2 ring2 en_foot bottom2 vss nmos_sram nfin=6 l=21n
Ndown2 bottom2 ring1 vss vss nmos_slvt nfin=6 l=96n
Nup3 top3 ring2 vdd vdd pmos_slvt nfin=6 l=96n
Nhead3 ring3 en_bar top3 vdd pmos_sram nfin=6 l=21n
Nfoot3 ring3 en_foot bottom3 vss nmos_sram nfin=6 l=21n
Ndown3 bottom3 ring2 vss vss nmos_slvt nfin=6 l=96n
Nup4 top4 ring3 vdd vdd pmos_slvt nfin=6 l=96n
Nhead4 ring4 en_bar top4 vdd pmos_sram nfin=6 l=21n
Nfoot4 ring4 en_foot bottom4 vss nmos_sram nfin=6 l=21n
Ndown4 bottom4 ring3 vss vss nmos_slvt nfin=6 l=96n
Nup5 top5 ring4 vdd vdd pmos_slvt nfin=6 l=96n
Nhead5 ring5 en_bar top5 vdd pmos_sram nfin=6 l=21n
Nfoot5 ring5 en_foot bottom5 vss nmos_sram nfin=6 l=21n
Ndown5 bottom5 ring4 vss vss nmos_slvt nfin=6 l=96n
Nup6 top6 ring5 vdd vdd pmos_slvt nfin=6 l=96n
Nhead6 ring6 en_bar top6 vdd pmos_sram nfin=6 l=21n
Nfoot6 ring6 en_foot bottom6 vss nmos_sram nfin=6 l=21n
Ndown6 bottom6 ring5 vss vss nmos_slvt nfin=6 l=96n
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
* the copy is a latch that closes with the ring, because a held ring node drifts toward mid-rail
* over a few hundred ns at 125 C and would otherwise clock the counter while the ring rests
Ntap0a tap0_up tap0_n vdd vdd pmos_lvt nfin=3 l=21n  $ counter clock and p0 flop
Ntap0b tap0 en_bar tap0_up vdd pmos_lvt nfin=3 l=21n
Ntap0c tap0 en_foot tap0_down vss nmos_lvt nfin=3 l=21n
Ntap0d tap0_down tap0_n vss vss nmos_lvt nfin=3 l=21n
Ntap0e tap0_keep tap0 vdd vdd pmos_lvt nfin=1 l=21n
Ntap0f tap0_keep tap0 vss vss nmos_lvt nfin=1 l=21n
Ntap0g tap0_keep_up tap0_keep vdd vdd pmos_lvt nfin=1 l=21n
Ntap0h tap0 en_foot tap0_keep_up vdd pmos_lvt nfin=1 l=21n
Ntap0i tap0 en_bar tap0_keep_down vss nmos_lvt nfin=1 l=21n
Ntap0j tap0_keep_down tap0_keep vss vss nmos_lvt nfin=1 l=21n
Cw_tap0_n tap0_n vss {cwire}
Cw_tap1_n tap1_n vss {cwire}
Cw_tap2_n tap2_n vss {cwire}
Cw_tap3_n tap3_n vss {cwire}
Cw_tap4_n tap4_n vss {cwire}
Cw_tap5_n tap5_n vss {cwire}
Cw_tap6_n tap6_n vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap0_up tap0_up vss {cwire}
Cw_tap0_down tap0_down vss {cwire}
Cw_tap0_keep tap0_keep vss {cwire}
Cw_tap0_keep_up tap0_keep_up vss {cwire}
Cw_tap0_keep_down tap0_keep_down vss {cwire}

* rest timer and ring keepers
* rest charges through 1 Mohm while the ring is held and each gate clears it, so the keepers turn on
* 18 to 40 ns into a hold, far beyond the 3.8 ns rests of lock; a held ring node drifts toward vdd by
* about 1 mV/ns at 125 C and would cross the tap thresholds after a few hundred ns
* two inverters square the ramp, because keepers driven from the ramp itself moved the half-switched
* node of a 3.8 ns rest by 0.03 raw step at ss_hot
Rrest vdd rest {1meg*rscale}
Crest rest vss {40f*cscale}
Nrestclear rest en_foot vss vss nmos_lvt nfin=2 l=21n  $ clears 40 fF within the shortest gate
Nrestinvp rest_n rest vdd vdd pmos_lvt nfin=1 l=21n
Nrestinvn rest_n rest vss vss nmos_lvt nfin=1 l=21n
Nkeepp keep rest_n vdd vdd pmos_lvt nfin=1 l=21n
Nkeepn keep rest_n vss vss nmos_lvt nfin=1 l=21n
Cw_rest rest vss {cwire}
Cw_rest_n rest_n vss {cwire}
Cw_keep keep vss {cwire}
Nkeep0a ring0 keep keep0_down vss nmos_sram nfin=1 l=21n  $ minimum sram, so the idle keeper adds little load and leakage to the ring
Nkeep0b keep0_down tap0_n vss vss nmos_sram nfin=1 l=21n
Nkeep0c ring0 rest_n keep0_up vdd pmos_sram nfin=1 l=21n
Nkeep0d keep0_up tap0_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep1a ring1 keep keep1_down vss nmos_sram nfin=1 l=21n
Nkeep1b keep1_down tap1_n vss vss nmos_sram nfin=1 l=21n
Nkeep1c ring1 rest_n keep1_up vdd pmos_sram nfin=1 l=21n
Nkeep1d keep1_up tap1_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep2a ring2 keep keep2_down vss nmos_sram nfin=1 l=21n
Nkeep2b keep2_down tap2_n vss vss nmos_sram nfin=1 l=21n
Nkeep2c ring2 rest_n keep2_up vdd pmos_sram nfin=1 l=21n
Nkeep2d keep2_up tap2_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep3a ring3 keep keep3_down vss nmos_sram nfin=1 l=21n
Nkeep3b keep3_down tap3_n vss vss nmos_sram nfin=1 l=21n
Nkeep3c ring3 rest_n keep3_up vdd pmos_sram nfin=1 l=21n
Nkeep3d keep3_up tap3_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep4a ring4 keep keep4_down vss nmos_sram nfin=1 l=21n
Nkeep4b keep4_down tap4_n vss vss nmos_sram nfin=1 l=21n
Nkeep4c ring4 rest_n keep4_up vdd pmos_sram nfin=1 l=21n
Nkeep4d keep4_up tap4_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep5a ring5 keep keep5_down vss nmos_sram nfin=1 l=21n
Nkeep5b keep5_down tap5_n vss vss nmos_sram nfin=1 l=21n
Nkeep5c ring5 rest_n keep5_up vdd pmos_sram nfin=1 l=21n
Nkeep5d keep5_up tap5_n vdd vdd pmos_sram nfin=1 l=21n
Nkeep6a ring6 keep keep6_down vss nmos_sram nfin=1 l=21n
Nkeep6b keep6_down tap6_n vss vss nmos_sram nfin=1 l=21n
Nkeep6c ring6 rest_n keep6_up vdd pmos_sram nfin=1 l=21n
Nkeep6d keep6_up tap6_n vdd vdd pmos_sram nfin=1 l=21n
Cw_keep0_down keep0_down vss {cwire}
Cw_keep0_up keep0_up vss {cwire}
Cw_keep1_down keep1_down vss {cwire}
Cw_keep1_up keep1_up vss {cwire}
Cw_keep2_down keep2_down vss {cwire}
Cw_keep2_up keep2_up vss {cwire}
Cw_keep3_down keep3_down vss {cwire}
Cw_keep3_up keep3_up vss {cwire}
Cw_keep4_down keep4_down vss {cwire}
Cw_keep4_up keep4_up vss {cwire}
Cw_keep5_down keep5_down vss {cwire}
Cw_keep5_up keep5_up vss {cwire}
Cw_keep6_down keep6_down vss {cwire}
Cw_keep6_up keep6_up vss {cwire}

* ripple counter
* static master-slave toggle flops in clocked-inverter form, so a count holds on either clock level
* for as long as the ring rests; each stage steps as its clock rises (stage 0 on tap0, stage k on
* count k-1), and the local complement lags the clock, which only the clocked-inverter form tolerates
Ncnt0a clock0_n tap0 vdd vdd pmos_lvt nfin=2 l=21n  $ local clock complement, sharp so the overlap stays short
Ncnt0b clock0_n tap0 vss vss nmos_lvt nfin=2 l=21n
Ncnt0c mup0 count0_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0d master0 tap0 mup0 vdd pmos_lvt nfin=1 l=21n
Ncnt0e master0 clock0_n mdown0 vss nmos_lvt nfin=1 l=21n
Ncnt0f mdown0 count0_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt0g master0_bar master0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0h master0_bar master0 vss vss nmos_lvt nfin=1 l=21n
Ncnt0i mkup0 master0_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0j master0 clock0_n mkup0 vdd pmos_lvt nfin=1 l=21n
Ncnt0k master0 tap0 mkdown0 vss nmos_lvt nfin=1 l=21n
Ncnt0l mkdown0 master0_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt0m sup0 master0 vdd vdd pmos_lvt nfin=2 l=21n  $ drives the next stage's clock
Ncnt0n count0 clock0_n sup0 vdd pmos_lvt nfin=2 l=21n
Ncnt0o count0 tap0 sdown0 vss nmos_lvt nfin=2 l=21n
Ncnt0p sdown0 master0 vss vss nmos_lvt nfin=2 l=21n
Ncnt0q count0_bar count0 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0r count0_bar count0 vss vss nmos_lvt nfin=1 l=21n
Ncnt0s skup0 count0_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt0t count0 tap0 skup0 vdd pmos_lvt nfin=1 l=21n
Ncnt0u count0 clock0_n skdown0 vss nmos_lvt nfin=1 l=21n
Ncnt0v skdown0 count0_bar vss vss nmos_lvt nfin=1 l=21n
Cw_clock0_n clock0_n vss {cwire}
Cw_mup0 mup0 vss {cwire}
Cw_mdown0 mdown0 vss {cwire}
Cw_master0 master0 vss {cwire}
Cw_master0_bar master0_bar vss {cwire}
Cw_mkup0 mkup0 vss {cwire}
Cw_mkdown0 mkdown0 vss {cwire}
Cw_sup0 sup0 vss {cwire}
Cw_sdown0 sdown0 vss {cwire}
Cw_count0 count0 vss {cwire}
Cw_count0_bar count0_bar vss {cwire}
Cw_skup0 skup0 vss {cwire}
Cw_skdown0 skdown0 vss {cwire}
Ncnt1a clock1_n count0 vdd vdd pmos_lvt nfin=2 l=21n  $ local clock complement, sharp so the overlap stays short
Ncnt1b clock1_n count0 vss vss nmos_lvt nfin=2 l=21n
Ncnt1c mup1 count1_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1d master1 count0 mup1 vdd pmos_lvt nfin=1 l=21n
Ncnt1e master1 clock1_n mdown1 vss nmos_lvt nfin=1 l=21n
Ncnt1f mdown1 count1_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt1g master1_bar master1 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1h master1_bar master1 vss vss nmos_lvt nfin=1 l=21n
Ncnt1i mkup1 master1_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1j master1 clock1_n mkup1 vdd pmos_lvt nfin=1 l=21n
Ncnt1k master1 count0 mkdown1 vss nmos_lvt nfin=1 l=21n
Ncnt1l mkdown1 master1_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt1m sup1 master1 vdd vdd pmos_lvt nfin=2 l=21n  $ drives the next stage's clock
Ncnt1n count1 clock1_n sup1 vdd pmos_lvt nfin=2 l=21n
Ncnt1o count1 count0 sdown1 vss nmos_lvt nfin=2 l=21n
Ncnt1p sdown1 master1 vss vss nmos_lvt nfin=2 l=21n
Ncnt1q count1_bar count1 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1r count1_bar count1 vss vss nmos_lvt nfin=1 l=21n
Ncnt1s skup1 count1_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt1t count1 count0 skup1 vdd pmos_lvt nfin=1 l=21n
Ncnt1u count1 clock1_n skdown1 vss nmos_lvt nfin=1 l=21n
Ncnt1v skdown1 count1_bar vss vss nmos_lvt nfin=1 l=21n
Cw_clock1_n clock1_n vss {cwire}
Cw_mup1 mup1 vss {cwire}
Cw_mdown1 mdown1 vss {cwire}
Cw_master1 master1 vss {cwire}
Cw_master1_bar master1_bar vss {cwire}
Cw_mkup1 mkup1 vss {cwire}
Cw_mkdown1 mkdown1 vss {cwire}
Cw_sup1 sup1 vss {cwire}
Cw_sdown1 sdown1 vss {cwire}
Cw_count1 count1 vss {cwire}
Cw_count1_bar count1_bar vss {cwire}
Cw_skup1 skup1 vss {cwire}
Cw_skdown1 skdown1 vss {cwire}
Ncnt2a clock2_n count1 vdd vdd pmos_lvt nfin=2 l=21n  $ local clock complement, sharp so the overlap stays short
Ncnt2b clock2_n count1 vss vss nmos_lvt nfin=2 l=21n
Ncnt2c mup2 count2_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2d master2 count1 mup2 vdd pmos_lvt nfin=1 l=21n
Ncnt2e master2 clock2_n mdown2 vss nmos_lvt nfin=1 l=21n
Ncnt2f mdown2 count2_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt2g master2_bar master2 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2h master2_bar master2 vss vss nmos_lvt nfin=1 l=21n
Ncnt2i mkup2 master2_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2j master2 clock2_n mkup2 vdd pmos_lvt nfin=1 l=21n
Ncnt2k master2 count1 mkdown2 vss nmos_lvt nfin=1 l=21n
Ncnt2l mkdown2 master2_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt2m sup2 master2 vdd vdd pmos_lvt nfin=2 l=21n  $ drives the next stage's clock
Ncnt2n count2 clock2_n sup2 vdd pmos_lvt nfin=2 l=21n
Ncnt2o count2 count1 sdown2 vss nmos_lvt nfin=2 l=21n
Ncnt2p sdown2 master2 vss vss nmos_lvt nfin=2 l=21n
Ncnt2q count2_bar count2 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2r count2_bar count2 vss vss nmos_lvt nfin=1 l=21n
Ncnt2s skup2 count2_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt2t count2 count1 skup2 vdd pmos_lvt nfin=1 l=21n
Ncnt2u count2 clock2_n skdown2 vss nmos_lvt nfin=1 l=21n
Ncnt2v skdown2 count2_bar vss vss nmos_lvt nfin=1 l=21n
Cw_clock2_n clock2_n vss {cwire}
Cw_mup2 mup2 vss {cwire}
Cw_mdown2 mdown2 vss {cwire}
Cw_master2 master2 vss {cwire}
Cw_master2_bar master2_bar vss {cwire}
Cw_mkup2 mkup2 vss {cwire}
Cw_mkdown2 mkdown2 vss {cwire}
Cw_sup2 sup2 vss {cwire}
Cw_sdown2 sdown2 vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_count2_bar count2_bar vss {cwire}
Cw_skup2 skup2 vss {cwire}
Cw_skdown2 skdown2 vss {cwire}
Ncnt3a clock3_n count2 vdd vdd pmos_lvt nfin=2 l=21n  $ local clock complement, sharp so the overlap stays short
Ncnt3b clock3_n count2 vss vss nmos_lvt nfin=2 l=21n
Ncnt3c mup3 count3_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3d master3 count2 mup3 vdd pmos_lvt nfin=1 l=21n
Ncnt3e master3 clock3_n mdown3 vss nmos_lvt nfin=1 l=21n
Ncnt3f mdown3 count3_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt3g master3_bar master3 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3h master3_bar master3 vss vss nmos_lvt nfin=1 l=21n
Ncnt3i mkup3 master3_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3j master3 clock3_n mkup3 vdd pmos_lvt nfin=1 l=21n
Ncnt3k master3 count2 mkdown3 vss nmos_lvt nfin=1 l=21n
Ncnt3l mkdown3 master3_bar vss vss nmos_lvt nfin=1 l=21n
Ncnt3m sup3 master3 vdd vdd pmos_lvt nfin=2 l=21n  $ drives the next stage's clock
Ncnt3n count3 clock3_n sup3 vdd pmos_lvt nfin=2 l=21n
Ncnt3o count3 count2 sdown3 vss nmos_lvt nfin=2 l=21n
Ncnt3p sdown3 master3 vss vss nmos_lvt nfin=2 l=21n
Ncnt3q count3_bar count3 vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3r count3_bar count3 vss vss nmos_lvt nfin=1 l=21n
Ncnt3s skup3 count3_bar vdd vdd pmos_lvt nfin=1 l=21n
Ncnt3t count3 count2 skup3 vdd pmos_lvt nfin=1 l=21n
Ncnt3u count3 clock3_n skdown3 vss nmos_lvt nfin=1 l=21n
Ncnt3v skdown3 count3_bar vss vss nmos_lvt nfin=1 l=21n
Cw_clock3_n clock3_n vss {cwire}
Cw_mup3 mup3 vss {cwire}
Cw_mdown3 mdown3 vss {cwire}
Cw_master3 master3 vss {cwire}
Cw_master3_bar master3_bar vss {cwire}
Cw_mkup3 mkup3 vss {cwire}
Cw_mkdown3 mkdown3 vss {cwire}
Cw_sup3 sup3 vss {cwire}
Cw_sdown3 sdown3 vss {cwire}
Cw_count3 count3 vss {cwire}
Cw_count3_bar count3_bar vss {cwire}
Cw_skup3 skup3 vss {cwire}
Cw_skdown3 skdown3 vss {cwire}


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
