dac output noise at vset, mid-scale code

* code 512 weighs vh and vl equally and puts the ladder's whole output resistance at vset
* the default sparse solver, because klu breaks .noise
vsupply vdd 0 {vdd}
rlow low 0 100
rhigh high vdd 100
xdac low low low low low low low low low high vset vdd 0 dac
vprobe probe 0 0 ac 1
rprobe probe vprobe_end 1g noisy=0
cprobe vprobe_end vset 1p

.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}

.control
noise v(vset) vprobe dec 20 100k 100meg
setplot noise1
let density = onoise_spectrum
let dac_noise_nv = vecmax(density[20,60]) * 1e9
let dac_noise_1mhz_nv = density[20] * 1e9
print dac_noise_nv dac_noise_1mhz_nv
.endc
.end
