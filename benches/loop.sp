Preamplifier loop gain and phase margin, reset switch open and closed

.param cdet=0.35p

* SUPPLY AND BIAS
Vdd   vdd 0 {vdd}
Iref  iref 0 5u
Xbias iref vcp vbn vcn vdd 0 bias
Xfilt vbn vcn vbnf vcnf rst vdd 0 bias_filter

* PREAMPLIFIER, LOOP BROKEN AT THE FEEDBACK
* Cf and R_rst end on the core's FB port, which the channel joins to PA_OUT.
Xcore in pa_out fb cal rst rstb iref vcp vbnf vcnf vdd 0 preamp_core
Vprobe fb pa_out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* IN HOLD
* A 1 TH inductor across Cf sets IN = PA_OUT for the switch-open operating point and
* is open above 1 Hz. A 1 Tohm resistor here leaves the operating point to abstol and
* to the off-current of the reset switch, which latch PA_OUT at VDD at the fast corner.
Lhold in fb 1T

* DETECTOR AND PAD
Cdet  in 0 {cdet}
Cpad  in 0 170f

* OUTPUT LOAD AND SHAPER INPUT
Cmon  pa_out 0 50f
R1    pa_out x 125k
C1    x vbl 8p
Vbl   vbl 0 0.9

* CONTROL PINS
Vcal  cal_src 0 1.2
Rcal  cal_src cal 1k
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 1k
Vrst  rst_src 0 0
Rrst  rst_src rst 1k

.control
set num_threads=1
let vdd_level = @vdd[dc]
let gain_db = -999
let pm_deg = -999
let pm_reset_deg = -999

* voltage then current injection, switch open
ac dec 20 1 1g
set run1 = $curplot
let v1 = v(fb)
let i1 = i(vprobe)
let gaindb = db(v(pa_out)/v(in))
meas ac gain_db find gaindb at=10
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let t = -1/(1-1/(2*({$run1}.i1*v(fb)-{$run1}.v1*i(vprobe))+{$run1}.v1+i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
meas ac fc when tdb=0 fall=1
let phc = -999
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  let pm_deg = 180 + phc
end
let fc_mhz = fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"

* same with the switch closed, and the bias filters shorted as in a real reset
alter vrstb dc = 0
alter vrst dc = $&vdd_level
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
set run3 = $curplot
let v1 = v(fb)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let t = -1/(1-1/(2*({$run3}.i1*v(fb)-{$run3}.v1*i(vprobe))+{$run3}.v1+i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let fcr = -1
meas ac fcr when tdb=0 fall=last
let phr = -999
meas ac phr find tph when tdb=0 fall=last
if fcr > 0
  let pm_reset_deg = 180 + phr
end
let fc_reset_mhz = fcr/1e6
echo "fc_reset_mhz = $&fc_reset_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
