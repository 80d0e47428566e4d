.subckt rovic_analog ref_in ref en sign p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 swap
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 s0 s1 restart clk_out vdd vss
xrefbuf ref_in ref vdd vss refbuf
xgate ref div swap en en_n strobe sign vdd vss gro_gate
xtdc en en_n strobe p0 p1 p2 p3 p4 p5 p6 c0 c1 c2 c3 vdd vss gro_tdc
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vset vdd vss dac
xregulator vset vreg vdd vss regulator
xring b0 b1 b2 b3 osc vreg vss ring
xoutbuf osc clk_out clk_div restart vreg vdd vss outbuf
xdecap vdd vss decap
xdivider clk_div s0 s1 restart div vdd vss divider

* wires between blocks
cw_ref ref vss {cwire}
* clock-tree root of the logic, BUFx12f_ASAP7_75t_R pin A, 2.34 fF in the RVT TT Liberty
croot ref vss {2.34f*cscale}
cw_div div vss {cwire}
cw_en en vss {cwire}
cw_en_n en_n vss {cwire}
cw_strobe strobe vss {cwire}
cw_sign sign vss {cwire}
cw_vset vset vss {cwire}
cw_vreg vreg vss {cwire}
cw_osc osc vss {cwire}
cw_clk_div clk_div vss {cwire}
cw_clk_out clk_out vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_c0 c0 vss {cwire}
cw_c1 c1 vss {cwire}
cw_c2 c2 vss {cwire}
cw_c3 c3 vss {cwire}
cw_swap swap vss {cwire}
cw_restart restart vss {cwire}
cw_s0 s0 vss {cwire}
cw_s1 s1 vss {cwire}
cw_b0 b0 vss {cwire}
cw_b1 b1 vss {cwire}
cw_b2 b2 vss {cwire}
cw_b3 b3 vss {cwire}
cw_d0 d0 vss {cwire}
cw_d1 d1 vss {cwire}
cw_d2 d2 vss {cwire}
cw_d3 d3 vss {cwire}
cw_d4 d4 vss {cwire}
cw_d5 d5 vss {cwire}
cw_d6 d6 vss {cwire}
cw_d7 d7 vss {cwire}
cw_d8 d8 vss {cwire}
cw_d9 d9 vss {cwire}
.ends
