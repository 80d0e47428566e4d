.subckt divider clk s0 s1 restart div vdd vss

* restart and mode decode, one fin since these inputs are static
Np_run run restart vdd vdd pmos_lvt nfin=2  $ two fins so the prescaler hold lets go quickly
Nn_run run restart vss vss nmos_lvt nfin=1
Np_mode_a mode12_top s0 vdd vdd pmos_lvt nfin=1
Np_mode_b mode12 s1 mode12_top vdd pmos_lvt nfin=1
Nn_mode_a mode12 s0 vss vss nmos_lvt nfin=1
Nn_mode_b mode12 s1 vss vss nmos_lvt nfin=1

* divide-by-2
* Restart empties half_sample instead of forcing half, so the first clk rise after release is also the first half rise.
Np_h1a half_pull1 half vdd vdd pmos_lvt nfin=3  $ three in series must charge within a 100 ps low phase
Np_h1b half_pull2 restart half_pull1 vdd pmos_lvt nfin=3  $ three in series must charge within a 100 ps low phase
Np_h1c half_sample clk half_pull2 vdd pmos_lvt nfin=3  $ three in series must charge within a 100 ps low phase
Nn_h1a half_sample half vss vss nmos_lvt nfin=2  $ discharges while clk is high, not critical
Nn_h1b half_sample restart vss vss nmos_lvt nfin=1  $ static hold
Np_h2 half_charge clk vdd vdd pmos_lvt nfin=2  $ precharge within half a 4.8 GHz cycle
Np_h2r half_charge run vdd vdd pmos_lvt nfin=1  $ static hold with clk stopped high
Nn_h2a half_charge half_sample half_charge_foot vss nmos_lvt nfin=3  $ fast evaluate keeps the output dip small
Nn_h2b half_charge_foot clk vss vss nmos_lvt nfin=3  $ fast evaluate keeps the output dip small
Np_h3 half half_charge vdd vdd pmos_lvt nfin=4  $ drives the clocks of four flops
Nn_h3a half clk half_foot vss nmos_lvt nfin=3  $ drives the clocks of four flops
Nn_h3b half_foot half_charge vss vss nmos_lvt nfin=3  $ drives the clocks of four flops
Nn_h3r half restart vss vss nmos_lvt nfin=1  $ static hold

* counter flops run at 2.4 GHz at most, so one fin unless noted
* Each flop inverts. Reset loads q3..q0 = 1011, one state before div rises, and only the q nodes are
* forced because half stays low in reset and the other nodes follow statically.

* flop 0 with mode feedback
Np_01a sample0_left s1 vdd vdd pmos_lvt nfin=2  $ two fins for three in series
Np_01b sample0_top q2 sample0_left vdd pmos_lvt nfin=2  $ two fins for three in series
Np_01c sample0_right mode12 vdd vdd pmos_lvt nfin=2  $ two fins for three in series
Np_01d sample0_top q3b sample0_right vdd pmos_lvt nfin=2  $ two fins for three in series
Np_01e sample0 half sample0_top vdd pmos_lvt nfin=2  $ two fins for three in series
Nn_01a sample0 s1 sample0_foot vss nmos_lvt nfin=1
Nn_01b sample0 q2 sample0_foot vss nmos_lvt nfin=1
Nn_01c sample0_foot mode12 vss vss nmos_lvt nfin=1
Nn_01d sample0_foot q3b vss vss nmos_lvt nfin=1
Np_02 charge0 half vdd vdd pmos_lvt nfin=1
Nn_02a charge0 sample0 charge0_foot vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Nn_02b charge0_foot half vss vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Np_03 q0 charge0 vdd vdd pmos_lvt nfin=1
Nn_03a q0 half q0_foot vss nmos_lvt nfin=1
Nn_03b q0_foot charge0 vss vss nmos_lvt nfin=1
Np_0r q0 run vdd vdd pmos_lvt nfin=1

* flop 1, retimes div
Np_11a sample1_top q0 vdd vdd pmos_lvt nfin=1
Np_11b sample1 half sample1_top vdd pmos_lvt nfin=1
Nn_11 sample1 q0 vss vss nmos_lvt nfin=1
Np_12 charge1 half vdd vdd pmos_lvt nfin=1
Nn_12a charge1 sample1 charge1_foot vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Nn_12b charge1_foot half vss vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Np_13 q1 charge1 vdd vdd pmos_lvt nfin=1
Nn_13a q1 half q1_foot vss nmos_lvt nfin=1
Nn_13b q1_foot charge1 vss vss nmos_lvt nfin=1
Np_1r q1 run vdd vdd pmos_lvt nfin=1

* flop 2
Np_21a sample2_top q1 vdd vdd pmos_lvt nfin=1
Np_21b sample2 half sample2_top vdd pmos_lvt nfin=1
Nn_21 sample2 q1 vss vss nmos_lvt nfin=1
Np_22 charge2 half vdd vdd pmos_lvt nfin=1
Nn_22a charge2 sample2 charge2_foot vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Nn_22b charge2_foot half vss vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Np_23 q2 charge2 vdd vdd pmos_lvt nfin=1
Nn_23a q2 half q2_foot vss nmos_lvt nfin=1
Nn_23b q2_foot charge2 vss vss nmos_lvt nfin=1
Nn_2r q2 restart vss vss nmos_lvt nfin=1

* flop 3
Np_31a sample3_top q2 vdd vdd pmos_lvt nfin=1
Np_31b sample3 half sample3_top vdd pmos_lvt nfin=1
Nn_31 sample3 q2 vss vss nmos_lvt nfin=1
Np_32 charge3 half vdd vdd pmos_lvt nfin=1
Nn_32a charge3 sample3 charge3_foot vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Nn_32b charge3_foot half vss vss nmos_lvt nfin=2  $ evaluate beats the output stack to limit the dip
Np_33 q3 charge3 vdd vdd pmos_lvt nfin=1
Nn_33a q3 half q3_foot vss nmos_lvt nfin=1
Nn_33b q3_foot charge3 vss vss nmos_lvt nfin=1
Np_3r q3 run vdd vdd pmos_lvt nfin=1
Np_q3b q3b q3 vdd vdd pmos_lvt nfin=1
Nn_q3b q3b q3 vss vss nmos_lvt nfin=1

* output
* The NMOS is the stronger device to keep the inverter threshold low, so the dip q1 takes on every half edge never lifts div.
Np_div div q1 vdd vdd pmos_lvt nfin=2  $ drives about 2 fF
Nn_div div q1 vss vss nmos_lvt nfin=3

* wire load
Cw_run run vss {cwire}
Cw_mode12 mode12 vss {cwire}
Cw_mode12_top mode12_top vss {cwire}
Cw_half half vss {cwire}
Cw_half_pull1 half_pull1 vss {cwire}
Cw_half_pull2 half_pull2 vss {cwire}
Cw_half_sample half_sample vss {cwire}
Cw_half_charge half_charge vss {cwire}
Cw_half_charge_foot half_charge_foot vss {cwire}
Cw_half_foot half_foot vss {cwire}
Cw_sample0 sample0 vss {cwire}
Cw_sample0_left sample0_left vss {cwire}
Cw_sample0_right sample0_right vss {cwire}
Cw_sample0_top sample0_top vss {cwire}
Cw_sample0_foot sample0_foot vss {cwire}
Cw_charge0 charge0 vss {cwire}
Cw_charge0_foot charge0_foot vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q0_foot q0_foot vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_sample1_top sample1_top vss {cwire}
Cw_charge1 charge1 vss {cwire}
Cw_charge1_foot charge1_foot vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1_foot q1_foot vss {cwire}
Cw_sample2 sample2 vss {cwire}
Cw_sample2_top sample2_top vss {cwire}
Cw_charge2 charge2 vss {cwire}
Cw_charge2_foot charge2_foot vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2_foot q2_foot vss {cwire}
Cw_sample3 sample3 vss {cwire}
Cw_sample3_top sample3_top vss {cwire}
Cw_charge3 charge3 vss {cwire}
Cw_charge3_foot charge3_foot vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q3_foot q3_foot vss {cwire}
Cw_q3b q3b vss {cwire}

.ends
