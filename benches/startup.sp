Kaptra start-up from a supply ramp with the power-on reset
.param tpsel=0 ileak=10p
.param trst=20u
.include benches/lib/rig.spice
.param supply_start=0 tramp=10u
.include benches/lib/sequence_settings.spice
.include benches/lib/sequencer.spice
.include benches/lib/sequencer_rig.spice
Vreq  req_src 0 0
Vcal  cal_src 0 pwl(0 0 10u 1.2)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(rst_lv) v(xch.vbl)
* Every node starts at 0 V with the supplies off, so the run starts from there and skips the operating point.
tran 20n 160u uic

* SETTLING
* Settled means OUT stays within 2 mV of its mean over the last 10 us.
let final = -1
meas tran final avg v(out) from=150u to=160u
let upper = final + 2e-3
let lower = final - 2e-3
let tup = 0
let tlow = 0
meas tran tup when v(out)=$&upper cross=last
meas tran tlow when v(out)=$&lower cross=last
let settle = tup
if tlow > tup
  let settle = tlow
end
let settle_us = settle * 1e6
let final_mv = final * 1e3
echo "baseline_final_mv = $&final_mv"

* BASELINE CHECK
* A settled output is only a start if it sits on VBL. A bias left in its zero-current state also settles,
* so the settling time is printed only when the baseline is within 50 mV of VBL.
let vbl_final = -1
meas tran vbl_final avg v(xch.vbl) from=150u to=160u
let baseline_error_mv = (final - vbl_final) * 1e3
echo "baseline_error_mv = $&baseline_error_mv"
if abs(baseline_error_mv) < 50
  echo "settle_us = $&settle_us"
else
  echo "baseline is off VBL, the channel did not start"
end
.endc
.end
