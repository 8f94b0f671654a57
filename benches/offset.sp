Kaptra baseline at the shaper output
.param tpsel=0 ileak=10p
.include benches/lib/rig.spice
.include benches/lib/fixed_setting.spice

* CONTROLS
Vrst  rst_src 0 pwl(0 {vddd} 10u {vddd} 10.001u 0)
Rrst  rst_src rst_lv 50
Vclp  clp_src 0 pwl(0 {vddd} 16u {vddd} 16.001u 0)
Rclp  clp_src clamp_lv 50
Vcal  cal_src 0 1.2

* An earlier netlist drifted one mismatch sample in 30 with a phantom 100 pA at IN under the default
* abstol. The drift of PA_OUT is printed so that a row can hold it.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(xch.vbl) v(pa_out)
tran 20n 40u
let vout = -1
let vref = -1
meas tran vout avg v(out) from=35u to=40u
meas tran vref avg v(xch.vbl) from=35u to=40u
let baseline = vout * 1e3
let shift = (vout - vref) * 1e3
echo "baseline_mv = $&baseline"
echo "shift_from_vbl_mv = $&shift"
let pa_start = -1
let pa_end = -1
meas tran pa_start find v(pa_out) at=20u
meas tran pa_end find v(pa_out) at=40u
let drift = (pa_end - pa_start) * 1e3 / 20
echo "pa_drift_mv_us = $&drift"
.endc
.end
