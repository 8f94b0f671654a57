Reset sequencer smoke test, gate-level netlist through d_cosim

.include benches/lib/sequencer.spice

* SUPPLY
Vvddd vddd 0 {vddd}

* CLOCK AND CONTROLS
Vclk clk_src 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vrst_n rst_n_src 0 PWL(0 0 1.03u 0 1.031u {vddd})
Rrst_n rst_n_src rst_n 50
* The trip rises once at 10 us and falls about 1 us into HOLD (HOLD starts near 12.3 us).
Vtrip trip_src 0 PWL(0 0 10.03u 0 10.031u {vddd} 13.33u {vddd} 13.331u 0)
Rtrip trip_src trip_lv 50
Vreq req_src 0 PWL(0 0 25.03u 0 25.031u {vddd} 26.03u {vddd} 26.031u 0)
Rreq req_src reset_req 50
* One trigger while idle, one while blanked (BLANK of the trip runs 15.3 to 19.3 us).
Vtrig trig_src 0 PWL(0 0 9.03u 0 9.031u {vddd} 9.23u {vddd} 9.231u 0
+ 17.03u 0 17.031u {vddd} 17.23u {vddd} 17.231u 0)
Rtrig trig_src trig_in 50
Vtp0 tp0 0 0
Vtp1 tp1 0 0

* DUT
Xseq clk rst_n reset_req trip_lv trig_in tp0 tp1 rst_lv trig busy fault vddd 0 sequencer
+ delay=20 hold=30 blank=40

* LOADS
* Level-shifter and pad inputs that follow the sequencer
Crst_lv rst_lv 0 20f
Ctrig trig 0 20f
Cbusy busy 0 20f
Cfault fault 0 20f

.control
set num_threads=1
save vddd rst_lv trig busy fault
tran 2n 40u
let thr = v(vddd)[0] / 2

* RESET PULSES AFTER RELEASE
meas tran power_fall when v(rst_lv)=$&thr fall=1
meas tran trip_rise when v(rst_lv)=$&thr rise=1 from=9u
meas tran trip_fall when v(rst_lv)=$&thr fall=1 from=9u
meas tran req_rise when v(rst_lv)=$&thr rise=1 from=20u
meas tran req_fall when v(rst_lv)=$&thr fall=1 from=20u
meas tran busy_fall when v(busy)=$&thr fall=1 from=20u
meas tran busy_rise when v(busy)=$&thr rise=1 from=20u
meas tran fault_peak max v(fault) from=2u to=40u
meas tran rst_lv_high_v avg v(rst_lv) from=13u to=15u

* RISING EDGES AFTER THE POWER-UP SEQUENCE
let rst_high = v(rst_lv) gt thr
let trig_high = v(trig) gt thr
let last = length(rst_high) - 1
let before = last - 1
let late = time[1,$&last] gt 9e-6
let rst_edges = (rst_high[1,$&last] gt rst_high[0,$&before]) * late
let trig_edges = (trig_high[1,$&last] gt trig_high[0,$&before]) * late
let rst_pulses = mean(rst_edges) * last
let trig_pulses = mean(trig_edges) * last

let rst_width_us = (trip_fall - trip_rise) * 1e6
let req_width_us = (req_fall - req_rise) * 1e6
let power_hold_us = (power_fall - 1.03e-6) * 1e6
let req_busy_us = (busy_fall - busy_rise) * 1e6
let hold_cycles = floor(rst_width_us / 0.1 + 0.5)
let fault_level = fault_peak / thr / 2

echo "rst_pulses = $&rst_pulses"
echo "rst_width_us = $&rst_width_us"
echo "req_width_us = $&req_width_us"
echo "hold_cycles = $&hold_cycles"
echo "power_hold_us = $&power_hold_us"
echo "req_busy_us = $&req_busy_us"
echo "trig_pulses = $&trig_pulses"
echo "fault_level = $&fault_level"
echo "rst_lv_high_v = $&rst_lv_high_v"
.endc

.end
