regulator noise at vreg from 1 to 100 MHz, vset noiseless

* the ring is taken as 2.4 kohm (0.233 mA at a 0.565 V rail at ss_hot), noiseless so that only
* the regulator is counted
* the default sparse solver, because klu breaks .noise
vsupply vdd 0 {vdd}
vsource vset 0 {vdd-0.2} ac 1
xregulator vset vreg vdd 0 regulator
rring vreg 0 2.4k noisy=0
cring vreg 0 0.3p

.control
noise v(vreg) vsource dec 20 1meg 100meg
setplot noise1
let density = onoise_spectrum
let reg_noise_nv = vecmax(density) * 1e9
let reg_noise_10mhz_nv = density[20] * 1e9
print reg_noise_nv reg_noise_10mhz_nv
.endc
.end
