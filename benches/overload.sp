Kaptra leakage overload: FAULT from the trip intervals
.param tpsel=0 ileak=1n
.param trst=2u
.include benches/lib/rig.spice
.include benches/lib/sequence_settings.spice
.include benches/lib/sequencer.spice
.include benches/lib/sequencer_rig.spice
Vreq  req_src 0 0
Vcal  cal_src 0 1.2

* The run holds six trips at 100 pA, whose intervals of about 100 us lie above the 70 us limit of the
* 2 us setting. At 1 nA the trips chain every sequence, and at 10 pA the first trip comes near 1 ms.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rst_lv) v(fault) v(busy) v(pa_out) v(vddd_src)
* The run stops once FAULT rises, since nothing after it changes the figure.
stop when v(fault) > 0.6
tran 20n 700u
let half = 0.5 * v(vddd_src)[0]

* RESETS AFTER POWER-UP
let high = v(rst_lv) gt half
let late = time gt 5e-6
let count = length(high)
let later = high[1,count-1]
let earlier = high[0,count-2]
let edges = (later gt earlier) * late[1,count-1]
let trips = mean(edges) * (count - 1)
echo "trips = $&trips"

* FAULT
* The largest level after power-up, as 0 or 1
let tend = time[length(time) - 1]
let fault_peak = -1
meas tran fault_peak max v(fault) from=5u to=$&tend
let fault_seen = fault_peak gt half
let run_us = tend * 1e6
echo "fault_seen = $&fault_seen"
echo "run_us = $&run_us"
.endc
.end
