dac references and vset after power-up

* supply ramps in 1 us, code 512 from pins tied through 100 ohm
vsupply vdd 0 pwl(0 0 1u {vdd})
rlow low 0 100
rhigh high vdd 100
xdac low low low low low low low low low high vset vdd 0 dac

.option method=gear
.tran 20n 400u 0 100n

* vset within a quarter LSB (61 uV) of its value at 400 us
.control
run
let final = v(vset)[length(v(vset)) - 1]
let vset_error = abs(v(vset) - final)
meas tran settle_time when vset_error=61u fall=last
let settle_us = settle_time * 1e6
print settle_us
.endc
.end
