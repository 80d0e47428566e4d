ring frequency against band code at dac code 512

vsupply vdd 0 {vdd}

* dac at codes 512, 256 and 767
rlow low 0 100
rhigh high vdd 100
xdac low low low low low low low low low high vset vdd 0 dac
xdac256 low low low low low low low low high low vset256 vdd 0 dac
xdac767 high high high high high high high high low high vset767 vdd 0 dac
ehalf half 0 vset 0 0.5
ehalf256 half256 0 vset256 0 0.5
ehalf767 half767 0 vset767 0 0.5
cw_vset vset 0 {cwire}
cw_vset256 vset256 0 {cwire}
cw_vset767 vset767 0 {cwire}

* restart deasserted
rrestart restart 0 100

* every ring has a regulator of its own, so each rail carries only its ring's load

* band 0
rlow0 low0 0 100
xregulator0 vset rail0 vdd 0 regulator
xring0 low0 low0 low0 low0 osc0 rail0 0 ring
xoutbuf0 osc0 clk_out0 clk_div0 restart rail0 vdd 0 outbuf
cw_rail0 rail0 0 {cwire}
cw_osc0 osc0 0 {cwire}
cfabric0 clk_out0 0 20f
cdivider0 clk_div0 0 {3f*cscale}

* band 1
rlow1 low1 0 100
rhigh1 high1 vdd 100
xregulator1 vset rail1 vdd 0 regulator
xring1 high1 low1 low1 low1 osc1 rail1 0 ring
xoutbuf1 osc1 clk_out1 clk_div1 restart rail1 vdd 0 outbuf
cw_rail1 rail1 0 {cwire}
cw_osc1 osc1 0 {cwire}
cfabric1 clk_out1 0 20f
cdivider1 clk_div1 0 {3f*cscale}

* band 2
rlow2 low2 0 100
rhigh2 high2 vdd 100
xregulator2 vset rail2 vdd 0 regulator
xring2 low2 high2 low2 low2 osc2 rail2 0 ring
xoutbuf2 osc2 clk_out2 clk_div2 restart rail2 vdd 0 outbuf
cw_rail2 rail2 0 {cwire}
cw_osc2 osc2 0 {cwire}
cfabric2 clk_out2 0 20f
cdivider2 clk_div2 0 {3f*cscale}

* band 3
rlow3 low3 0 100
rhigh3 high3 vdd 100
xregulator3 vset rail3 vdd 0 regulator
xring3 high3 high3 low3 low3 osc3 rail3 0 ring
xoutbuf3 osc3 clk_out3 clk_div3 restart rail3 vdd 0 outbuf
cw_rail3 rail3 0 {cwire}
cw_osc3 osc3 0 {cwire}
cfabric3 clk_out3 0 20f
cdivider3 clk_div3 0 {3f*cscale}

* band 4
rlow4 low4 0 100
rhigh4 high4 vdd 100
xregulator4 vset rail4 vdd 0 regulator
xring4 low4 low4 high4 low4 osc4 rail4 0 ring
xoutbuf4 osc4 clk_out4 clk_div4 restart rail4 vdd 0 outbuf
cw_rail4 rail4 0 {cwire}
cw_osc4 osc4 0 {cwire}
cfabric4 clk_out4 0 20f
cdivider4 clk_div4 0 {3f*cscale}

* band 5
rlow5 low5 0 100
rhigh5 high5 vdd 100
xregulator5 vset rail5 vdd 0 regulator
xring5 high5 low5 high5 low5 osc5 rail5 0 ring
xoutbuf5 osc5 clk_out5 clk_div5 restart rail5 vdd 0 outbuf
cw_rail5 rail5 0 {cwire}
cw_osc5 osc5 0 {cwire}
cfabric5 clk_out5 0 20f
cdivider5 clk_div5 0 {3f*cscale}

* band 6
rlow6 low6 0 100
rhigh6 high6 vdd 100
xregulator6 vset rail6 vdd 0 regulator
xring6 low6 high6 high6 low6 osc6 rail6 0 ring
xoutbuf6 osc6 clk_out6 clk_div6 restart rail6 vdd 0 outbuf
cw_rail6 rail6 0 {cwire}
cw_osc6 osc6 0 {cwire}
cfabric6 clk_out6 0 20f
cdivider6 clk_div6 0 {3f*cscale}

* band 7
rlow7 low7 0 100
rhigh7 high7 vdd 100
xregulator7 vset rail7 vdd 0 regulator
xring7 high7 high7 high7 low7 osc7 rail7 0 ring
xoutbuf7 osc7 clk_out7 clk_div7 restart rail7 vdd 0 outbuf
cw_rail7 rail7 0 {cwire}
cw_osc7 osc7 0 {cwire}
cfabric7 clk_out7 0 20f
cdivider7 clk_div7 0 {3f*cscale}

* band 8
rlow8 low8 0 100
rhigh8 high8 vdd 100
xregulator8 vset rail8 vdd 0 regulator
xring8 low8 low8 low8 high8 osc8 rail8 0 ring
xoutbuf8 osc8 clk_out8 clk_div8 restart rail8 vdd 0 outbuf
cw_rail8 rail8 0 {cwire}
cw_osc8 osc8 0 {cwire}
cfabric8 clk_out8 0 20f
cdivider8 clk_div8 0 {3f*cscale}

* band 9
rlow9 low9 0 100
rhigh9 high9 vdd 100
xregulator9 vset rail9 vdd 0 regulator
xring9 high9 low9 low9 high9 osc9 rail9 0 ring
xoutbuf9 osc9 clk_out9 clk_div9 restart rail9 vdd 0 outbuf
cw_rail9 rail9 0 {cwire}
cw_osc9 osc9 0 {cwire}
cfabric9 clk_out9 0 20f
cdivider9 clk_div9 0 {3f*cscale}

* band 10
rlow10 low10 0 100
rhigh10 high10 vdd 100
xregulator10 vset rail10 vdd 0 regulator
xring10 low10 high10 low10 high10 osc10 rail10 0 ring
xoutbuf10 osc10 clk_out10 clk_div10 restart rail10 vdd 0 outbuf
cw_rail10 rail10 0 {cwire}
cw_osc10 osc10 0 {cwire}
cfabric10 clk_out10 0 20f
cdivider10 clk_div10 0 {3f*cscale}

* band 11
rlow11 low11 0 100
rhigh11 high11 vdd 100
xregulator11 vset rail11 vdd 0 regulator
xring11 high11 high11 low11 high11 osc11 rail11 0 ring
xoutbuf11 osc11 clk_out11 clk_div11 restart rail11 vdd 0 outbuf
cw_rail11 rail11 0 {cwire}
cw_osc11 osc11 0 {cwire}
cfabric11 clk_out11 0 20f
cdivider11 clk_div11 0 {3f*cscale}

* band 12
rlow12 low12 0 100
rhigh12 high12 vdd 100
xregulator12 vset rail12 vdd 0 regulator
xring12 low12 low12 high12 high12 osc12 rail12 0 ring
xoutbuf12 osc12 clk_out12 clk_div12 restart rail12 vdd 0 outbuf
cw_rail12 rail12 0 {cwire}
cw_osc12 osc12 0 {cwire}
cfabric12 clk_out12 0 20f
cdivider12 clk_div12 0 {3f*cscale}

* band 13
rlow13 low13 0 100
rhigh13 high13 vdd 100
xregulator13 vset rail13 vdd 0 regulator
xring13 high13 low13 high13 high13 osc13 rail13 0 ring
xoutbuf13 osc13 clk_out13 clk_div13 restart rail13 vdd 0 outbuf
cw_rail13 rail13 0 {cwire}
cw_osc13 osc13 0 {cwire}
cfabric13 clk_out13 0 20f
cdivider13 clk_div13 0 {3f*cscale}

* band 14
rlow14 low14 0 100
rhigh14 high14 vdd 100
xregulator14 vset rail14 vdd 0 regulator
xring14 low14 high14 high14 high14 osc14 rail14 0 ring
xoutbuf14 osc14 clk_out14 clk_div14 restart rail14 vdd 0 outbuf
cw_rail14 rail14 0 {cwire}
cw_osc14 osc14 0 {cwire}
cfabric14 clk_out14 0 20f
cdivider14 clk_div14 0 {3f*cscale}

* band 15
rhigh15 high15 vdd 100
xregulator15 vset rail15 vdd 0 regulator
xring15 high15 high15 high15 high15 osc15 rail15 0 ring
xoutbuf15 osc15 clk_out15 clk_div15 restart rail15 vdd 0 outbuf
cw_rail15 rail15 0 {cwire}
cw_osc15 osc15 0 {cwire}
cfabric15 clk_out15 0 20f
cdivider15 clk_div15 0 {3f*cscale}

* band 15 at code 256, the low end of the locked code window
rhigh16 high16 vdd 100
xregulator16 vset256 rail16 vdd 0 regulator
xring16 high16 high16 high16 high16 osc16 rail16 0 ring
xoutbuf16 osc16 clk_out16 clk_div16 restart rail16 vdd 0 outbuf
cw_rail16 rail16 0 {cwire}
cw_osc16 osc16 0 {cwire}
cfabric16 clk_out16 0 20f
cdivider16 clk_div16 0 {3f*cscale}

* band 0 at code 767, the high end of the locked code window
rlow17 low17 0 100
xregulator17 vset767 rail17 vdd 0 regulator
xring17 low17 low17 low17 low17 osc17 rail17 0 ring
xoutbuf17 osc17 clk_out17 clk_div17 restart rail17 vdd 0 outbuf
cw_rail17 rail17 0 {cwire}
cw_osc17 osc17 0 {cwire}
cfabric17 clk_out17 0 20f
cdivider17 clk_div17 0 {3f*cscale}

* the dac references need a start near their levels, and every ring a kick
.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}
.nodeset v(xdac256.vh)={0.6*vdd/0.7} v(xdac256.vl)={0.35*vdd/0.7}
.nodeset v(xdac767.vh)={0.6*vdd/0.7} v(xdac767.vl)={0.35*vdd/0.7}
.ic v(osc0)=0 v(xring0.n1)={0.5*vdd} v(xring0.n2)=0
.ic v(osc1)=0 v(xring1.n1)={0.5*vdd} v(xring1.n2)=0
.ic v(osc2)=0 v(xring2.n1)={0.5*vdd} v(xring2.n2)=0
.ic v(osc3)=0 v(xring3.n1)={0.5*vdd} v(xring3.n2)=0
.ic v(osc4)=0 v(xring4.n1)={0.5*vdd} v(xring4.n2)=0
.ic v(osc5)=0 v(xring5.n1)={0.5*vdd} v(xring5.n2)=0
.ic v(osc6)=0 v(xring6.n1)={0.5*vdd} v(xring6.n2)=0
.ic v(osc7)=0 v(xring7.n1)={0.5*vdd} v(xring7.n2)=0
.ic v(osc8)=0 v(xring8.n1)={0.5*vdd} v(xring8.n2)=0
.ic v(osc9)=0 v(xring9.n1)={0.5*vdd} v(xring9.n2)=0
.ic v(osc10)=0 v(xring10.n1)={0.5*vdd} v(xring10.n2)=0
.ic v(osc11)=0 v(xring11.n1)={0.5*vdd} v(xring11.n2)=0
.ic v(osc12)=0 v(xring12.n1)={0.5*vdd} v(xring12.n2)=0
.ic v(osc13)=0 v(xring13.n1)={0.5*vdd} v(xring13.n2)=0
.ic v(osc14)=0 v(xring14.n1)={0.5*vdd} v(xring14.n2)=0
.ic v(osc15)=0 v(xring15.n1)={0.5*vdd} v(xring15.n2)=0
.ic v(osc16)=0 v(xring16.n1)={0.5*vdd} v(xring16.n2)=0
.ic v(osc17)=0 v(xring17.n1)={0.5*vdd} v(xring17.n2)=0

* 2 ps keeps 50 steps a cycle up to 10 GHz, and 8 ns leaves nine edges of band 15 at ss, -40 C
.option method=trap
.tran 2p 8n 0 2p

* six cycles from the third rising edge
.meas tran start0 when v(osc0)=v(half) rise=3
.meas tran stop0 when v(osc0)=v(half) rise=9
.meas tran freq0 param='6/(stop0-start0)'
.meas tran start1 when v(osc1)=v(half) rise=3
.meas tran stop1 when v(osc1)=v(half) rise=9
.meas tran freq1 param='6/(stop1-start1)'
.meas tran start2 when v(osc2)=v(half) rise=3
.meas tran stop2 when v(osc2)=v(half) rise=9
.meas tran freq2 param='6/(stop2-start2)'
.meas tran start3 when v(osc3)=v(half) rise=3
.meas tran stop3 when v(osc3)=v(half) rise=9
.meas tran freq3 param='6/(stop3-start3)'
.meas tran start4 when v(osc4)=v(half) rise=3
.meas tran stop4 when v(osc4)=v(half) rise=9
.meas tran freq4 param='6/(stop4-start4)'
.meas tran start5 when v(osc5)=v(half) rise=3
.meas tran stop5 when v(osc5)=v(half) rise=9
.meas tran freq5 param='6/(stop5-start5)'
.meas tran start6 when v(osc6)=v(half) rise=3
.meas tran stop6 when v(osc6)=v(half) rise=9
.meas tran freq6 param='6/(stop6-start6)'
.meas tran start7 when v(osc7)=v(half) rise=3
.meas tran stop7 when v(osc7)=v(half) rise=9
.meas tran freq7 param='6/(stop7-start7)'
.meas tran start8 when v(osc8)=v(half) rise=3
.meas tran stop8 when v(osc8)=v(half) rise=9
.meas tran freq8 param='6/(stop8-start8)'
.meas tran start9 when v(osc9)=v(half) rise=3
.meas tran stop9 when v(osc9)=v(half) rise=9
.meas tran freq9 param='6/(stop9-start9)'
.meas tran start10 when v(osc10)=v(half) rise=3
.meas tran stop10 when v(osc10)=v(half) rise=9
.meas tran freq10 param='6/(stop10-start10)'
.meas tran start11 when v(osc11)=v(half) rise=3
.meas tran stop11 when v(osc11)=v(half) rise=9
.meas tran freq11 param='6/(stop11-start11)'
.meas tran start12 when v(osc12)=v(half) rise=3
.meas tran stop12 when v(osc12)=v(half) rise=9
.meas tran freq12 param='6/(stop12-start12)'
.meas tran start13 when v(osc13)=v(half) rise=3
.meas tran stop13 when v(osc13)=v(half) rise=9
.meas tran freq13 param='6/(stop13-start13)'
.meas tran start14 when v(osc14)=v(half) rise=3
.meas tran stop14 when v(osc14)=v(half) rise=9
.meas tran freq14 param='6/(stop14-start14)'
.meas tran start15 when v(osc15)=v(half) rise=3
.meas tran stop15 when v(osc15)=v(half) rise=9
.meas tran freq15 param='6/(stop15-start15)'

* four cycles of the slowest ring
.meas tran start16 when v(osc16)=v(half256) rise=2
.meas tran stop16 when v(osc16)=v(half256) rise=6
.meas tran freq16 param='4/(stop16-start16)'

* six cycles of the fastest ring
.meas tran start17 when v(osc17)=v(half767) rise=3
.meas tran stop17 when v(osc17)=v(half767) rise=9
.meas tran freq17 param='6/(stop17-start17)'

* fall in frequency from each band to the next
.meas tran fall0 param='100*(freq0-freq1)/freq0'
.meas tran fall1 param='100*(freq1-freq2)/freq1'
.meas tran fall2 param='100*(freq2-freq3)/freq2'
.meas tran fall3 param='100*(freq3-freq4)/freq3'
.meas tran fall4 param='100*(freq4-freq5)/freq4'
.meas tran fall5 param='100*(freq5-freq6)/freq5'
.meas tran fall6 param='100*(freq6-freq7)/freq6'
.meas tran fall7 param='100*(freq7-freq8)/freq7'
.meas tran fall8 param='100*(freq8-freq9)/freq8'
.meas tran fall9 param='100*(freq9-freq10)/freq9'
.meas tran fall10 param='100*(freq10-freq11)/freq10'
.meas tran fall11 param='100*(freq11-freq12)/freq11'
.meas tran fall12 param='100*(freq12-freq13)/freq12'
.meas tran fall13 param='100*(freq13-freq14)/freq13'
.meas tran fall14 param='100*(freq14-freq15)/freq14'
.meas tran band_step_min_pct param='min(min(min(fall0, min(fall1, fall2)), min(min(fall3, fall4), min(fall5, fall6))), min(min(min(fall7, fall8), min(fall9, fall10)), min(min(fall11, fall12), min(fall13, fall14))))'
.meas tran f_band0_ghz param='freq0*1e-9'
.meas tran f_band15_ghz param='freq15*1e-9'
.meas tran rail_v avg v(rail0) from=1n to=8n
.meas tran f_band15_code256_ghz param='freq16*1e-9'
.meas tran rail_code256_v avg v(rail16) from=1n to=8n
.meas tran f_band0_code767_ghz param='freq17*1e-9'
.meas tran rail_code767_v avg v(rail17) from=1n to=8n

.control
set num_threads=1
run
let final_time = time[length(time) - 1]
print final_time
quit
.endc
.end
