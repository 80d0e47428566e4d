regulator loop at the top of the rail, with the ring as its measured load

* the ring at band 8 draws 0.233 mA from a 0.565 V rail at ss_hot, so it is taken as 2.4 kohm
* with its rail capacitance, because a running ring has no small-signal operating point
vsupply vdd 0 {vdd}
vsource source 0 {vdd-0.1} ac 1
rsource source vset {800*rscale}
xregulator vset vreg vdd 0 regulator
rring vreg 0 2.4k
cring vreg 0 0.3p

.control
op
let dropout_error_mv = (v(vset) - v(vreg)) * 1000
let supply_ua = -i(vsupply) * 1e6
print dropout_error_mv supply_ua

ac dec 50 100k 10g
let response = v(vreg)
let loop_gain = response / (1 - response)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let target_db = db(mag(response[0])) - 3
meas ac bandwidth_hz when vdb(vreg)=$&target_db fall=1
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=$&crossover_hz
meas ac peak_db max vdb(vreg)
let reg_bw_mhz = bandwidth_hz / 1e6
let reg_pm_deg = 180 + crossover_phase
let reg_peaking_db = peak_db - db(mag(response[0]))
let reg_dc_gain = mag(response[0])
print reg_bw_mhz reg_pm_deg reg_peaking_db reg_dc_gain
.endc
.end
