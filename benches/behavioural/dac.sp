.param dac_low=0.5 dac_high=0.857142857 dac_sharpness=200

.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vset vdd vss
Bcode code vss V = 0.5*(512*(1+tanh((v(d9,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 256*(1+tanh((v(d8,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 128*(1+tanh((v(d7,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 64*(1+tanh((v(d6,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 32*(1+tanh((v(d5,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 16*(1+tanh((v(d4,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 8*(1+tanh((v(d3,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 4*(1+tanh((v(d2,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 2*(1+tanh((v(d1,vss)-0.5*v(vdd,vss))*dac_sharpness)) +
+ 1*(1+tanh((v(d0,vss)-0.5*v(vdd,vss))*dac_sharpness)))
Bvset vset vss V = v(vdd,vss)*(dac_low + v(code)*(dac_high-dac_low)/1024)
.ends
