dac glitch area at the carries of every multiple of 64 from 256 to 768 and at 479/480

* the bits switch at one instant with 15 ps edges through 2 kohm, as the logic's register outputs do
* in the loop bench, and every code is held for 5 ns
vsupply vdd 0 {vdd}
vd0 d0_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 75n {1*vdd} 75.015n {0*vdd} 80n {0*vdd} 80.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd0 d0_source d0 {2k*rscale}
vd1 d1_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 75n {1*vdd} 75.015n {0*vdd} 80n {0*vdd} 80.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd1 d1_source d1 {2k*rscale}
vd2 d2_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 75n {1*vdd} 75.015n {0*vdd} 80n {0*vdd} 80.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd2 d2_source d2 {2k*rscale}
vd3 d3_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 75n {1*vdd} 75.015n {0*vdd} 80n {0*vdd} 80.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd3 d3_source d3 {2k*rscale}
vd4 d4_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 75n {1*vdd} 75.015n {0*vdd} 80n {0*vdd} 80.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd4 d4_source d4 {2k*rscale}
vd5 d5_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 30n {1*vdd} 30.015n {0*vdd} 35n {0*vdd} 35.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 60n {1*vdd} 60.015n {0*vdd} 65n {0*vdd} 65.015n {1*vdd} 70n {1*vdd} 70.015n {0*vdd} 75n {0*vdd} 75.015n {1*vdd} 80n {1*vdd} 80.015n {0*vdd} 85n {0*vdd} 85.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 105n {1*vdd} 105.015n {0*vdd} 110n {0*vdd} 110.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 135n {1*vdd} 135.015n {0*vdd} 140n {0*vdd} 140.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd5 d5_source d5 {2k*rscale}
vd6 d6_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 25n {1*vdd} 25.015n {0*vdd} 30n {0*vdd} 30.015n {1*vdd} 35n {1*vdd} 35.015n {0*vdd} 40n {0*vdd} 40.015n {1*vdd} 45n {1*vdd} 45.015n {0*vdd} 50n {0*vdd} 50.015n {1*vdd} 55n {1*vdd} 55.015n {0*vdd} 60n {0*vdd} 60.015n {1*vdd} 65n {1*vdd} 65.015n {0*vdd} 70n {0*vdd} 70.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 100n {1*vdd} 100.015n {0*vdd} 105n {0*vdd} 105.015n {1*vdd} 110n {1*vdd} 110.015n {0*vdd} 115n {0*vdd} 115.015n {1*vdd} 120n {1*vdd} 120.015n {0*vdd} 125n {0*vdd} 125.015n {1*vdd} 130n {1*vdd} 130.015n {0*vdd} 135n {0*vdd} 135.015n {1*vdd} 140n {1*vdd} 140.015n {0*vdd} 145n {0*vdd} 145.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd6 d6_source d6 {2k*rscale}
vd7 d7_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 15n {1*vdd} 15.015n {0*vdd} 20n {0*vdd} 20.015n {1*vdd} 25n {1*vdd} 25.015n {0*vdd} 45n {0*vdd} 45.015n {1*vdd} 50n {1*vdd} 50.015n {0*vdd} 55n {0*vdd} 55.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 100n {1*vdd} 100.015n {0*vdd} 120n {0*vdd} 120.015n {1*vdd} 125n {1*vdd} 125.015n {0*vdd} 130n {0*vdd} 130.015n {1*vdd} 150n {1*vdd} 150.015n {0*vdd} 155n {0*vdd} 155.015n {1*vdd})
rd7 d7_source d7 {2k*rscale}
vd8 d8_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 10n {1*vdd} 10.015n {0*vdd} 15n {0*vdd} 15.015n {1*vdd} 20n {1*vdd} 20.015n {0*vdd} 25n {0*vdd} 25.015n {1*vdd} 90n {1*vdd} 90.015n {0*vdd} 95n {0*vdd} 95.015n {1*vdd} 100n {1*vdd} 100.015n {0*vdd} 150n {0*vdd} 150.015n {1*vdd} 155n {1*vdd} 155.015n {0*vdd})
rd8 d8_source d8 {2k*rscale}
vd9 d9_source 0 pwl(0 {0*vdd} 5n {0*vdd} 5.015n {1*vdd} 10n {1*vdd} 10.015n {0*vdd} 90n {0*vdd} 90.015n {1*vdd} 95n {1*vdd} 95.015n {0*vdd} 100n {0*vdd} 100.015n {1*vdd})
rd9 d9_source d9 {2k*rscale}
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vset vdd 0 dac

* the regulator is the next stage, and a resistor draws the ring's rail current of about 0.25 mA
xregulator vset vreg vdd 0 regulator
rring vreg 0 {2k*rscale}

.nodeset v(xdac.vh)={0.6*vdd/0.7} v(xdac.vl)={0.35*vdd/0.7}
.option method=trap
.tran 10p 160n

* area of vset less its final value, which is its mean over the last 0.5 ns of the window, from
* the step to the start of that average
.control
run
meas tran bottom avg v(vset) from=4.5n to=5n
meas tran top avg v(vset) from=9.5n to=10n
let lsb = (top - bottom) / 1023
meas tran final_c255_256 avg v(vset) from=19.5n to=20n
meas tran sum_c255_256 integ v(vset) from=15n to=19.5n
let area_c255_256 = (sum_c255_256 - final_c255_256 * 4.5n) / lsb * 1e9
meas tran final_c256_255 avg v(vset) from=24.5n to=25n
meas tran sum_c256_255 integ v(vset) from=20n to=24.5n
let area_c256_255 = (sum_c256_255 - final_c256_255 * 4.5n) / lsb * 1e9
meas tran final_c319_320 avg v(vset) from=34.5n to=35n
meas tran sum_c319_320 integ v(vset) from=30n to=34.5n
let area_c319_320 = (sum_c319_320 - final_c319_320 * 4.5n) / lsb * 1e9
meas tran final_c320_319 avg v(vset) from=39.5n to=40n
meas tran sum_c320_319 integ v(vset) from=35n to=39.5n
let area_c320_319 = (sum_c320_319 - final_c320_319 * 4.5n) / lsb * 1e9
meas tran final_c383_384 avg v(vset) from=49.5n to=50n
meas tran sum_c383_384 integ v(vset) from=45n to=49.5n
let area_c383_384 = (sum_c383_384 - final_c383_384 * 4.5n) / lsb * 1e9
meas tran final_c384_383 avg v(vset) from=54.5n to=55n
meas tran sum_c384_383 integ v(vset) from=50n to=54.5n
let area_c384_383 = (sum_c384_383 - final_c384_383 * 4.5n) / lsb * 1e9
meas tran final_c447_448 avg v(vset) from=64.5n to=65n
meas tran sum_c447_448 integ v(vset) from=60n to=64.5n
let area_c447_448 = (sum_c447_448 - final_c447_448 * 4.5n) / lsb * 1e9
meas tran final_c448_447 avg v(vset) from=69.5n to=70n
meas tran sum_c448_447 integ v(vset) from=65n to=69.5n
let area_c448_447 = (sum_c448_447 - final_c448_447 * 4.5n) / lsb * 1e9
meas tran final_c479_480 avg v(vset) from=79.5n to=80n
meas tran sum_c479_480 integ v(vset) from=75n to=79.5n
let area_c479_480 = (sum_c479_480 - final_c479_480 * 4.5n) / lsb * 1e9
meas tran final_c480_479 avg v(vset) from=84.5n to=85n
meas tran sum_c480_479 integ v(vset) from=80n to=84.5n
let area_c480_479 = (sum_c480_479 - final_c480_479 * 4.5n) / lsb * 1e9
meas tran final_c511_512 avg v(vset) from=94.5n to=95n
meas tran sum_c511_512 integ v(vset) from=90n to=94.5n
let area_c511_512 = (sum_c511_512 - final_c511_512 * 4.5n) / lsb * 1e9
meas tran final_c512_511 avg v(vset) from=99.5n to=100n
meas tran sum_c512_511 integ v(vset) from=95n to=99.5n
let area_c512_511 = (sum_c512_511 - final_c512_511 * 4.5n) / lsb * 1e9
meas tran final_c575_576 avg v(vset) from=109.5n to=110n
meas tran sum_c575_576 integ v(vset) from=105n to=109.5n
let area_c575_576 = (sum_c575_576 - final_c575_576 * 4.5n) / lsb * 1e9
meas tran final_c576_575 avg v(vset) from=114.5n to=115n
meas tran sum_c576_575 integ v(vset) from=110n to=114.5n
let area_c576_575 = (sum_c576_575 - final_c576_575 * 4.5n) / lsb * 1e9
meas tran final_c639_640 avg v(vset) from=124.5n to=125n
meas tran sum_c639_640 integ v(vset) from=120n to=124.5n
let area_c639_640 = (sum_c639_640 - final_c639_640 * 4.5n) / lsb * 1e9
meas tran final_c640_639 avg v(vset) from=129.5n to=130n
meas tran sum_c640_639 integ v(vset) from=125n to=129.5n
let area_c640_639 = (sum_c640_639 - final_c640_639 * 4.5n) / lsb * 1e9
meas tran final_c703_704 avg v(vset) from=139.5n to=140n
meas tran sum_c703_704 integ v(vset) from=135n to=139.5n
let area_c703_704 = (sum_c703_704 - final_c703_704 * 4.5n) / lsb * 1e9
meas tran final_c704_703 avg v(vset) from=144.5n to=145n
meas tran sum_c704_703 integ v(vset) from=140n to=144.5n
let area_c704_703 = (sum_c704_703 - final_c704_703 * 4.5n) / lsb * 1e9
meas tran final_c767_768 avg v(vset) from=154.5n to=155n
meas tran sum_c767_768 integ v(vset) from=150n to=154.5n
let area_c767_768 = (sum_c767_768 - final_c767_768 * 4.5n) / lsb * 1e9
meas tran final_c768_767 avg v(vset) from=159.5n to=160n
meas tran sum_c768_767 integ v(vset) from=155n to=159.5n
let area_c768_767 = (sum_c768_767 - final_c768_767 * 4.5n) / lsb * 1e9

let glitch_256_lsb_ns = max(abs(area_c255_256), abs(area_c256_255))
let glitch_320_lsb_ns = max(abs(area_c319_320), abs(area_c320_319))
let glitch_384_lsb_ns = max(abs(area_c383_384), abs(area_c384_383))
let glitch_448_lsb_ns = max(abs(area_c447_448), abs(area_c448_447))
let glitch_480_lsb_ns = max(abs(area_c479_480), abs(area_c480_479))
let glitch_512_lsb_ns = max(abs(area_c511_512), abs(area_c512_511))
let glitch_576_lsb_ns = max(abs(area_c575_576), abs(area_c576_575))
let glitch_640_lsb_ns = max(abs(area_c639_640), abs(area_c640_639))
let glitch_704_lsb_ns = max(abs(area_c703_704), abs(area_c704_703))
let glitch_768_lsb_ns = max(abs(area_c767_768), abs(area_c768_767))
let span_mv = (top - bottom) * 1000
print span_mv area_c255_256 area_c256_255 area_c319_320 area_c320_319 area_c383_384 area_c384_383 area_c447_448 area_c448_447 area_c479_480 area_c480_479 area_c511_512 area_c512_511 area_c575_576 area_c576_575 area_c639_640 area_c640_639 area_c703_704 area_c704_703 area_c767_768 area_c768_767
print glitch_256_lsb_ns glitch_320_lsb_ns glitch_384_lsb_ns glitch_448_lsb_ns glitch_480_lsb_ns glitch_512_lsb_ns glitch_576_lsb_ns glitch_640_lsb_ns glitch_704_lsb_ns glitch_768_lsb_ns
.endc
.end
