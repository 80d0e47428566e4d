# 45% duty reference: the low phase from the falling edge to the next rising edge is 1.8 ns
create_clock -name ref -period 4000 -waveform {0 2200} [get_ports clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_false_path -from [get_ports rst_n]
