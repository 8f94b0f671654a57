Drawn preamplifier core loop gain and phase margin, reset switch open

.param cdet=0.35p

.include circuits/bias.spice
.include circuits/bias_filter.spice

* SUPPLY AND BIAS
Vdd   vdd 0 {vdd}
Iref  iref 0 5u
Xbias iref vcp vbn vcn vdd 0 bias
Xfilt vbn vcn vbnf vcnf rst vdd 0 bias_filter

* CORE, LOOP BROKEN BETWEEN FB AND PA_OUT
Xcore in pa_out fb cal rst rstb iref vcp vbnf vcnf vdd 0 preamp_core
Vprobe fb pa_out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* IN HOLD
* A 1 TH inductor across Cf sets IN = PA_OUT for the operating point and is open above 1 Hz.
Lhold in fb 1T

* DETECTOR AND PAD
Cdet  in 0 {cdet}
Cpad  in 0 170f

* OUTPUT LOAD AND SHAPER INPUT
Cmon  pa_out 0 50f
R1    pa_out x 125k
C1    x vbl 8p
Vbl   vbl 0 0.9

* CONTROL PINS, SWITCH OPEN
Vcal  cal_src 0 1.2
Rcal  cal_src cal 1k
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 1k
Vrst  rst_src 0 0
Rrst  rst_src rst 1k

.control
set num_threads=1
let gain_db = -999
let pm_deg = -999

* voltage then current injection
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
.endc
.end
