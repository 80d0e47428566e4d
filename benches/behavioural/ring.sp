.param ring_f0=3.2g ring_kvco=7g ring_band_ratio=0.94 ring_vmid=0.475 ring_sharpness=4
* Mean rail current of the transistor ring and output buffer, a line through ring_iload at ring_vload
* with slope ring_gload. The defaults are the tt tuning points of band 8 at codes 256 and 512; the loop
* bench fits them at its corner from the tuning points of the preset band.
.param ring_iload=137.7u ring_vload=0.4137 ring_gload=813u

.subckt ring b0 b1 b2 b3 osc vreg vss
Bband band vss V = 0.5*(8*(1+tanh((v(b3,vss)-0.5*vdd)*200)) + 4*(1+tanh((v(b2,vss)-0.5*vdd)*200))
+ + 2*(1+tanh((v(b1,vss)-0.5*vdd)*200)) + (1+tanh((v(b0,vss)-0.5*vdd)*200)))
Bfreq freq vss V = max(ring_f0*pow(ring_band_ratio, v(band)-8) + ring_kvco*(v(vreg,vss)-ring_vmid), 1e8)

* phase in cycles
Bphase vss phase I = v(freq)*1e-12
Cphase phase vss 1p
Rphase phase vss 1e15

* The phase must start from zero, because the operating point would otherwise charge it to I*R.
.ic v(phase)=0

Bosc osc vss V = 0.5*v(vreg,vss)*(1+tanh(ring_sharpness*sin(2*pi*v(phase))))

* The regulator's pass device carries this current, which sets its pole and lets the rail fall: without
* it the rail of the ss_hot settling run rose with a 14 MHz pole and fell at about 0.1 mV/ns.
Bload vreg vss I = max(ring_iload + ring_gload*(v(vreg,vss)-ring_vload), 0)
.ends
