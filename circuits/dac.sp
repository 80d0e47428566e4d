.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vset vdd vss

* bias
Rbn vdd vbn {40k*rscale}
Nbn vbn vbn vss vss nmos_lvt nfin=4 l=42n  $ 10 uA reference for the vh tail and sink
Rbp vbp vss {40k*rscale}
Nbp vbp vbp vdd vdd pmos_lvt nfin=4 l=42n  $ 10 uA reference for the vl tail and source
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}

* reference divider
Rdiv1 vdd tap_h {100k*rscale}
Rdiv2 tap_h tap_l {250k*rscale}
Rdiv3 tap_l vss {350k*rscale}
Cw_tap_h tap_h vss {cwire}
Cw_tap_l tap_l vss {cwire}

* two-section filters
* the second section is 200 kohm and 40 pF because at 50 kohm and 20 pF its resistor
* still left 4 nV/rtHz on vset at 1 MHz
* each 20 pF needs about 1000 um2 of thin-oxide mos capacitor
Rfh1 tap_h fh1 {50k*rscale}
Cfh1 fh1 vss {20p*cscale}
Rfh2 fh1 fh2 {200k*rscale}
Cfh2 fh2 vss {40p*cscale}
Rfl1 tap_l fl1 {50k*rscale}
Cfl1 fl1 vss {20p*cscale}
Rfl2 fl1 fl2 {200k*rscale}
Cfl2 fl2 vss {40p*cscale}
Cw_fh1 fh1 vss {cwire}
Cw_fh2 fh2 vss {cwire}
Cw_fl1 fl1 vss {cwire}
Cw_fl2 fl2 vss {cwire}

* vh follower
* two wide-band gain stages ahead of the pass device, with the output as the dominant pole
* the 1 ohm in series with each 100 pF adds a zero near 1.6 GHz, which damps the crossover
* at 0.5 to 1.5 GHz, and the output stays below 2 ohm up to 250 MHz at every code
Nth th vbn vss vss nmos_lvt nfin=80 l=42n  $ 20x mirror for a 190 uA tail
Nih1 hdiode fh2 th vss nmos_lvt nfin=160 l=21n  $ lvt for a lower tail node, which leaves the pair and load drain room at ss_hot
Nih2 hfirst vh th vss nmos_lvt nfin=160 l=21n  $ matched to nih1
Nlh1 hdiode hdiode vdd vdd pmos_slvt nfin=192 l=21n  $ low vsg leaves drain room for the pair at 0.6 V
Nlh2 hfirst hdiode vdd vdd pmos_slvt nfin=192 l=21n  $ matched to nlh1
Nah hgate hfirst vdd vdd pmos_slvt nfin=192 l=21n  $ the load's current density for no offset at balance
Nsh hgate vbn vss vss nmos_lvt nfin=40 l=42n  $ 100 uA keeps the pass gate pole above 1.5 GHz
Nph vh hgate vdd vdd pmos_slvt nfin=360 l=21n  $ 0.6 to 1.0 mA at 0.1 V headroom, gm for 1 ohm at ss_hot
Cw_th th vss {cwire}
Cw_hdiode hdiode vss {cwire}
Cw_hfirst hfirst vss {cwire}
Cw_hgate hgate vss {cwire}

* vl follower
Ntl tl vbp vdd vdd pmos_lvt nfin=80 l=42n  $ 20x mirror, 160 uA with 0.17 V across it
Nil1 ldiode fl2 tl vdd pmos_slvt nfin=160 l=21n  $ wide slvt pair in weak inversion for gm
Nil2 lfirst vl tl vdd pmos_slvt nfin=160 l=21n  $ matched to nil1
Nll1 ldiode ldiode vss vss nmos_lvt nfin=32 l=21n  $ lvt and narrow to lower the load noise
Nll2 lfirst ldiode vss vss nmos_lvt nfin=32 l=21n  $ matched to nll1
Nal lgate lfirst vss vss nmos_lvt nfin=16 l=21n  $ half the load at half its current for no offset at balance
Nsl lgate vbp vdd vdd pmos_lvt nfin=20 l=42n  $ 45 uA puts the pass gate pole near 1.5 GHz
Npl vl lgate vss vss nmos_slvt nfin=60 l=21n  $ sinks 0.6 to 1.1 mA, small for a high gate pole
Cw_tl tl vss {cwire}
Cw_ldiode ldiode vss {cwire}
Cw_lfirst lfirst vss {cwire}
Cw_lgate lgate vss {cwire}

* reference decoupling and bleed
* each 100 pF needs about 10000 um2 of thin-oxide mos capacitor
* the bleed holds both pass devices near 0.6 mA at every code, so their gm and the loop
* gain barely move with the ladder current
* a dc solution needs nodesets of 0.6 V on vh and 0.35 V on vl, because ngspice otherwise
* falls back to a transient op that ends long before the filters settle
Chdec vh hesr {100p*cscale}
Rhesr hesr vss {1*rscale}
Cldec vl lesr {100p*cscale}
Rlesr lesr vss {1*rscale}
Rbleed vh vl {400*rscale}
Cw_vh vh vss {cwire}
Cw_vl vl vss {cwire}
Cw_hesr hesr vss {cwire}
Cw_lesr lesr vss {cwire}

* bit complements
* 8 fins drive the switch gates of each leg within about 50 ps
Npc0 b0 d0 vdd vdd pmos_lvt nfin=8 l=21n
Nnc0 b0 d0 vss vss nmos_lvt nfin=8 l=21n
Npc1 b1 d1 vdd vdd pmos_lvt nfin=8 l=21n
Nnc1 b1 d1 vss vss nmos_lvt nfin=8 l=21n
Npc2 b2 d2 vdd vdd pmos_lvt nfin=8 l=21n
Nnc2 b2 d2 vss vss nmos_lvt nfin=8 l=21n
Npc3 b3 d3 vdd vdd pmos_lvt nfin=8 l=21n
Nnc3 b3 d3 vss vss nmos_lvt nfin=8 l=21n
Npc4 b4 d4 vdd vdd pmos_lvt nfin=8 l=21n
Nnc4 b4 d4 vss vss nmos_lvt nfin=8 l=21n
Npc5 b5 d5 vdd vdd pmos_lvt nfin=8 l=21n
Nnc5 b5 d5 vss vss nmos_lvt nfin=8 l=21n
Npc6 b6 d6 vdd vdd pmos_lvt nfin=8 l=21n
Nnc6 b6 d6 vss vss nmos_lvt nfin=8 l=21n
Npc7 b7 d7 vdd vdd pmos_lvt nfin=8 l=21n
Nnc7 b7 d7 vss vss nmos_lvt nfin=8 l=21n
Npc8 b8 d8 vdd vdd pmos_lvt nfin=8 l=21n
Nnc8 b8 d8 vss vss nmos_lvt nfin=8 l=21n
Npc9 b9 d9 vdd vdd pmos_lvt nfin=8 l=21n
Nnc9 b9 d9 vss vss nmos_lvt nfin=8 l=21n

* leg switches
* the nmos has only vdd less vl of gate drive, and both devices run about 4.8 ohm at tt
* and 7 to 7.6 ohm at ss_hot, twice the width that matching alone needs, because a
* reference offset moves the pmos and nmos apart and that difference sets the carry error
Nps0 s0 b0 vh vdd pmos_lvt nfin=1760 l=21n
Nns0 s0 b0 vl vss nmos_slvt nfin=1880 l=21n
Nps1 s1 b1 vh vdd pmos_lvt nfin=1760 l=21n
Nns1 s1 b1 vl vss nmos_slvt nfin=1880 l=21n
Nps2 s2 b2 vh vdd pmos_lvt nfin=1760 l=21n
Nns2 s2 b2 vl vss nmos_slvt nfin=1880 l=21n
Nps3 s3 b3 vh vdd pmos_lvt nfin=1760 l=21n
Nns3 s3 b3 vl vss nmos_slvt nfin=1880 l=21n
Nps4 s4 b4 vh vdd pmos_lvt nfin=1760 l=21n
Nns4 s4 b4 vl vss nmos_slvt nfin=1880 l=21n
Nps5 s5 b5 vh vdd pmos_lvt nfin=1760 l=21n
Nns5 s5 b5 vl vss nmos_slvt nfin=1880 l=21n
Nps6 s6 b6 vh vdd pmos_lvt nfin=1760 l=21n
Nns6 s6 b6 vl vss nmos_slvt nfin=1880 l=21n
Nps7 s7 b7 vh vdd pmos_lvt nfin=1760 l=21n
Nns7 s7 b7 vl vss nmos_slvt nfin=1880 l=21n
Nps8 s8 b8 vh vdd pmos_lvt nfin=1760 l=21n
Nns8 s8 b8 vl vss nmos_slvt nfin=1880 l=21n
Nps9 s9 b9 vh vdd pmos_lvt nfin=1760 l=21n
Nns9 s9 b9 vl vss nmos_slvt nfin=1880 l=21n

* r-2r ladder
* unit 800 ohm holds the ladder noise near 3.6 nV/rtHz at tt
* the termination carries an always-on nmos of a leg's size, and every rung a transmission
* gate of twice a leg's widths, so each branch keeps its 2:1 ratio as the switches move
* over corners and against rscale
* the always-on gates take vdd through a low-pass, because 1.6 pF of gate capacitance
* on the rung nodes otherwise couples supply ripple straight into vset
Rrung vdd rungon {100k*rscale}
Crung rungon vss {2p*cscale}
Cw_rungon rungon vss {cwire}
Rl0 s0 n0 {1600*rscale}
Rl1 s1 n1 {1600*rscale}
Rl2 s2 n2 {1600*rscale}
Rl3 s3 n3 {1600*rscale}
Rl4 s4 n4 {1600*rscale}
Rl5 s5 n5 {1600*rscale}
Rl6 s6 n6 {1600*rscale}
Rl7 s7 n7 {1600*rscale}
Rl8 s8 n8 {1600*rscale}
Rl9 s9 vset {1600*rscale}
Rterm n0 term {1600*rscale}
Nterm term rungon vl vss nmos_slvt nfin=1880 l=21n  $ a leg's nmos at a leg's gate drive
Rs0 n0 r0 {800*rscale}
Nrp0 r0 vss n1 vdd pmos_lvt nfin=3520 l=21n  $ twice a leg's pmos
Nrn0 r0 rungon n1 vss nmos_slvt nfin=3760 l=21n  $ twice a leg's nmos
Rs1 n1 r1 {800*rscale}
Nrp1 r1 vss n2 vdd pmos_lvt nfin=3520 l=21n
Nrn1 r1 rungon n2 vss nmos_slvt nfin=3760 l=21n
Rs2 n2 r2 {800*rscale}
Nrp2 r2 vss n3 vdd pmos_lvt nfin=3520 l=21n
Nrn2 r2 rungon n3 vss nmos_slvt nfin=3760 l=21n
Rs3 n3 r3 {800*rscale}
Nrp3 r3 vss n4 vdd pmos_lvt nfin=3520 l=21n
Nrn3 r3 rungon n4 vss nmos_slvt nfin=3760 l=21n
Rs4 n4 r4 {800*rscale}
Nrp4 r4 vss n5 vdd pmos_lvt nfin=3520 l=21n
Nrn4 r4 rungon n5 vss nmos_slvt nfin=3760 l=21n
Rs5 n5 r5 {800*rscale}
Nrp5 r5 vss n6 vdd pmos_lvt nfin=3520 l=21n
Nrn5 r5 rungon n6 vss nmos_slvt nfin=3760 l=21n
Rs6 n6 r6 {800*rscale}
Nrp6 r6 vss n7 vdd pmos_lvt nfin=3520 l=21n
Nrn6 r6 rungon n7 vss nmos_slvt nfin=3760 l=21n
Rs7 n7 r7 {800*rscale}
Nrp7 r7 vss n8 vdd pmos_lvt nfin=3520 l=21n
Nrn7 r7 rungon n8 vss nmos_slvt nfin=3760 l=21n
Rs8 n8 r8 {800*rscale}
Nrp8 r8 vss vset vdd pmos_lvt nfin=3520 l=21n
Nrn8 r8 rungon vset vss nmos_slvt nfin=3760 l=21n

* wire loads
Cw_term term vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_r8 r8 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_s8 s8 vss {cwire}
Cw_s9 s9 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}

.ends dac
