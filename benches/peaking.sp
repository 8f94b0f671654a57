Kaptra peaking time at the 2 us and 8 us settings
.param tpsel=0 ileak=10p
.param qevent=1640 tev=100u
.include benches/lib/rig.spice
.include benches/lib/fixed_setting.spice

* CONTROLS
* The reset switch is closed for 25 us and the clamp for 25 us more, so that C1 charges to the
* preamplifier level. The event waits 50 us after the clamp, until the leakage drift has reached its
* steady offset at OUT even at 8 us.
Vrst  rst_src 0 pwl(0 {vddd} 25u {vddd} 25.001u 0)
Rrst  rst_src rst_lv 50
Vclp  clp_src 0 pwl(0 {vddd} 50u {vddd} 50.001u 0)
Rclp  clp_src clamp_lv 50
Vcal  cal_src 0 1.2

* 5.9 keV EVENT
* 50 ns wide at half height with 10 ns edges, drawn from the input so that electrons arrive
Isig  in 0 pulse(0 {qevent*1.602176634e-19/50n} {tev} 10n 10n 40n 1)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(pa_out)
let centre = 100e-6 + 30e-9
let stop = centre + 40e-6

alterparam tpsel=0
reset
tran 20n 142u
let tpk = -1
meas tran tpk max_at v(out) from=$&centre to=$&stop
let tp_2us = (tpk - centre) * 1e6
echo "tp_2us_us = $&tp_2us"

alterparam tpsel=3
reset
tran 20n 142u
let tpk = -1
meas tran tpk max_at v(out) from=$&centre to=$&stop
let tp_8us = (tpk - centre) * 1e6
echo "tp_8us_us = $&tp_8us"
.endc
.end
