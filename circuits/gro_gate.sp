.subckt gro_gate ref div swap en en_n strobe sign vdd vss

* input exchange
* ref and div each load the same pair of two-fin pass gates
Nmux1n clock_a swap_bar ref vss nmos_lvt nfin=2 l=21n
Nmux1p clock_a swap_held ref vdd pmos_lvt nfin=2 l=21n
Nmux2n clock_a swap_held div vss nmos_lvt nfin=2 l=21n
Nmux2p clock_a swap_bar div vdd pmos_lvt nfin=2 l=21n
Nmux3n clock_b swap_bar div vss nmos_lvt nfin=2 l=21n
Nmux3p clock_b swap_held div vdd pmos_lvt nfin=2 l=21n
Nmux4n clock_b swap_held ref vss nmos_lvt nfin=2 l=21n
Nmux4p clock_b swap_bar ref vdd pmos_lvt nfin=2 l=21n

* flop a
* two-fin evaluate stack for a fast set
Nfa1 mid_a reset vdd vdd pmos_lvt nfin=1 l=21n
Nfa2 pre_a clock_a mid_a vdd pmos_lvt nfin=1 l=21n
Nfa3 pre_a reset vss vss nmos_lvt nfin=1 l=21n
Nfa4 set_a_n pre_a vdd vdd pmos_lvt nfin=1 l=21n
Nfa5 set_a_n clock_a foot_a vss nmos_lvt nfin=2 l=21n
Nfa6 foot_a pre_a vss vss nmos_lvt nfin=2 l=21n
Nfa7 set_a set_a_n vdd vdd pmos_lvt nfin=1 l=21n
Nfa8 set_a set_a_n vss vss nmos_lvt nfin=1 l=21n

* flop b
Nfb1 mid_b reset vdd vdd pmos_lvt nfin=1 l=21n
Nfb2 pre_b clock_b mid_b vdd pmos_lvt nfin=1 l=21n
Nfb3 pre_b reset vss vss nmos_lvt nfin=1 l=21n
Nfb4 set_b_n pre_b vdd vdd pmos_lvt nfin=1 l=21n
Nfb5 set_b_n clock_b foot_b vss nmos_lvt nfin=2 l=21n
Nfb6 foot_b pre_b vss vss nmos_lvt nfin=2 l=21n
Nfb7 set_b set_b_n vdd vdd pmos_lvt nfin=1 l=21n
Nfb8 set_b set_b_n vss vss nmos_lvt nfin=1 l=21n

* enable inputs
* with chop low en opens on the true output of the first flop and closes on the complement of the
* second, and with chop high the other way round, so the difference of the two paths alternates
* with chop; the true output passes one inverter and the complement two, so that both flops clear
* with their true outputs falling first and the xor holds its level while chop is low
Nta1 true_a set_a_n vdd vdd pmos_lvt nfin=1 l=21n  $ slowest lvt stage, sets the open delay
Nta2 true_a set_a_n vss vss nmos_lvt nfin=1 l=21n
Nca1 comp_a_m set_a_n vdd vdd pmos_lvt nfin=2 l=21n  $ sets the close delay against the one-fin true stage
Nca2 comp_a_m set_a_n vss vss nmos_lvt nfin=2 l=21n
Nca3 comp_a comp_a_m vdd vdd pmos_lvt nfin=2 l=21n  $ same load as true_a in the xor
Nca4 comp_a comp_a_m vss vss nmos_lvt nfin=2 l=21n
Ntb1 true_b set_b_n vdd vdd pmos_lvt nfin=1 l=21n
Ntb2 true_b set_b_n vss vss nmos_lvt nfin=1 l=21n
Ncb1 comp_b_m set_b_n vdd vdd pmos_lvt nfin=2 l=21n
Ncb2 comp_b_m set_b_n vss vss nmos_lvt nfin=2 l=21n
Ncb3 comp_b comp_b_m vdd vdd pmos_lvt nfin=2 l=21n
Ncb4 comp_b comp_b_m vss vss nmos_lvt nfin=2 l=21n

* chop exchange
* flop a reaches the xor straight or with its true and complement paths exchanged, which turns the
* xor into an xnor, and flop b passes an always-on and an always-off pair, so both sides see the
* same switches
Nxca1 xor_a_true chop_early_n true_a vss nmos_lvt nfin=2 l=21n
Nxca2 xor_a_true chop_early true_a vdd pmos_lvt nfin=2 l=21n
Nxca3 xor_a_true chop_early comp_a vss nmos_lvt nfin=2 l=21n
Nxca4 xor_a_true chop_early_n comp_a vdd pmos_lvt nfin=2 l=21n
Nxca5 xor_a_comp chop_early_n comp_a vss nmos_lvt nfin=2 l=21n
Nxca6 xor_a_comp chop_early comp_a vdd pmos_lvt nfin=2 l=21n
Nxca7 xor_a_comp chop_early true_a vss nmos_lvt nfin=2 l=21n
Nxca8 xor_a_comp chop_early_n true_a vdd pmos_lvt nfin=2 l=21n
Nxcb1 xor_b_true vdd true_b vss nmos_lvt nfin=2 l=21n
Nxcb2 xor_b_true vss true_b vdd pmos_lvt nfin=2 l=21n
Nxcb3 xor_b_true vss comp_b vss nmos_lvt nfin=2 l=21n
Nxcb4 xor_b_true vdd comp_b vdd pmos_lvt nfin=2 l=21n
Nxcb5 xor_b_comp vdd comp_b vss nmos_lvt nfin=2 l=21n
Nxcb6 xor_b_comp vss comp_b vdd pmos_lvt nfin=2 l=21n
Nxcb7 xor_b_comp vss true_b vss nmos_lvt nfin=2 l=21n
Nxcb8 xor_b_comp vdd true_b vdd pmos_lvt nfin=2 l=21n

* enable, high while exactly one flop is set, its polarity set by chop
Nxp1 xor_top xor_a_true vdd vdd pmos_lvt nfin=2 l=21n
Nxp2 xor_top xor_b_comp vdd vdd pmos_lvt nfin=2 l=21n
Nxp3 xor_out xor_b_true xor_top vdd pmos_lvt nfin=2 l=21n
Nxp4 xor_out xor_a_comp xor_top vdd pmos_lvt nfin=2 l=21n
Nxn1 xor_out xor_a_true xor_a vss nmos_lvt nfin=2 l=21n
Nxn2 xor_a xor_b_comp vss vss nmos_lvt nfin=2 l=21n
Nxn3 xor_out xor_b_true xor_b vss nmos_lvt nfin=2 l=21n
Nxn4 xor_b xor_a_comp vss vss nmos_lvt nfin=2 l=21n
Nenp drive xor_out vdd vdd pmos_lvt nfin=4 l=21n  $ carries en in either polarity
Nenn drive xor_out vss vss nmos_lvt nfin=4 l=21n

* polarity undone
* the mux takes the driver while chop is low and its complement while chop is high, and the other
* one drives a copy of the mux that gives en_n, so the driver and its complement carry the same load
* in both states
* the passes are open only while chop and its late copy agree and reset is low, and a pull-down
* holds the mux otherwise, because with chop high the flops clear through a state that lets the
* xor out for a moment and reset shuts the pass before that reaches en
Ndrivep drive_n drive vdd vdd pmos_lvt nfin=4 l=21n  $ drives the mux as the driver does
Ndriven drive_n drive vss vss nmos_lvt nfin=4 l=21n
Npass0n mux pass0 drive vss nmos_lvt nfin=4 l=21n
Npass0p mux pass0_n drive vdd pmos_lvt nfin=4 l=21n
Npass1n mux pass1 drive_n vss nmos_lvt nfin=4 l=21n
Npass1p mux pass1_n drive_n vdd pmos_lvt nfin=4 l=21n
Nhold mux hold vss vss nmos_lvt nfin=2 l=21n
Nspare0n mux_copy pass0 drive_n vss nmos_lvt nfin=4 l=21n
Nspare0p mux_copy pass0_n drive_n vdd pmos_lvt nfin=4 l=21n
Nspare1n mux_copy pass1 drive vss nmos_lvt nfin=4 l=21n
Nspare1p mux_copy pass1_n drive vdd pmos_lvt nfin=4 l=21n
Nspare2 mux_copy hold_n vdd vdd pmos_lvt nfin=2 l=21n  $ holds the copy high, so en_n rests high

* fixed width
* en rises fast and falls slowly, which makes up for the part of the gate that the chop leaves
* and for the gro's own start and stop
Nopenp width_n mux vdd vdd pmos_lvt nfin=3 l=21n  $ weak rise, so en falls late
Nopenn width_n mux vss vss nmos_lvt nfin=1 l=21n  $ trimmed against the gro's start and stop
Nclosep en width_n vdd vdd pmos_lvt nfin=3 l=21n
Nclosen en width_n vss vss nmos_lvt nfin=1 l=21n  $ weak fall

* complement of en
* the copy of the mux carries the complement of the mux, and this pair mirrors the one above with
* its fast and weak devices exchanged, so en_n falls as en rises and rises as en falls
* the copy takes the other driver, one inverter apart, so en_n lags en by about 5 ps with chop low
* and leads it with chop high, and the two match only over the four states
Ncopyp copy_m mux_copy vdd vdd pmos_lvt nfin=1 l=21n
Ncopyn copy_m mux_copy vss vss nmos_lvt nfin=3 l=21n  $ weak fall, so en_n rises late
Ncompp en_n copy_m vdd vdd pmos_lvt nfin=1 l=21n  $ weak rise
Ncompn en_n copy_m vss vss nmos_lvt nfin=3 l=21n  $ mirrors the three-fin rise of en

* pass selection
Nps1 pass0_m1 chop vdd vdd pmos_lvt nfin=2 l=21n
Nps2 pass0_m2 chop_late pass0_m1 vdd pmos_lvt nfin=2 l=21n
Nps3 pass0 reset pass0_m2 vdd pmos_lvt nfin=2 l=21n
Nps4 pass0 chop vss vss nmos_lvt nfin=1 l=21n
Nps5 pass0 chop_late vss vss nmos_lvt nfin=1 l=21n
Nps6 pass0 reset vss vss nmos_lvt nfin=1 l=21n
Nps7 pass0_n pass0 vdd vdd pmos_lvt nfin=1 l=21n
Nps8 pass0_n pass0 vss vss nmos_lvt nfin=1 l=21n
Nps9 pass1_m1 chop_bar vdd vdd pmos_lvt nfin=2 l=21n
Nps10 pass1_m2 chop_late_n pass1_m1 vdd pmos_lvt nfin=2 l=21n
Nps11 pass1 reset pass1_m2 vdd pmos_lvt nfin=2 l=21n
Nps12 pass1 chop_bar vss vss nmos_lvt nfin=1 l=21n
Nps13 pass1 chop_late_n vss vss nmos_lvt nfin=1 l=21n
Nps14 pass1 reset vss vss nmos_lvt nfin=1 l=21n
Nps15 pass1_n pass1 vdd vdd pmos_lvt nfin=1 l=21n
Nps16 pass1_n pass1 vss vss nmos_lvt nfin=1 l=21n
Nps17 hold_m pass0 vdd vdd pmos_lvt nfin=1 l=21n
Nps18 hold pass1 hold_m vdd pmos_lvt nfin=1 l=21n
Nps19 hold pass0 vss vss nmos_lvt nfin=1 l=21n
Nps20 hold pass1 vss vss nmos_lvt nfin=1 l=21n
Nps21 hold_n hold vdd vdd pmos_lvt nfin=1 l=21n
Nps22 hold_n hold vss vss nmos_lvt nfin=1 l=21n

* reset delay
* rvt at twice min length keeps the delay above 30 ps at ff_cold
Nrd1 both_n set_a vdd vdd pmos_lvt nfin=1 l=21n
Nrd2 both_n set_b vdd vdd pmos_lvt nfin=1 l=21n
Nrd3 both_n set_a both_m vss nmos_lvt nfin=1 l=21n
Nrd4 both_m set_b vss vss nmos_lvt nfin=1 l=21n
Nrd5 delay1 both_n vdd vdd pmos_rvt nfin=1 l=42n
Nrd6 delay1 both_n vss vss nmos_rvt nfin=1 l=42n
Nrd7 delay2 delay1 vdd vdd pmos_rvt nfin=1 l=42n
Nrd8 delay2 delay1 vss vss nmos_rvt nfin=1 l=42n
Nrd9 delay3 delay2 vdd vdd pmos_rvt nfin=1 l=42n
Nrd10 delay3 delay2 vss vss nmos_rvt nfin=1 l=42n
Nrd11 reset_n delay3 vdd vdd pmos_rvt nfin=1 l=42n
Nrd12 reset_n delay3 vss vss nmos_rvt nfin=1 l=42n
Nrd13 reset reset_n vdd vdd pmos_lvt nfin=2 l=21n
Nrd14 reset reset_n vss vss nmos_lvt nfin=2 l=21n

* strobe, high from the reset of both flops to the next gate
Nst1 idle set_a idle_m vdd pmos_lvt nfin=2 l=21n
Nst2 idle_m set_b vdd vdd pmos_lvt nfin=2 l=21n
Nst3 idle set_a vss vss nmos_lvt nfin=1 l=21n
Nst4 idle set_b vss vss nmos_lvt nfin=1 l=21n
Nst5 busy idle vdd vdd pmos_lvt nfin=2 l=21n
Nst6 busy idle vss vss nmos_lvt nfin=2 l=21n
* two more stages hold strobe back until a full carry of the static counter has settled
Nst9 busy_n busy vdd vdd pmos_lvt nfin=1 l=21n
Nst10 busy_n busy vss vss nmos_lvt nfin=1 l=21n
Nst11 busy_late busy_n vdd vdd pmos_lvt nfin=2 l=21n
Nst12 busy_late busy_n vss vss nmos_lvt nfin=2 l=21n
Nst7 strobe busy_late vdd vdd pmos_lvt nfin=4 l=21n  $ eleven sense-amplifier clocks
Nst8 strobe busy_late vss vss nmos_lvt nfin=4 l=21n

* arrival order
* taken from the flops rather than from ref and div, so a gate longer than the input pulse
* still reports the right order, and blocked during reset so the clearing flops cannot flip it
Nor2 order_set_m1 set_b order_set_m2 vdd pmos_lvt nfin=1 l=21n
Nor3 order_set_m2 reset vdd vdd pmos_lvt nfin=1 l=21n
Nor4 order_set set_a_n order_set_m1 vdd pmos_lvt nfin=1 l=21n
Nor5 order_set set_a_n vss vss nmos_lvt nfin=1 l=21n
Nor6 order_set set_b vss vss nmos_lvt nfin=1 l=21n
Nor7 order_set reset vss vss nmos_lvt nfin=1 l=21n
Nor8 order_clear set_b_n order_clear_m1 vdd pmos_lvt nfin=1 l=21n
Nor9 order_clear_m1 set_a order_clear_m2 vdd pmos_lvt nfin=1 l=21n
Nor10 order_clear_m2 reset vdd vdd pmos_lvt nfin=1 l=21n
Nor11 order_clear set_b_n vss vss nmos_lvt nfin=1 l=21n
Nor12 order_clear set_a vss vss nmos_lvt nfin=1 l=21n
Nor13 order_clear reset vss vss nmos_lvt nfin=1 l=21n
Nor14 first_a order_clear first_a_m vdd pmos_lvt nfin=1 l=21n
Nor15 first_a_m first_a_n vdd vdd pmos_lvt nfin=1 l=21n
Nor16 first_a order_clear vss vss nmos_lvt nfin=1 l=21n
Nor17 first_a first_a_n vss vss nmos_lvt nfin=1 l=21n
Nor18 first_a_n order_set first_b_m vdd pmos_lvt nfin=1 l=21n
Nor19 first_b_m first_a vdd vdd pmos_lvt nfin=1 l=21n
Nor20 first_a_n order_set vss vss nmos_lvt nfin=1 l=21n
Nor21 first_a_n first_a vss vss nmos_lvt nfin=1 l=21n

* sign latch
* written while reset is high, when the order is frozen, one input is still high and swap_held
* cannot move
Nsg1 sign_in swap_bar first_a vss nmos_lvt nfin=1 l=21n
Nsg2 sign_in swap_held first_a vdd pmos_lvt nfin=1 l=21n
Nsg3 sign_in swap_held first_a_n vss nmos_lvt nfin=1 l=21n
Nsg4 sign_in swap_bar first_a_n vdd pmos_lvt nfin=1 l=21n
Nsg5 sign_p1 sign_in vdd vdd pmos_lvt nfin=2 l=21n
Nsg6 sign_store reset_n sign_p1 vdd pmos_lvt nfin=2 l=21n
Nsg7 sign_store reset sign_n1 vss nmos_lvt nfin=2 l=21n
Nsg8 sign_n1 sign_in vss vss nmos_lvt nfin=2 l=21n
Nsg9 sign sign_store vdd vdd pmos_lvt nfin=1 l=21n
Nsg10 sign sign_store vss vss nmos_lvt nfin=1 l=21n
Nsg11 sign_store sign vdd vdd pmos_sram nfin=1 l=42n  $ weak keeper
Nsg12 sign_store sign vss vss nmos_sram nfin=1 l=42n

* swap latch
* swap changes about 100 ps after ref rises, inside a gate, so the latch is open only while
* ref and div are both low and both flops are clear
Nsw1 open ref open_m1 vdd pmos_lvt nfin=1 l=21n
Nsw2 open_m1 div open_m2 vdd pmos_lvt nfin=1 l=21n
Nsw3 open_m2 busy vdd vdd pmos_lvt nfin=1 l=21n
Nsw4 open ref vss vss nmos_lvt nfin=1 l=21n
Nsw5 open div vss vss nmos_lvt nfin=1 l=21n
Nsw6 open busy vss vss nmos_lvt nfin=1 l=21n
Nsw7 open_n open vdd vdd pmos_lvt nfin=1 l=21n
Nsw8 open_n open vss vss nmos_lvt nfin=1 l=21n
Nsw9 swap_held open swap vss nmos_lvt nfin=1 l=21n
Nsw10 swap_held open_n swap vdd pmos_lvt nfin=1 l=21n
Nsw11 swap_bar swap_held vdd vdd pmos_lvt nfin=1 l=21n
Nsw12 swap_bar swap_held vss vss nmos_lvt nfin=1 l=21n
Nsw13 swap_held swap_bar vdd vdd pmos_sram nfin=1 l=42n  $ weak keeper
Nsw14 swap_held swap_bar vss vss nmos_sram nfin=1 l=42n

* chop toggle
* a static toggle clocked by swap_held, so chop changes on every second gate, inside the idle
* window that latches swap, and the four states of swap and chop take turns
Nch1 chop_mup chop_bar vdd vdd pmos_lvt nfin=1 l=21n
Nch2 chop_master swap_held chop_mup vdd pmos_lvt nfin=1 l=21n
Nch3 chop_master swap_bar chop_mdown vss nmos_lvt nfin=1 l=21n
Nch4 chop_mdown chop_bar vss vss nmos_lvt nfin=1 l=21n
Nch5 chop_master_bar chop_master vdd vdd pmos_lvt nfin=1 l=21n
Nch6 chop_master_bar chop_master vss vss nmos_lvt nfin=1 l=21n
Nch7 chop_mkup chop_master_bar vdd vdd pmos_lvt nfin=1 l=21n
Nch8 chop_master swap_bar chop_mkup vdd pmos_lvt nfin=1 l=21n
Nch9 chop_master swap_held chop_mkdown vss nmos_lvt nfin=1 l=21n
Nch10 chop_mkdown chop_master_bar vss vss nmos_lvt nfin=1 l=21n
Nch11 chop_sup chop_master vdd vdd pmos_lvt nfin=1 l=21n
Nch12 chop swap_bar chop_sup vdd pmos_lvt nfin=1 l=21n
Nch13 chop swap_held chop_sdown vss nmos_lvt nfin=1 l=21n
Nch14 chop_sdown chop_master vss vss nmos_lvt nfin=1 l=21n
Nch15 chop_bar chop vdd vdd pmos_lvt nfin=1 l=21n
Nch16 chop_bar chop vss vss nmos_lvt nfin=1 l=21n
Nch17 chop_skup chop_bar vdd vdd pmos_lvt nfin=1 l=21n
Nch18 chop swap_held chop_skup vdd pmos_lvt nfin=1 l=21n
Nch19 chop swap_bar chop_skdown vss nmos_lvt nfin=1 l=21n
Nch20 chop_skdown chop_bar vss vss nmos_lvt nfin=1 l=21n

* chop delays
* the pass closes on chop itself, the xor exchange follows one and two slow stages later and the
* other pass opens five or six stages later, once the driver and its complement have settled
Ncd1 chop_early_n chop vdd vdd pmos_rvt nfin=1 l=42n
Ncd2 chop_early_n chop vss vss nmos_rvt nfin=1 l=42n
Ncd3 chop_early chop_early_n vdd vdd pmos_rvt nfin=1 l=42n
Ncd4 chop_early chop_early_n vss vss nmos_rvt nfin=1 l=42n
Ncd5 chop_delay3 chop_early vdd vdd pmos_rvt nfin=1 l=42n
Ncd6 chop_delay3 chop_early vss vss nmos_rvt nfin=1 l=42n
Ncd7 chop_delay4 chop_delay3 vdd vdd pmos_rvt nfin=1 l=42n
Ncd8 chop_delay4 chop_delay3 vss vss nmos_rvt nfin=1 l=42n
Ncd9 chop_late_n chop_delay4 vdd vdd pmos_rvt nfin=1 l=42n
Ncd10 chop_late_n chop_delay4 vss vss nmos_rvt nfin=1 l=42n
Ncd11 chop_late chop_late_n vdd vdd pmos_rvt nfin=1 l=42n
Ncd12 chop_late chop_late_n vss vss nmos_rvt nfin=1 l=42n

* wire load
Cw_clock_a clock_a vss {cwire}
Cw_clock_b clock_b vss {cwire}
Cw_mid_a mid_a vss {cwire}
Cw_pre_a pre_a vss {cwire}
Cw_set_a_n set_a_n vss {cwire}
Cw_foot_a foot_a vss {cwire}
Cw_set_a set_a vss {cwire}
Cw_mid_b mid_b vss {cwire}
Cw_pre_b pre_b vss {cwire}
Cw_set_b_n set_b_n vss {cwire}
Cw_foot_b foot_b vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_true_a true_a vss {cwire}
Cw_comp_a_m comp_a_m vss {cwire}
Cw_comp_a comp_a vss {cwire}
Cw_true_b true_b vss {cwire}
Cw_comp_b_m comp_b_m vss {cwire}
Cw_comp_b comp_b vss {cwire}
Cw_xor_top xor_top vss {cwire}
Cw_xor_a xor_a vss {cwire}
Cw_xor_b xor_b vss {cwire}
Cw_xor_out xor_out vss {cwire}
Cw_xor_a_true xor_a_true vss {cwire}
Cw_xor_a_comp xor_a_comp vss {cwire}
Cw_xor_b_true xor_b_true vss {cwire}
Cw_xor_b_comp xor_b_comp vss {cwire}
Cw_drive drive vss {cwire}
Cw_drive_n drive_n vss {cwire}
Cw_mux mux vss {cwire}
Cw_mux_copy mux_copy vss {cwire}
Cw_width_n width_n vss {cwire}
Cw_copy_m copy_m vss {cwire}
Cw_pass0 pass0 vss {cwire}
Cw_pass0_n pass0_n vss {cwire}
Cw_pass0_m1 pass0_m1 vss {cwire}
Cw_pass0_m2 pass0_m2 vss {cwire}
Cw_pass1 pass1 vss {cwire}
Cw_pass1_n pass1_n vss {cwire}
Cw_pass1_m1 pass1_m1 vss {cwire}
Cw_pass1_m2 pass1_m2 vss {cwire}
Cw_hold hold vss {cwire}
Cw_hold_m hold_m vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_both_m both_m vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_reset reset vss {cwire}
Cw_idle idle vss {cwire}
Cw_idle_m idle_m vss {cwire}
Cw_busy busy vss {cwire}
Cw_busy_n busy_n vss {cwire}
Cw_busy_late busy_late vss {cwire}
Cw_order_set order_set vss {cwire}
Cw_order_set_m1 order_set_m1 vss {cwire}
Cw_order_set_m2 order_set_m2 vss {cwire}
Cw_order_clear order_clear vss {cwire}
Cw_order_clear_m1 order_clear_m1 vss {cwire}
Cw_order_clear_m2 order_clear_m2 vss {cwire}
Cw_first_a first_a vss {cwire}
Cw_first_a_n first_a_n vss {cwire}
Cw_first_a_m first_a_m vss {cwire}
Cw_first_b_m first_b_m vss {cwire}
Cw_sign_in sign_in vss {cwire}
Cw_sign_n1 sign_n1 vss {cwire}
Cw_sign_p1 sign_p1 vss {cwire}
Cw_sign_store sign_store vss {cwire}
Cw_open_n open_n vss {cwire}
Cw_open open vss {cwire}
Cw_open_m1 open_m1 vss {cwire}
Cw_open_m2 open_m2 vss {cwire}
Cw_swap_held swap_held vss {cwire}
Cw_swap_bar swap_bar vss {cwire}
Cw_chop chop vss {cwire}
Cw_chop_bar chop_bar vss {cwire}
Cw_chop_mup chop_mup vss {cwire}
Cw_chop_mdown chop_mdown vss {cwire}
Cw_chop_master chop_master vss {cwire}
Cw_chop_master_bar chop_master_bar vss {cwire}
Cw_chop_mkup chop_mkup vss {cwire}
Cw_chop_mkdown chop_mkdown vss {cwire}
Cw_chop_sup chop_sup vss {cwire}
Cw_chop_sdown chop_sdown vss {cwire}
Cw_chop_skup chop_skup vss {cwire}
Cw_chop_skdown chop_skdown vss {cwire}
Cw_chop_early_n chop_early_n vss {cwire}
Cw_chop_early chop_early vss {cwire}
Cw_chop_delay3 chop_delay3 vss {cwire}
Cw_chop_delay4 chop_delay4 vss {cwire}
Cw_chop_late_n chop_late_n vss {cwire}
Cw_chop_late chop_late vss {cwire}

.ends
