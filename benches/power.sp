Kaptra channel power at idle
.param tpsel=0 ileak=10p
.include benches/lib/rig.spice
.include benches/lib/fixed_setting.spice

* CONTROLS
Vrst  rst_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0)
Rrst  rst_src rst_lv 50
Vclp  clp_src 0 pwl(0 {vddd} 16u {vddd} 16.001u 0)
Rclp  clp_src clamp_lv 50
Vcal  cal_src 0 1.2

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup) i(vsupd) v(out) v(vdd_src) v(vddd_src)
tran 20n 40u
let ivdd = -1
let ivddd = -1
meas tran ivdd avg i(vsup) from=20u to=40u
meas tran ivddd avg i(vsupd) from=20u to=40u

* IREF is drawn from the same 3.3 V supply on the chip, so it is counted at VDD.
let vdd_v = v(vdd_src)[0]
let vddd_v = v(vddd_src)[0]
let iref_a = 5e-6
let vdd_ua = -ivdd * 1e6
let vddd_ua = -ivddd * 1e6
let total = (vdd_v * (-ivdd + iref_a) + vddd_v * (-ivddd)) * 1e3
echo "vdd_ua = $&vdd_ua"
echo "vddd_ua = $&vddd_ua"
echo "total_mw = $&total"
.endc
.end
