Kaptra channel cycle: drift, trip, automatic reset and events around it
.param tpsel=0 ileak=100p
.param trst=2u
.param qevent=1640 tev1=60u
.include benches/lib/rig.spice
.include benches/lib/sequence_settings.spice
.include benches/lib/sequencer.spice
.include benches/lib/sequencer_rig.spice
Vreq  req_src 0 0
Vcal  cal_src 0 1.2

* EVENT TIMERS
* Bench-only timers, in volts per microsecond of elapsed time, place events relative to the trip and the reset.
* Timers in volts per second sat below the solver's voltage tolerance and cut the event at the trip by 3 %.
* near: counts while PA_OUT is within 2 mV of VTH or above it
* held: counts while the reset is asserted after power-up
* after: counts from the end of that reset
* A B-source comparing two node voltages added tens of pA to IN in ngspice, so the margin is formed first.
Bmargin margin 0 V = v(xch.vth) - v(pa_out)
Bnear 0 near  I = (time > 1u && v(margin) < 2m) ? 1 : 0
Cnear near 0 1u
Rnear near 0 1T
Bheld 0 held  I = (time > 30u && v(rst_lv) > 0.5*{vddd}) ? 1 : 0
Cheld held 0 1u
Rheld held 0 1T
* HOLD lasts 1 us, so half of it marks a reset.
Bafter 0 after I = (v(held) > 0.5 && v(rst_lv) < 0.5*{vddd}) ? 1 : 0
Cafter after 0 1u
Rafter after 0 1T

* 5.9 keV EVENTS
* One on the drift, one as PA_OUT reaches the threshold, one 30 us after the reset.
* The two timed events are charge steps through a small capacitor. The voltage follows the running
* charge of a 50 ns pulse with 10 ns edges, so the charge is exact whatever the time step. A current
* from pwl() of a timer has no breakpoints, and 20 ns steps lost up to 8 % of the event at the trip.
* The second event starts 10 ns after its timer, so that the operating point, where the timer sits
* at 0 V, lies on a flat part of pwl(). A corner there stopped the operating point at slow, and the
* transient fallback left about 43 pA more on IN.
* qevent1 sizes the first event alone, for overload runs outside sign-off.
.param ipeak={qevent*1.602176634e-19/50n} cevent={qevent*1.602176634e-19} qevent1={qevent}
Isig1 in 0 pulse(0 {qevent1*1.602176634e-19/50n} {tev1} 10n 10n 40n 1)
Bev2 ev2 0 V = -pwl(v(near), -1, 0, 0.01, 0, 0.015, 0.025, 0.02, 0.1, 0.04, 0.5, 0.06, 0.9, 0.065, 0.975, 0.07, 1, 1e6, 1)
Cev2 ev2 in {cevent}
Bev3 ev3 0 V = -pwl(v(after), -1, 0, 30, 0, 30.005, 0.025, 30.01, 0.1, 30.03, 0.5, 30.05, 0.9, 30.055, 0.975, 30.06, 1, 1e6, 1)
Cev3 ev3 in {cevent}

.csparam qevent1_e={qevent1}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(pa_out) v(rst_lv) v(trip_lv) v(near) v(held) v(after) v(fault) v(xch.vth) v(vddd_src)
* The run stops 60 us after the automatic reset, so that a fast corner cannot reach a second trip.
stop when v(after) > 60
tran 20n 400u

* AUTOMATIC RESETS
let half = 0.5 * v(vddd_src)[0]
let high = v(rst_lv) gt half
let count = length(high)
let later = high[1,count-1]
let earlier = high[0,count-2]
let edges = later gt earlier
let resets = mean(edges) * (count - 1)
echo "resets = $&resets"

* EVENT BEFORE THE TRIP
let t1 = 60e-6
let t1a = t1 - 0.1e-6
let t1b = t1 + 8e-6
let base1 = -1
let peak1 = -1
meas tran base1 find v(out) at=$&t1a
meas tran peak1 max v(out) from=$&t1 to=$&t1b
let amp1 = peak1 - base1

* EVENT AT THE TRIP
let t2 = -1
meas tran t2 when v(near)=0.01 rise=1
let t2a = t2 - 0.1e-6
let t2b = t2 + 6e-6
let base2 = -1
let peak2 = -1
meas tran base2 find v(out) at=$&t2a
meas tran peak2 max v(out) from=$&t2 to=$&t2b
let amp2 = peak2 - base2

* EVENT AFTER THE RESET
let t3 = -1
meas tran t3 when v(after)=30 rise=1
let t3a = t3 - 0.1e-6
let t3b = t3 + 8e-6
let base3 = -1
let peak3 = -1
meas tran base3 find v(out) at=$&t3a
meas tran peak3 max v(out) from=$&t3 to=$&t3b
let amp3 = peak3 - base3

* LEAKAGE FROM THE DRIFT
* The drift of PA_OUT before the first event, scaled by that event's own step, gives the current
* that reaches IN, whatever Cf is at the corner.
let drift_a = -1
let drift_b = -1
let step_a = -1
let step_b = -1
meas tran drift_a find v(pa_out) at=30u
meas tran drift_b find v(pa_out) at=55u
meas tran step_a find v(pa_out) at=59.5u
meas tran step_b find v(pa_out) at=60.5u
let slope = (drift_b - drift_a) / 25e-6
let step = step_b - step_a - slope * 1e-6
let leak_pa = slope * qevent1_e * 1.602176634e-19 / step * 1e12
echo "leakage_measured_pa = $&leak_pa"

let shift = 100 * abs(amp3 - amp1) / amp1
let trip_event = 100 * (amp2 - amp1) / amp1
let amp1_mv = amp1 * 1e3
let fault_end = v(fault)[length(v(fault)) - 1]
let amp3_mv = amp3 * 1e3
echo "event_before_mv = $&amp1_mv"
echo "event_after_mv = $&amp3_mv"
echo "trip_event_pct = $&trip_event"
echo "event_shift_pct = $&shift"
let t2_us = t2 * 1e6
echo "trip_time_us = $&t2_us"
echo "fault_v = $&fault_end"
.endc
.end
