dac reference output impedance at codes 0, 511, 512 and 1023

vsupply vdd 0 {vdd}
rlow low 0 100
rhigh high vdd 100

xzero low low low low low low low low low low vset0 vdd 0 dac
xbelow high high high high high high high high high low vset511 vdd 0 dac
xabove low low low low low low low low low high vset512 vdd 0 dac
xfull high high high high high high high high high high vset1023 vdd 0 dac

* a 1 A test current into each reference reads its impedance in ohms
izero_h 0 xzero.vh dc 0 ac 1
ibelow_h 0 xbelow.vh dc 0 ac 1
iabove_h 0 xabove.vh dc 0 ac 1
ifull_h 0 xfull.vh dc 0 ac 1
izero_l 0 xzero.vl dc 0 ac 0
ibelow_l 0 xbelow.vl dc 0 ac 0
iabove_l 0 xabove.vl dc 0 ac 0
ifull_l 0 xfull.vl dc 0 ac 0

* the reference followers need a start near their levels
.nodeset v(xzero.vh)={0.6*vdd/0.7} v(xzero.vl)={0.35*vdd/0.7}
.nodeset v(xbelow.vh)={0.6*vdd/0.7} v(xbelow.vl)={0.35*vdd/0.7}
.nodeset v(xabove.vh)={0.6*vdd/0.7} v(xabove.vl)={0.35*vdd/0.7}
.nodeset v(xfull.vh)={0.6*vdd/0.7} v(xfull.vl)={0.35*vdd/0.7}

.control
op
let dac_supply_ua = -i(vsupply) / 4 * 1e6
print dac_supply_ua

* vh of every instance, then vl
ac dec 40 1k 10g
let z_xzero_vh = mag(v(xzero.vh))
meas ac xzero_vh_band max z_xzero_vh from=1k to=250meg
meas ac xzero_vh_all max z_xzero_vh
let z_xbelow_vh = mag(v(xbelow.vh))
meas ac xbelow_vh_band max z_xbelow_vh from=1k to=250meg
meas ac xbelow_vh_all max z_xbelow_vh
let z_xabove_vh = mag(v(xabove.vh))
meas ac xabove_vh_band max z_xabove_vh from=1k to=250meg
meas ac xabove_vh_all max z_xabove_vh
let z_xfull_vh = mag(v(xfull.vh))
meas ac xfull_vh_band max z_xfull_vh from=1k to=250meg
meas ac xfull_vh_all max z_xfull_vh
let vh_band = xzero_vh_band
let vh_band = vh_band * (vh_band ge xbelow_vh_band) + xbelow_vh_band * (vh_band lt xbelow_vh_band)
let vh_band = vh_band * (vh_band ge xabove_vh_band) + xabove_vh_band * (vh_band lt xabove_vh_band)
let vh_band = vh_band * (vh_band ge xfull_vh_band) + xfull_vh_band * (vh_band lt xfull_vh_band)
let vh_all = xzero_vh_all
let vh_all = vh_all * (vh_all ge xbelow_vh_all) + xbelow_vh_all * (vh_all lt xbelow_vh_all)
let vh_all = vh_all * (vh_all ge xabove_vh_all) + xabove_vh_all * (vh_all lt xabove_vh_all)
let vh_all = vh_all * (vh_all ge xfull_vh_all) + xfull_vh_all * (vh_all lt xfull_vh_all)
let vh_zout_ohm = vh_band
let vh_zout_peak_ohm = vh_all
print vh_zout_ohm vh_zout_peak_ohm

alter izero_h acmag = 0
alter ibelow_h acmag = 0
alter iabove_h acmag = 0
alter ifull_h acmag = 0
alter izero_l acmag = 1
alter ibelow_l acmag = 1
alter iabove_l acmag = 1
alter ifull_l acmag = 1
ac dec 40 1k 10g
let z_xzero_vl = mag(v(xzero.vl))
meas ac xzero_vl_band max z_xzero_vl from=1k to=250meg
meas ac xzero_vl_all max z_xzero_vl
let z_xbelow_vl = mag(v(xbelow.vl))
meas ac xbelow_vl_band max z_xbelow_vl from=1k to=250meg
meas ac xbelow_vl_all max z_xbelow_vl
let z_xabove_vl = mag(v(xabove.vl))
meas ac xabove_vl_band max z_xabove_vl from=1k to=250meg
meas ac xabove_vl_all max z_xabove_vl
let z_xfull_vl = mag(v(xfull.vl))
meas ac xfull_vl_band max z_xfull_vl from=1k to=250meg
meas ac xfull_vl_all max z_xfull_vl
let vl_band = xzero_vl_band
let vl_band = vl_band * (vl_band ge xbelow_vl_band) + xbelow_vl_band * (vl_band lt xbelow_vl_band)
let vl_band = vl_band * (vl_band ge xabove_vl_band) + xabove_vl_band * (vl_band lt xabove_vl_band)
let vl_band = vl_band * (vl_band ge xfull_vl_band) + xfull_vl_band * (vl_band lt xfull_vl_band)
let vl_all = xzero_vl_all
let vl_all = vl_all * (vl_all ge xbelow_vl_all) + xbelow_vl_all * (vl_all lt xbelow_vl_all)
let vl_all = vl_all * (vl_all ge xabove_vl_all) + xabove_vl_all * (vl_all lt xabove_vl_all)
let vl_all = vl_all * (vl_all ge xfull_vl_all) + xfull_vl_all * (vl_all lt xfull_vl_all)
let vl_zout_ohm = vl_band
let vl_zout_peak_ohm = vl_all
print vl_zout_ohm vl_zout_peak_ohm
.endc
.end
