Kaptra baseline recovery after a reset request at 2 us peaking
.param tpsel=0 ileak=10p
.param ndelay={25*2*(tpsel+1)} nhold={25*2*(tpsel+1)} nblank={100*2*(tpsel+1)} trst=2u
.include benches/lib/rig.spice
.include benches/lib/sequencer.spice
.include benches/lib/sequencer_rig.spice
Vcal  cal_src 0 1.2

* PRESET NEAR THE TRIP LEVEL
* The reset is taken from the top of the window, where the step through C1 is largest.
* A bench charge pump raises PA_OUT from 32 us until it is 15 mV below VTH.
Bpre in 0 I = (time > 32u && time < 40u && v(pa_out) < v(xch.vth) - 15m) ? 2n : 0

* RESET REQUEST
Vreq  req_src 0 pwl(0 0 70u 0 70.001u {vddd} 71u {vddd} 71.001u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(pa_out) v(rst_lv) v(xch.vth) v(vddd_src)
tran 20n 115u

let margin_mv = -1
let vpa = -1
let vth = -1
meas tran vpa find v(pa_out) at=69u
meas tran vth find v(xch.vth) at=69u
let margin_mv = (vth - vpa) * 1e3

let base = -1
meas tran base avg v(out) from=65u to=70u
let half = 0.5 * v(vddd_src)[0]
let tend = -1
meas tran tend when v(rst_lv)=$&half fall=last
let tcheck = tend + 20e-6
let late = -1
meas tran late find v(out) at=$&tcheck
let error = abs(late - base) * 1e3
let tend_us = tend * 1e6
echo "preset_below_vth_mv = $&margin_mv"
echo "hold_end_us = $&tend_us"
echo "baseline_error_mv = $&error"
.endc
.end
