# units: ps and fF, as in the ASAP7 Liberty

# The reference runs at 45 to 55% duty. The high phase is drawn at 55% so the
# half cycle from the falling-edge word register to the code register gets
# the short 1.8 ns low phase.
create_clock -name ref -period 4000 -waveform {0 2200} [get_ports clk]
set_clock_uncertainty 20 [get_clocks ref]
set_clock_transition 20 [get_clocks ref]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# register port and reset
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_input_delay -clock ref -max 1600 [get_ports {wr_en wr_addr* wr_data*}]
set_input_delay -clock ref -min 100 [get_ports {wr_en wr_addr* wr_data*}]
set_false_path -from [get_ports rst_n]

# TDC word
# A virtual clock stands for strobe. In lock a gate is at most 11 raw steps
# of 40 ps wide, so en falls within 500 ps of ref and strobe rises 150 ps
# later. The word's pins cross mid-rail 130 ps after strobe at ss_hot. The
# extra 400 ps covers a reference whose high phase is 45%, where the falling
# edge that takes the word comes 400 ps earlier than drawn. A gate that
# closes later is flagged by tdc_open.
create_clock -name strobe -period 4000 -waveform {650 2650}
set tdc_inputs [get_ports {tdc_phase* tdc_count* tdc_sign tdc_open}]
set_input_delay -clock strobe -max [expr {150 + 400}] $tdc_inputs
set_input_delay -clock strobe -min 100 $tdc_inputs

# outputs into the analog blocks
# The DAC code must reach the switches within 700 ps of the reference edge.
# The loop model loads the code at the edge, and 700 ps costs 2.5 degrees of
# phase at a 10 MHz bandwidth.
set_output_delay -clock ref -max 3300 [get_ports dac_code*]
set_output_delay -clock ref -min 0 [get_ports dac_code*]
set_load 2 [get_ports {dac_code* band* div_sel* div_restart tdc_swap}]

# band, divider mode and swap settle within the first 3 ns, ahead of the next gate
set_output_delay -clock ref -max 1000 [get_ports {band* div_sel* div_restart tdc_swap}]
set_output_delay -clock ref -min 0 [get_ports {band* div_sel* div_restart tdc_swap}]

# status to the host's registers
set_output_delay -clock ref -max 2000 [get_ports {lock error error_code*}]
set_output_delay -clock ref -min 0 [get_ports {lock error error_code*}]
set_load 5 [get_ports {lock error error_code*}]
