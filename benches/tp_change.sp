Kaptra peaking-time change from 2 to 8 us and back while running
.param tpsel=0 ileak=10p
.param trst=2u qevent=1640
.include benches/lib/rig.spice
.param tpsel_to=3 tchange=110u tback=330u
.include benches/lib/sequencer.spice
.include benches/lib/sequencer_rig.spice
Vreq  req_src 0 0
Vcal  cal_src 0 1.2

* SEQUENCE SETTINGS
* Sized for the 8 us setting throughout, as a system that changes TP would set them with it
.param ndelay=200 nhold=10 nclamp=242 nblank=360

* TRIGGER
* TRIG_IN is held high, so TRIG shows where the trigger is open.
.param trig_level={vddd}

* 5.9 KEV EVENTS
* A0 at 2 us long after power-up, A1 at 8 us as TRIG opens after the change, B1 at 8 us long after
* it, A2 at 2 us as TRIG opens after the change back. TRIG opens at 216 and 412 us at tt. Each event
* ends 11 tau or more before the next window of the excursion, whose baseline its tail would move.
.param ipeak={qevent*1.602176634e-19/50n}
Isig0 in 0 pulse(0 {ipeak} 85u 10n 10n 40n 1)
Isig1 in 0 pulse(0 {ipeak} 218u 10n 10n 40n 1)
Isig2 in 0 pulse(0 {ipeak} 272u 10n 10n 40n 1)
Isig3 in 0 pulse(0 {ipeak} 414u 10n 10n 40n 1)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(pa_out) v(trig) v(busy) v(clamp_lv) v(tpa0) v(tpa1) v(vddd_src)
tran 20n 436u
let half = 0.5 * v(vddd_src)[0]

* SEQUENCES
let open1 = -1
let open2 = -1
meas tran open1 when v(trig)=$&half rise=1 from=150u
meas tran open2 when v(trig)=$&half rise=1 from=340u
let open1_us = open1 * 1e6
let open2_us = open2 * 1e6
echo "trig_open_8us_us = $&open1_us"
echo "trig_open_2us_us = $&open2_us"

* EVENTS
* The peak time is where the slope of OUT falls through zero, found between time points. The time
* steps do not follow the clock, so the sample nearest the peak lies anywhere within 20 ns of it,
* which is 1 % of the 2 us peaking time.
compose starts values 85e-6 218e-6 272e-6 414e-6
compose spans values 6e-6 20e-6 20e-6 6e-6
compose rising values 1e-6 4e-6 4e-6 1e-6
let slope = deriv(v(out))
let amps = starts * 0 - 1
let peaks = starts * 0 - 1
let k = 0
while k < 4
  let ta = starts[k] - 0.1e-6
  let tb = starts[k] + spans[k]
  let tc = starts[k]
  let td = starts[k] + rising[k]
  let base = -1
  let peak = -1
  let peak_at = -1
  meas tran base find v(out) at=$&ta
  meas tran peak max v(out) from=$&tc to=$&tb
  meas tran peak_at when slope=0 fall=1 from=$&td to=$&tb
  let amps[k] = peak - base
  let peaks[k] = (peak_at - starts[k] - 30e-9) * 1e6
  let k = k + 1
end
let amp_8us_pct = 100 * (amps[1] - amps[2]) / amps[2]
let amp_2us_pct = 100 * (amps[3] - amps[0]) / amps[0]
let tp_8us_pct = 100 * (peaks[1] - peaks[2]) / peaks[2]
let tp_2us_pct = 100 * (peaks[3] - peaks[0]) / peaks[0]
let amp_a0 = amps[0] * 1e3
let amp_b1 = amps[2] * 1e3
let tp_a0 = peaks[0]
let tp_b1 = peaks[2]
echo "event_2us_static_mv = $&amp_a0"
echo "event_8us_static_mv = $&amp_b1"
echo "tp_2us_static_us = $&tp_a0"
echo "tp_8us_static_us = $&tp_b1"
echo "amp_after_change_8us_pct = $&amp_8us_pct"
echo "amp_after_change_2us_pct = $&amp_2us_pct"
echo "tp_after_change_8us_pct = $&tp_8us_pct"
echo "tp_after_change_2us_pct = $&tp_2us_pct"
let amp_worst = abs(amp_8us_pct)
if abs(amp_2us_pct) > amp_worst
  let amp_worst = abs(amp_2us_pct)
end
let tp_worst = abs(tp_8us_pct)
if abs(tp_2us_pct) > tp_worst
  let tp_worst = abs(tp_2us_pct)
end

* OUT WHILE TRIG IS OPEN
* From the pin change to the next event, OUT against its level just before that event
let base1 = -1
let base2 = -1
let top1 = -1
let bottom1 = -1
let top2 = -1
let bottom2 = -1
let topa = -1
let bottoma = -1
let topb = -1
let bottomb = -1
meas tran base1 find v(out) at=217.9u
meas tran base2 find v(out) at=413.9u
meas tran top1 max v(out) from=$&open1 to=217.9u
meas tran bottom1 min v(out) from=$&open1 to=217.9u
meas tran top2 max v(out) from=$&open2 to=413.9u
meas tran bottom2 min v(out) from=$&open2 to=413.9u
* In DELAY before the guard the old setting still shapes OUT, against its own level.
let base_a = -1
let base_b = -1
meas tran base_a find v(out) at=109.9u
meas tran base_b find v(out) at=329.9u
let shut1 = -1
let shut2 = -1
meas tran shut1 when v(trig)=$&half fall=1 from=109u
meas tran shut2 when v(trig)=$&half fall=1 from=329u
meas tran topa max v(out) from=110u to=$&shut1
meas tran bottoma min v(out) from=110u to=$&shut1
meas tran topb max v(out) from=330u to=$&shut2
meas tran bottomb min v(out) from=330u to=$&shut2
compose excursions values (top1-base1) (base1-bottom1) (top2-base2) (base2-bottom2) (topa-base_a) (base_a-bottoma) (topb-base_b) (base_b-bottomb)
let open_excursion = vecmax(excursions) * 1e3
echo "open_excursion_mv = $&open_excursion"
echo "amp_after_change_pct = $&amp_worst"
echo "tp_after_change_pct = $&tp_worst"
.endc
.end
