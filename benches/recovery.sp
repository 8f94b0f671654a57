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
* The pump is gated through its own nodes. In ngspice a B-source that compares two node voltages added
* 50 to 80 pA to IN at all times, even with both of its values at 0, so the margin is formed first.
Bmargin margin 0 V = v(xch.vth) - v(pa_out)
Bgate 0 pregate I = (time > 32u && time < 40u && v(margin) > 15m) ? 1 : 0
Rgate pregate 0 1
Bpre in 0 I = 2n * v(pregate)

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

* The figure stands only for a reset taken from the top of the window at the request.
* An earlier trip leaves PA_OUT near VR at 69 us, and a chained sequence ends later.
if margin_mv < 50 & tend_us < 85
  echo "baseline_error_mv = $&error"
else
  echo "preset or reset timing off, no figure"
end
.endc
.end
