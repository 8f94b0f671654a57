Reset sequencer smoke test, gate-level netlist through d_cosim

.include benches/lib/sequencer.spice

* SUPPLY
Vvddd vddd 0 {vddd}

* CLOCK AND CONTROLS
Vclk clk_src 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vrst_n rst_n_src 0 PWL(0 0 1.03u 0 1.031u {vddd})
Rrst_n rst_n_src rst_n 50

* The first trip falls about 1 us into HOLD (HOLD starts near 14.3 us). The four from 52 to 88 us
* come 40 us after it and then 12 us apart, all inside 70 tau at tp 11 (280 us), so the last of
* them sets the overload.
Vtrip trip_src 0 PWL(0 0 12.03u 0 12.031u {vddd} 15.33u {vddd} 15.331u 0
+ 52.03u 0 52.031u {vddd} 55.33u {vddd} 55.331u 0
+ 64.03u 0 64.031u {vddd} 67.33u {vddd} 67.331u 0
+ 76.03u 0 76.031u {vddd} 79.33u {vddd} 79.331u 0
+ 88.03u 0 88.031u {vddd} 91.33u {vddd} 91.331u 0)
Rtrip trip_src trip_lv 50
Vreq req_src 0 PWL(0 0 38.03u 0 38.031u {vddd} 39.03u {vddd} 39.031u 0)
Rreq req_src reset_req 50

* One trigger while idle, one in CLAMP and one in BLANK of the first trip (CLAMP runs 17.3 to
* 18.8 us)
Vtrig trig_src 0 PWL(0 0 10.03u 0 10.031u {vddd} 10.23u {vddd} 10.231u 0
+ 17.83u 0 17.831u {vddd} 18.03u {vddd} 18.031u 0
+ 20.03u 0 20.031u {vddd} 20.23u {vddd} 20.231u 0)
Rtrig trig_src trig_in 50

* Peaking time 01 from power-up, 11 from 24 us, so the second setting adds bank units
Vtp0 tp0 0 {vddd}
Vtp1 tp1 0 PWL(0 0 24.03u 0 24.031u {vddd})

* DUT
Xseq clk rst_n reset_req trip_lv trig_in tp0 tp1 rst_lv clamp_lv tpa0 tpa1 trig busy fault vddd 0
+ sequencer delay=20 hold=30 clamp=15 blank=40

* LOADS
* Level-shifter and pad inputs that follow the sequencer
Crst_lv rst_lv 0 20f
Cclamp_lv clamp_lv 0 20f
Ctpa0 tpa0 0 20f
Ctpa1 tpa1 0 20f
Ctrig trig 0 20f
Cbusy busy 0 20f
Cfault fault 0 20f

.control
set num_threads=1
save vddd rst_lv clamp_lv tpa0 tpa1 trig busy fault
tran 2n 375u
let thr = v(vddd)[0] / 2

* RELEASE AND FIRST APPLIED SETTING
meas tran power_fall when v(rst_lv)=$&thr fall=1
meas tran power_clamp_fall when v(clamp_lv)=$&thr fall=1
meas tran tpa1_reset find v(tpa1) at=0.5u
meas tran tpa0_reset find v(tpa0) at=0.5u
meas tran tpa1_power find v(tpa1) at=8u
meas tran tpa0_power find v(tpa0) at=8u
meas tran tpa1_power_fall when v(tpa1)=$&thr fall=1

* TRIP
meas tran trip_rise when v(rst_lv)=$&thr rise=1 from=9u
meas tran trip_fall when v(rst_lv)=$&thr fall=1 from=9u
meas tran trip_clamp_fall when v(clamp_lv)=$&thr fall=1 from=9u

* PEAKING TIME CHANGE
meas tran tp_busy_rise when v(busy)=$&thr rise=1 from=23u
meas tran tp_fall when v(rst_lv)=$&thr fall=1 from=23u
meas tran tp_clamp_fall when v(clamp_lv)=$&thr fall=1 from=23u
meas tran tpa1_rise when v(tpa1)=$&thr rise=1 from=23u
meas tran tpa1_final find v(tpa1) at=37u
meas tran tpa0_final find v(tpa0) at=37u

* REQUEST
meas tran req_rise when v(rst_lv)=$&thr rise=1 from=37u
meas tran req_fall when v(rst_lv)=$&thr fall=1 from=37u
meas tran req_clamp_fall when v(clamp_lv)=$&thr fall=1 from=37u
meas tran busy_rise when v(busy)=$&thr rise=1 from=37u
meas tran busy_fall when v(busy)=$&thr fall=1 from=37u

* OVERLOAD
meas tran fault_peak max v(fault) from=2u to=85u
meas tran overload_rise when v(fault)=$&thr rise=1
meas tran overload_fall when v(fault)=$&thr fall=1
meas tran rst_lv_high_v avg v(rst_lv) from=15u to=17u
meas tran clamp_lv_high_v avg v(clamp_lv) from=17.5u to=18.5u

* RISING EDGES FROM 9 TO 50 US
let rst_high = v(rst_lv) gt thr
let clamp_high = v(clamp_lv) gt thr
let trig_high = v(trig) gt thr
let last = length(rst_high) - 1
let before = last - 1
let window = (time[1,$&last] gt 9e-6) * (time[1,$&last] lt 50e-6)
let rst_edges = (rst_high[1,$&last] gt rst_high[0,$&before]) * window
let clamp_edges = (clamp_high[1,$&last] gt clamp_high[0,$&before]) * window
let trig_edges = (trig_high[1,$&last] gt trig_high[0,$&before]) * window
let rst_pulses = mean(rst_edges) * last
let clamp_pulses = mean(clamp_edges) * last
let trig_pulses = mean(trig_edges) * last

let power_hold_us = (power_fall - 1.03e-6) * 1e6
let power_clamp_cycles = floor((power_clamp_fall - power_fall) / 1e-7 + 0.5)
let tpa_reset = 2 * (tpa1_reset gt thr) + (tpa0_reset gt thr)
let tpa_power = 2 * (tpa1_power gt thr) + (tpa0_power gt thr)
let tpa_power_step_us = (tpa1_power_fall - power_fall) * 1e6
let rst_width_us = (trip_fall - trip_rise) * 1e6
let hold_cycles = floor(rst_width_us / 0.1 + 0.5)
let clamp_cycles = floor((trip_clamp_fall - trip_fall) / 1e-7 + 0.5)
let tp_start_us = (tp_busy_rise - 24.03e-6) * 1e6
let tp_clamp_cycles = floor((tp_clamp_fall - tp_fall) / 1e-7 + 0.5)
let tpa_step_us = (tpa1_rise - tp_fall) * 1e6
let tpa_final = 2 * (tpa1_final gt thr) + (tpa0_final gt thr)
let req_width_us = (req_fall - req_rise) * 1e6
let req_clamp_cycles = floor((req_clamp_fall - req_fall) / 1e-7 + 0.5)
let req_busy_us = (busy_fall - busy_rise) * 1e6
let fault_level = fault_peak / thr / 2
let overload_rise_us = (overload_rise - 88.03e-6) * 1e6
let overload_clear_us = (overload_fall - overload_rise) * 1e6

echo "rst_pulses = $&rst_pulses"
echo "clamp_pulses = $&clamp_pulses"
echo "power_hold_us = $&power_hold_us"
echo "power_clamp_cycles = $&power_clamp_cycles"
echo "tpa_reset = $&tpa_reset"
echo "tpa_power = $&tpa_power"
echo "tpa_power_step_us = $&tpa_power_step_us"
echo "rst_width_us = $&rst_width_us"
echo "hold_cycles = $&hold_cycles"
echo "clamp_cycles = $&clamp_cycles"
echo "tp_start_us = $&tp_start_us"
echo "tp_clamp_cycles = $&tp_clamp_cycles"
echo "tpa_step_us = $&tpa_step_us"
echo "tpa_final = $&tpa_final"
echo "req_width_us = $&req_width_us"
echo "req_clamp_cycles = $&req_clamp_cycles"
echo "req_busy_us = $&req_busy_us"
echo "trig_pulses = $&trig_pulses"
echo "fault_level = $&fault_level"
echo "overload_rise_us = $&overload_rise_us"
echo "overload_clear_us = $&overload_clear_us"
echo "rst_lv_high_v = $&rst_lv_high_v"
echo "clamp_lv_high_v = $&clamp_lv_high_v"
.endc

.end
