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

* segmentation
* d6 to d9 set 15 equal legs of 64 LSB through a thermometer decoder, and d0 to d5 a six-bit
* r-2r ladder that forms the sixteenth branch at vset, so a carry into the upper bits moves one
* leg against the ladder in place of 512 LSB of binary weight through nine ladder sections
* the decoder's row and column lines are active low: rowb_r is low when d9 d8 >= r, colb_c
* when d7 d6 >= c
Nprow1a pu_row1 d9 vdd vdd pmos_lvt nfin=8 l=21n
Nprow1b rowb1 d8 pu_row1 vdd pmos_lvt nfin=8 l=21n
Nnrow1a rowb1 d9 vss vss nmos_lvt nfin=4 l=21n
Nnrow1b rowb1 d8 vss vss nmos_lvt nfin=4 l=21n
Nprow2 rowb2 d9 vdd vdd pmos_lvt nfin=4 l=21n
Nnrow2 rowb2 d9 vss vss nmos_lvt nfin=4 l=21n
Nprow3a rowb3 d9 vdd vdd pmos_lvt nfin=4 l=21n
Nprow3b rowb3 d8 vdd vdd pmos_lvt nfin=4 l=21n
Nnrow3a rowb3 d9 pd_row3 vss nmos_lvt nfin=8 l=21n
Nnrow3b pd_row3 d8 vss vss nmos_lvt nfin=8 l=21n
Npcol1a pu_col1 d7 vdd vdd pmos_lvt nfin=8 l=21n
Npcol1b colb1 d6 pu_col1 vdd pmos_lvt nfin=8 l=21n
Nncol1a colb1 d7 vss vss nmos_lvt nfin=4 l=21n
Nncol1b colb1 d6 vss vss nmos_lvt nfin=4 l=21n
Npcol2 colb2 d7 vdd vdd pmos_lvt nfin=4 l=21n
Nncol2 colb2 d7 vss vss nmos_lvt nfin=4 l=21n
Npcol3a colb3 d7 vdd vdd pmos_lvt nfin=4 l=21n
Npcol3b colb3 d6 vdd vdd pmos_lvt nfin=4 l=21n
Nncol3a colb3 d7 pd_col3 vss nmos_lvt nfin=8 l=21n
Nncol3b pd_col3 d6 vss vss nmos_lvt nfin=8 l=21n

* column-line loads
* each column line drives four decoders against seven or eight on a row line, so it carries the
* difference as a dummy inverter to arrive with the rows
* the dummies are inverters, not gate capacitors, because a device with its drain on its source
* leaves the kit's internal nodes singular in the operating point
Npload_c1 load_c1 colb1 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_c1 load_c1 colb1 vss vss nmos_lvt nfin=48 l=21n
Npload_c2 load_c2 colb2 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_c2 load_c2 colb2 vss vss nmos_lvt nfin=48 l=21n
Npload_c3 load_c3 colb3 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_c3 load_c3 colb3 vss vss nmos_lvt nfin=48 l=21n

* binary complements
* each carries the gate load of a row line, so the six binary bits reach their switches with
* the delay of the decoded legs
Npbit0 db0 d0 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit0 db0 d0 vss vss nmos_lvt nfin=4 l=21n
Npbit1 db1 d1 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit1 db1 d1 vss vss nmos_lvt nfin=4 l=21n
Npbit2 db2 d2 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit2 db2 d2 vss vss nmos_lvt nfin=4 l=21n
Npbit3 db3 d3 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit3 db3 d3 vss vss nmos_lvt nfin=4 l=21n
Npbit4 db4 d4 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit4 db4 d4 vss vss nmos_lvt nfin=4 l=21n
Npbit5 db5 d5 vdd vdd pmos_lvt nfin=4 l=21n
Nnbit5 db5 d5 vss vss nmos_lvt nfin=4 l=21n
Npload_b0 load_b0 db0 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b0 load_b0 db0 vss vss nmos_lvt nfin=48 l=21n
Npload_b1 load_b1 db1 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b1 load_b1 db1 vss vss nmos_lvt nfin=48 l=21n
Npload_b2 load_b2 db2 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b2 load_b2 db2 vss vss nmos_lvt nfin=48 l=21n
Npload_b3 load_b3 db3 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b3 load_b3 db3 vss vss nmos_lvt nfin=48 l=21n
Npload_b4 load_b4 db4 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b4 load_b4 db4 vss vss nmos_lvt nfin=48 l=21n
Npload_b5 load_b5 db5 vdd vdd pmos_lvt nfin=48 l=21n
Nnload_b5 load_b5 db5 vss vss nmos_lvt nfin=48 l=21n

* leg decoders
* every leg takes the same oai21 gate, on = not((a or b) and c), with unused inputs tied off
* leg u(4r+c) is on when d9..d6 >= 4r+c
Npa_b0 pu_b0 db0 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b0 on_b0 vss pu_b0 vdd pmos_lvt nfin=8 l=21n
Npc_b0 on_b0 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b0 on_b0 db0 pd_b0 vss nmos_lvt nfin=8 l=21n
Nnb_b0 on_b0 vss pd_b0 vss nmos_lvt nfin=8 l=21n
Nnc_b0 pd_b0 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_b1 pu_b1 db1 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b1 on_b1 vss pu_b1 vdd pmos_lvt nfin=8 l=21n
Npc_b1 on_b1 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b1 on_b1 db1 pd_b1 vss nmos_lvt nfin=8 l=21n
Nnb_b1 on_b1 vss pd_b1 vss nmos_lvt nfin=8 l=21n
Nnc_b1 pd_b1 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_b2 pu_b2 db2 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b2 on_b2 vss pu_b2 vdd pmos_lvt nfin=8 l=21n
Npc_b2 on_b2 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b2 on_b2 db2 pd_b2 vss nmos_lvt nfin=8 l=21n
Nnb_b2 on_b2 vss pd_b2 vss nmos_lvt nfin=8 l=21n
Nnc_b2 pd_b2 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_b3 pu_b3 db3 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b3 on_b3 vss pu_b3 vdd pmos_lvt nfin=8 l=21n
Npc_b3 on_b3 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b3 on_b3 db3 pd_b3 vss nmos_lvt nfin=8 l=21n
Nnb_b3 on_b3 vss pd_b3 vss nmos_lvt nfin=8 l=21n
Nnc_b3 pd_b3 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_b4 pu_b4 db4 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b4 on_b4 vss pu_b4 vdd pmos_lvt nfin=8 l=21n
Npc_b4 on_b4 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b4 on_b4 db4 pd_b4 vss nmos_lvt nfin=8 l=21n
Nnb_b4 on_b4 vss pd_b4 vss nmos_lvt nfin=8 l=21n
Nnc_b4 pd_b4 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_b5 pu_b5 db5 vdd vdd pmos_lvt nfin=8 l=21n
Npb_b5 on_b5 vss pu_b5 vdd pmos_lvt nfin=8 l=21n
Npc_b5 on_b5 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_b5 on_b5 db5 pd_b5 vss nmos_lvt nfin=8 l=21n
Nnb_b5 on_b5 vss pd_b5 vss nmos_lvt nfin=8 l=21n
Nnc_b5 pd_b5 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_u1 pu_u1 vss vdd vdd pmos_lvt nfin=8 l=21n
Npb_u1 on_u1 colb1 pu_u1 vdd pmos_lvt nfin=8 l=21n
Npc_u1 on_u1 rowb1 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u1 on_u1 vss pd_u1 vss nmos_lvt nfin=8 l=21n
Nnb_u1 on_u1 colb1 pd_u1 vss nmos_lvt nfin=8 l=21n
Nnc_u1 pd_u1 rowb1 vss vss nmos_lvt nfin=8 l=21n
Npa_u2 pu_u2 vss vdd vdd pmos_lvt nfin=8 l=21n
Npb_u2 on_u2 colb2 pu_u2 vdd pmos_lvt nfin=8 l=21n
Npc_u2 on_u2 rowb1 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u2 on_u2 vss pd_u2 vss nmos_lvt nfin=8 l=21n
Nnb_u2 on_u2 colb2 pd_u2 vss nmos_lvt nfin=8 l=21n
Nnc_u2 pd_u2 rowb1 vss vss nmos_lvt nfin=8 l=21n
Npa_u3 pu_u3 vss vdd vdd pmos_lvt nfin=8 l=21n
Npb_u3 on_u3 colb3 pu_u3 vdd pmos_lvt nfin=8 l=21n
Npc_u3 on_u3 rowb1 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u3 on_u3 vss pd_u3 vss nmos_lvt nfin=8 l=21n
Nnb_u3 on_u3 colb3 pd_u3 vss nmos_lvt nfin=8 l=21n
Nnc_u3 pd_u3 rowb1 vss vss nmos_lvt nfin=8 l=21n
Npa_u4 pu_u4 rowb1 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u4 on_u4 vss pu_u4 vdd pmos_lvt nfin=8 l=21n
Npc_u4 on_u4 rowb2 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u4 on_u4 rowb1 pd_u4 vss nmos_lvt nfin=8 l=21n
Nnb_u4 on_u4 vss pd_u4 vss nmos_lvt nfin=8 l=21n
Nnc_u4 pd_u4 rowb2 vss vss nmos_lvt nfin=8 l=21n
Npa_u5 pu_u5 rowb1 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u5 on_u5 colb1 pu_u5 vdd pmos_lvt nfin=8 l=21n
Npc_u5 on_u5 rowb2 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u5 on_u5 rowb1 pd_u5 vss nmos_lvt nfin=8 l=21n
Nnb_u5 on_u5 colb1 pd_u5 vss nmos_lvt nfin=8 l=21n
Nnc_u5 pd_u5 rowb2 vss vss nmos_lvt nfin=8 l=21n
Npa_u6 pu_u6 rowb1 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u6 on_u6 colb2 pu_u6 vdd pmos_lvt nfin=8 l=21n
Npc_u6 on_u6 rowb2 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u6 on_u6 rowb1 pd_u6 vss nmos_lvt nfin=8 l=21n
Nnb_u6 on_u6 colb2 pd_u6 vss nmos_lvt nfin=8 l=21n
Nnc_u6 pd_u6 rowb2 vss vss nmos_lvt nfin=8 l=21n
Npa_u7 pu_u7 rowb1 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u7 on_u7 colb3 pu_u7 vdd pmos_lvt nfin=8 l=21n
Npc_u7 on_u7 rowb2 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u7 on_u7 rowb1 pd_u7 vss nmos_lvt nfin=8 l=21n
Nnb_u7 on_u7 colb3 pd_u7 vss nmos_lvt nfin=8 l=21n
Nnc_u7 pd_u7 rowb2 vss vss nmos_lvt nfin=8 l=21n
Npa_u8 pu_u8 rowb2 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u8 on_u8 vss pu_u8 vdd pmos_lvt nfin=8 l=21n
Npc_u8 on_u8 rowb3 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u8 on_u8 rowb2 pd_u8 vss nmos_lvt nfin=8 l=21n
Nnb_u8 on_u8 vss pd_u8 vss nmos_lvt nfin=8 l=21n
Nnc_u8 pd_u8 rowb3 vss vss nmos_lvt nfin=8 l=21n
Npa_u9 pu_u9 rowb2 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u9 on_u9 colb1 pu_u9 vdd pmos_lvt nfin=8 l=21n
Npc_u9 on_u9 rowb3 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u9 on_u9 rowb2 pd_u9 vss nmos_lvt nfin=8 l=21n
Nnb_u9 on_u9 colb1 pd_u9 vss nmos_lvt nfin=8 l=21n
Nnc_u9 pd_u9 rowb3 vss vss nmos_lvt nfin=8 l=21n
Npa_u10 pu_u10 rowb2 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u10 on_u10 colb2 pu_u10 vdd pmos_lvt nfin=8 l=21n
Npc_u10 on_u10 rowb3 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u10 on_u10 rowb2 pd_u10 vss nmos_lvt nfin=8 l=21n
Nnb_u10 on_u10 colb2 pd_u10 vss nmos_lvt nfin=8 l=21n
Nnc_u10 pd_u10 rowb3 vss vss nmos_lvt nfin=8 l=21n
Npa_u11 pu_u11 rowb2 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u11 on_u11 colb3 pu_u11 vdd pmos_lvt nfin=8 l=21n
Npc_u11 on_u11 rowb3 vdd vdd pmos_lvt nfin=4 l=21n
Nna_u11 on_u11 rowb2 pd_u11 vss nmos_lvt nfin=8 l=21n
Nnb_u11 on_u11 colb3 pd_u11 vss nmos_lvt nfin=8 l=21n
Nnc_u11 pd_u11 rowb3 vss vss nmos_lvt nfin=8 l=21n
Npa_u12 pu_u12 rowb3 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u12 on_u12 vss pu_u12 vdd pmos_lvt nfin=8 l=21n
Npc_u12 on_u12 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_u12 on_u12 rowb3 pd_u12 vss nmos_lvt nfin=8 l=21n
Nnb_u12 on_u12 vss pd_u12 vss nmos_lvt nfin=8 l=21n
Nnc_u12 pd_u12 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_u13 pu_u13 rowb3 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u13 on_u13 colb1 pu_u13 vdd pmos_lvt nfin=8 l=21n
Npc_u13 on_u13 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_u13 on_u13 rowb3 pd_u13 vss nmos_lvt nfin=8 l=21n
Nnb_u13 on_u13 colb1 pd_u13 vss nmos_lvt nfin=8 l=21n
Nnc_u13 pd_u13 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_u14 pu_u14 rowb3 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u14 on_u14 colb2 pu_u14 vdd pmos_lvt nfin=8 l=21n
Npc_u14 on_u14 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_u14 on_u14 rowb3 pd_u14 vss nmos_lvt nfin=8 l=21n
Nnb_u14 on_u14 colb2 pd_u14 vss nmos_lvt nfin=8 l=21n
Nnc_u14 pd_u14 vdd vss vss nmos_lvt nfin=8 l=21n
Npa_u15 pu_u15 rowb3 vdd vdd pmos_lvt nfin=8 l=21n
Npb_u15 on_u15 colb3 pu_u15 vdd pmos_lvt nfin=8 l=21n
Npc_u15 on_u15 vdd vdd vdd pmos_lvt nfin=4 l=21n
Nna_u15 on_u15 rowb3 pd_u15 vss nmos_lvt nfin=8 l=21n
Nnb_u15 on_u15 colb3 pd_u15 vss nmos_lvt nfin=8 l=21n
Nnc_u15 pd_u15 vdd vss vss nmos_lvt nfin=8 l=21n

* switch drivers
* the wider pmos brings a leg's falling edge in line with its rising one
Npdrv_b0 gate_b0 on_b0 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b0 gate_b0 on_b0 vss vss nmos_lvt nfin=16 l=21n
Npdrv_b1 gate_b1 on_b1 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b1 gate_b1 on_b1 vss vss nmos_lvt nfin=16 l=21n
Npdrv_b2 gate_b2 on_b2 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b2 gate_b2 on_b2 vss vss nmos_lvt nfin=16 l=21n
Npdrv_b3 gate_b3 on_b3 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b3 gate_b3 on_b3 vss vss nmos_lvt nfin=16 l=21n
Npdrv_b4 gate_b4 on_b4 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b4 gate_b4 on_b4 vss vss nmos_lvt nfin=16 l=21n
Npdrv_b5 gate_b5 on_b5 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_b5 gate_b5 on_b5 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u1 gate_u1 on_u1 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u1 gate_u1 on_u1 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u2 gate_u2 on_u2 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u2 gate_u2 on_u2 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u3 gate_u3 on_u3 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u3 gate_u3 on_u3 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u4 gate_u4 on_u4 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u4 gate_u4 on_u4 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u5 gate_u5 on_u5 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u5 gate_u5 on_u5 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u6 gate_u6 on_u6 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u6 gate_u6 on_u6 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u7 gate_u7 on_u7 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u7 gate_u7 on_u7 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u8 gate_u8 on_u8 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u8 gate_u8 on_u8 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u9 gate_u9 on_u9 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u9 gate_u9 on_u9 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u10 gate_u10 on_u10 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u10 gate_u10 on_u10 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u11 gate_u11 on_u11 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u11 gate_u11 on_u11 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u12 gate_u12 on_u12 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u12 gate_u12 on_u12 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u13 gate_u13 on_u13 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u13 gate_u13 on_u13 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u14 gate_u14 on_u14 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u14 gate_u14 on_u14 vss vss nmos_lvt nfin=16 l=21n
Npdrv_u15 gate_u15 on_u15 vdd vdd pmos_lvt nfin=24 l=21n
Nndrv_u15 gate_u15 on_u15 vss vss nmos_lvt nfin=16 l=21n

* leg switches
* about 1% of a leg at tt, so a switch's spread over corners moves a leg by a small fraction of
* an lsb, and the ladder needs no tracking gates, whose capacitance on the ladder nodes would
* delay the low bits against the legs
Nps_b0 s_b0 gate_b0 vh vdd pmos_lvt nfin=132 l=21n
Nns_b0 s_b0 gate_b0 vl vss nmos_slvt nfin=141 l=21n
Nps_b1 s_b1 gate_b1 vh vdd pmos_lvt nfin=132 l=21n
Nns_b1 s_b1 gate_b1 vl vss nmos_slvt nfin=141 l=21n
Nps_b2 s_b2 gate_b2 vh vdd pmos_lvt nfin=132 l=21n
Nns_b2 s_b2 gate_b2 vl vss nmos_slvt nfin=141 l=21n
Nps_b3 s_b3 gate_b3 vh vdd pmos_lvt nfin=132 l=21n
Nns_b3 s_b3 gate_b3 vl vss nmos_slvt nfin=141 l=21n
Nps_b4 s_b4 gate_b4 vh vdd pmos_lvt nfin=132 l=21n
Nns_b4 s_b4 gate_b4 vl vss nmos_slvt nfin=141 l=21n
Nps_b5 s_b5 gate_b5 vh vdd pmos_lvt nfin=132 l=21n
Nns_b5 s_b5 gate_b5 vl vss nmos_slvt nfin=141 l=21n
Nps_u1 s_u1 gate_u1 vh vdd pmos_lvt nfin=132 l=21n
Nns_u1 s_u1 gate_u1 vl vss nmos_slvt nfin=141 l=21n
Nps_u2 s_u2 gate_u2 vh vdd pmos_lvt nfin=132 l=21n
Nns_u2 s_u2 gate_u2 vl vss nmos_slvt nfin=141 l=21n
Nps_u3 s_u3 gate_u3 vh vdd pmos_lvt nfin=132 l=21n
Nns_u3 s_u3 gate_u3 vl vss nmos_slvt nfin=141 l=21n
Nps_u4 s_u4 gate_u4 vh vdd pmos_lvt nfin=132 l=21n
Nns_u4 s_u4 gate_u4 vl vss nmos_slvt nfin=141 l=21n
Nps_u5 s_u5 gate_u5 vh vdd pmos_lvt nfin=132 l=21n
Nns_u5 s_u5 gate_u5 vl vss nmos_slvt nfin=141 l=21n
Nps_u6 s_u6 gate_u6 vh vdd pmos_lvt nfin=132 l=21n
Nns_u6 s_u6 gate_u6 vl vss nmos_slvt nfin=141 l=21n
Nps_u7 s_u7 gate_u7 vh vdd pmos_lvt nfin=132 l=21n
Nns_u7 s_u7 gate_u7 vl vss nmos_slvt nfin=141 l=21n
Nps_u8 s_u8 gate_u8 vh vdd pmos_lvt nfin=132 l=21n
Nns_u8 s_u8 gate_u8 vl vss nmos_slvt nfin=141 l=21n
Nps_u9 s_u9 gate_u9 vh vdd pmos_lvt nfin=132 l=21n
Nns_u9 s_u9 gate_u9 vl vss nmos_slvt nfin=141 l=21n
Nps_u10 s_u10 gate_u10 vh vdd pmos_lvt nfin=132 l=21n
Nns_u10 s_u10 gate_u10 vl vss nmos_slvt nfin=141 l=21n
Nps_u11 s_u11 gate_u11 vh vdd pmos_lvt nfin=132 l=21n
Nns_u11 s_u11 gate_u11 vl vss nmos_slvt nfin=141 l=21n
Nps_u12 s_u12 gate_u12 vh vdd pmos_lvt nfin=132 l=21n
Nns_u12 s_u12 gate_u12 vl vss nmos_slvt nfin=141 l=21n
Nps_u13 s_u13 gate_u13 vh vdd pmos_lvt nfin=132 l=21n
Nns_u13 s_u13 gate_u13 vl vss nmos_slvt nfin=141 l=21n
Nps_u14 s_u14 gate_u14 vh vdd pmos_lvt nfin=132 l=21n
Nns_u14 s_u14 gate_u14 vl vss nmos_slvt nfin=141 l=21n
Nps_u15 s_u15 gate_u15 vh vdd pmos_lvt nfin=132 l=21n
Nns_u15 s_u15 gate_u15 vl vss nmos_slvt nfin=141 l=21n

* legs and ladder
* the unit is 3.2 kohm, so vset sees 16 branches of 6.4 kohm (400 ohm), and each rung carries
* half a switch resistance more so that every branch keeps its 2:1 ratio
* the termination carries an always-on nmos of a leg's size, whose gate takes vdd through a
* low-pass against supply ripple
Rrung vdd rungon {100k*rscale}
Crung rungon vss {2p*cscale}
Cw_rungon rungon vss {cwire}
Rterm n0 term {6400*rscale}
Nterm term rungon vl vss nmos_slvt nfin=141 l=21n
Rleg_b0 s_b0 n0 {6400*rscale}
Rs0 n0 n1 {3232*rscale}
Rleg_b1 s_b1 n1 {6400*rscale}
Rs1 n1 n2 {3232*rscale}
Rleg_b2 s_b2 n2 {6400*rscale}
Rs2 n2 n3 {3232*rscale}
Rleg_b3 s_b3 n3 {6400*rscale}
Rs3 n3 n4 {3232*rscale}
Rleg_b4 s_b4 n4 {6400*rscale}
Rs4 n4 n5 {3232*rscale}
Rleg_b5 s_b5 n5 {6400*rscale}
Rs5 n5 vset {3232*rscale}
Rleg_u1 s_u1 vset {6400*rscale}
Rleg_u2 s_u2 vset {6400*rscale}
Rleg_u3 s_u3 vset {6400*rscale}
Rleg_u4 s_u4 vset {6400*rscale}
Rleg_u5 s_u5 vset {6400*rscale}
Rleg_u6 s_u6 vset {6400*rscale}
Rleg_u7 s_u7 vset {6400*rscale}
Rleg_u8 s_u8 vset {6400*rscale}
Rleg_u9 s_u9 vset {6400*rscale}
Rleg_u10 s_u10 vset {6400*rscale}
Rleg_u11 s_u11 vset {6400*rscale}
Rleg_u12 s_u12 vset {6400*rscale}
Rleg_u13 s_u13 vset {6400*rscale}
Rleg_u14 s_u14 vset {6400*rscale}
Rleg_u15 s_u15 vset {6400*rscale}

* stack keepers
* 1 Mohm to the rail of each stack's middle node, because the kit's devices give a node between
* two off transistors no dc path and the operating point then fails
Rk_pu_row1 pu_row1 vdd {1meg*rscale}
Rk_pd_row3 pd_row3 vss {1meg*rscale}
Rk_pu_col1 pu_col1 vdd {1meg*rscale}
Rk_pd_col3 pd_col3 vss {1meg*rscale}
Rk_pu_b0 pu_b0 vdd {1meg*rscale}
Rk_pu_b1 pu_b1 vdd {1meg*rscale}
Rk_pu_b2 pu_b2 vdd {1meg*rscale}
Rk_pu_b3 pu_b3 vdd {1meg*rscale}
Rk_pu_b4 pu_b4 vdd {1meg*rscale}
Rk_pu_b5 pu_b5 vdd {1meg*rscale}
Rk_pu_u1 pu_u1 vdd {1meg*rscale}
Rk_pu_u2 pu_u2 vdd {1meg*rscale}
Rk_pu_u3 pu_u3 vdd {1meg*rscale}
Rk_pu_u4 pu_u4 vdd {1meg*rscale}
Rk_pu_u5 pu_u5 vdd {1meg*rscale}
Rk_pu_u6 pu_u6 vdd {1meg*rscale}
Rk_pu_u7 pu_u7 vdd {1meg*rscale}
Rk_pu_u8 pu_u8 vdd {1meg*rscale}
Rk_pu_u9 pu_u9 vdd {1meg*rscale}
Rk_pu_u10 pu_u10 vdd {1meg*rscale}
Rk_pu_u11 pu_u11 vdd {1meg*rscale}
Rk_pu_u12 pu_u12 vdd {1meg*rscale}
Rk_pu_u13 pu_u13 vdd {1meg*rscale}
Rk_pu_u14 pu_u14 vdd {1meg*rscale}
Rk_pu_u15 pu_u15 vdd {1meg*rscale}
Rk_pd_b0 pd_b0 vss {1meg*rscale}
Rk_pd_b1 pd_b1 vss {1meg*rscale}
Rk_pd_b2 pd_b2 vss {1meg*rscale}
Rk_pd_b3 pd_b3 vss {1meg*rscale}
Rk_pd_b4 pd_b4 vss {1meg*rscale}
Rk_pd_b5 pd_b5 vss {1meg*rscale}
Rk_pd_u1 pd_u1 vss {1meg*rscale}
Rk_pd_u2 pd_u2 vss {1meg*rscale}
Rk_pd_u3 pd_u3 vss {1meg*rscale}
Rk_pd_u4 pd_u4 vss {1meg*rscale}
Rk_pd_u5 pd_u5 vss {1meg*rscale}
Rk_pd_u6 pd_u6 vss {1meg*rscale}
Rk_pd_u7 pd_u7 vss {1meg*rscale}
Rk_pd_u8 pd_u8 vss {1meg*rscale}
Rk_pd_u9 pd_u9 vss {1meg*rscale}
Rk_pd_u10 pd_u10 vss {1meg*rscale}
Rk_pd_u11 pd_u11 vss {1meg*rscale}
Rk_pd_u12 pd_u12 vss {1meg*rscale}
Rk_pd_u13 pd_u13 vss {1meg*rscale}
Rk_pd_u14 pd_u14 vss {1meg*rscale}
Rk_pd_u15 pd_u15 vss {1meg*rscale}

* wire loads
Cw_term term vss {cwire}
Cw_rowb1 rowb1 vss {cwire}
Cw_rowb2 rowb2 vss {cwire}
Cw_rowb3 rowb3 vss {cwire}
Cw_colb1 colb1 vss {cwire}
Cw_colb2 colb2 vss {cwire}
Cw_colb3 colb3 vss {cwire}
Cw_pu_row1 pu_row1 vss {cwire}
Cw_pd_row3 pd_row3 vss {cwire}
Cw_pu_col1 pu_col1 vss {cwire}
Cw_pd_col3 pd_col3 vss {cwire}
Cw_pu_b0 pu_b0 vss {cwire}
Cw_pu_b1 pu_b1 vss {cwire}
Cw_pu_b2 pu_b2 vss {cwire}
Cw_pu_b3 pu_b3 vss {cwire}
Cw_pu_b4 pu_b4 vss {cwire}
Cw_pu_b5 pu_b5 vss {cwire}
Cw_pu_u1 pu_u1 vss {cwire}
Cw_pu_u2 pu_u2 vss {cwire}
Cw_pu_u3 pu_u3 vss {cwire}
Cw_pu_u4 pu_u4 vss {cwire}
Cw_pu_u5 pu_u5 vss {cwire}
Cw_pu_u6 pu_u6 vss {cwire}
Cw_pu_u7 pu_u7 vss {cwire}
Cw_pu_u8 pu_u8 vss {cwire}
Cw_pu_u9 pu_u9 vss {cwire}
Cw_pu_u10 pu_u10 vss {cwire}
Cw_pu_u11 pu_u11 vss {cwire}
Cw_pu_u12 pu_u12 vss {cwire}
Cw_pu_u13 pu_u13 vss {cwire}
Cw_pu_u14 pu_u14 vss {cwire}
Cw_pu_u15 pu_u15 vss {cwire}
Cw_pd_b0 pd_b0 vss {cwire}
Cw_pd_b1 pd_b1 vss {cwire}
Cw_pd_b2 pd_b2 vss {cwire}
Cw_pd_b3 pd_b3 vss {cwire}
Cw_pd_b4 pd_b4 vss {cwire}
Cw_pd_b5 pd_b5 vss {cwire}
Cw_pd_u1 pd_u1 vss {cwire}
Cw_pd_u2 pd_u2 vss {cwire}
Cw_pd_u3 pd_u3 vss {cwire}
Cw_pd_u4 pd_u4 vss {cwire}
Cw_pd_u5 pd_u5 vss {cwire}
Cw_pd_u6 pd_u6 vss {cwire}
Cw_pd_u7 pd_u7 vss {cwire}
Cw_pd_u8 pd_u8 vss {cwire}
Cw_pd_u9 pd_u9 vss {cwire}
Cw_pd_u10 pd_u10 vss {cwire}
Cw_pd_u11 pd_u11 vss {cwire}
Cw_pd_u12 pd_u12 vss {cwire}
Cw_pd_u13 pd_u13 vss {cwire}
Cw_pd_u14 pd_u14 vss {cwire}
Cw_pd_u15 pd_u15 vss {cwire}
Cw_load_c1 load_c1 vss {cwire}
Cw_load_c2 load_c2 vss {cwire}
Cw_load_c3 load_c3 vss {cwire}
Cw_load_b0 load_b0 vss {cwire}
Cw_load_b1 load_b1 vss {cwire}
Cw_load_b2 load_b2 vss {cwire}
Cw_load_b3 load_b3 vss {cwire}
Cw_load_b4 load_b4 vss {cwire}
Cw_load_b5 load_b5 vss {cwire}
Cw_db0 db0 vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_db2 db2 vss {cwire}
Cw_db3 db3 vss {cwire}
Cw_db4 db4 vss {cwire}
Cw_db5 db5 vss {cwire}
Cw_on_b0 on_b0 vss {cwire}
Cw_on_b1 on_b1 vss {cwire}
Cw_on_b2 on_b2 vss {cwire}
Cw_on_b3 on_b3 vss {cwire}
Cw_on_b4 on_b4 vss {cwire}
Cw_on_b5 on_b5 vss {cwire}
Cw_on_u1 on_u1 vss {cwire}
Cw_on_u2 on_u2 vss {cwire}
Cw_on_u3 on_u3 vss {cwire}
Cw_on_u4 on_u4 vss {cwire}
Cw_on_u5 on_u5 vss {cwire}
Cw_on_u6 on_u6 vss {cwire}
Cw_on_u7 on_u7 vss {cwire}
Cw_on_u8 on_u8 vss {cwire}
Cw_on_u9 on_u9 vss {cwire}
Cw_on_u10 on_u10 vss {cwire}
Cw_on_u11 on_u11 vss {cwire}
Cw_on_u12 on_u12 vss {cwire}
Cw_on_u13 on_u13 vss {cwire}
Cw_on_u14 on_u14 vss {cwire}
Cw_on_u15 on_u15 vss {cwire}
Cw_gate_b0 gate_b0 vss {cwire}
Cw_gate_b1 gate_b1 vss {cwire}
Cw_gate_b2 gate_b2 vss {cwire}
Cw_gate_b3 gate_b3 vss {cwire}
Cw_gate_b4 gate_b4 vss {cwire}
Cw_gate_b5 gate_b5 vss {cwire}
Cw_gate_u1 gate_u1 vss {cwire}
Cw_gate_u2 gate_u2 vss {cwire}
Cw_gate_u3 gate_u3 vss {cwire}
Cw_gate_u4 gate_u4 vss {cwire}
Cw_gate_u5 gate_u5 vss {cwire}
Cw_gate_u6 gate_u6 vss {cwire}
Cw_gate_u7 gate_u7 vss {cwire}
Cw_gate_u8 gate_u8 vss {cwire}
Cw_gate_u9 gate_u9 vss {cwire}
Cw_gate_u10 gate_u10 vss {cwire}
Cw_gate_u11 gate_u11 vss {cwire}
Cw_gate_u12 gate_u12 vss {cwire}
Cw_gate_u13 gate_u13 vss {cwire}
Cw_gate_u14 gate_u14 vss {cwire}
Cw_gate_u15 gate_u15 vss {cwire}
Cw_s_b0 s_b0 vss {cwire}
Cw_s_b1 s_b1 vss {cwire}
Cw_s_b2 s_b2 vss {cwire}
Cw_s_b3 s_b3 vss {cwire}
Cw_s_b4 s_b4 vss {cwire}
Cw_s_b5 s_b5 vss {cwire}
Cw_s_u1 s_u1 vss {cwire}
Cw_s_u2 s_u2 vss {cwire}
Cw_s_u3 s_u3 vss {cwire}
Cw_s_u4 s_u4 vss {cwire}
Cw_s_u5 s_u5 vss {cwire}
Cw_s_u6 s_u6 vss {cwire}
Cw_s_u7 s_u7 vss {cwire}
Cw_s_u8 s_u8 vss {cwire}
Cw_s_u9 s_u9 vss {cwire}
Cw_s_u10 s_u10 vss {cwire}
Cw_s_u11 s_u11 vss {cwire}
Cw_s_u12 s_u12 vss {cwire}
Cw_s_u13 s_u13 vss {cwire}
Cw_s_u14 s_u14 vss {cwire}
Cw_s_u15 s_u15 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}

.ends dac
