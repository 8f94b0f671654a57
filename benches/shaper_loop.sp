Shaper op-amp loop gain in both stages, Tian probe
.param tpsel=0
.param tp0={tpsel-2*floor(tpsel/2)}
.param tp1={floor(tpsel/2)}

* SUPPLIES AND BIAS
VDD  VDD  0 {vdd}
VDDD VDDD 0 {vddd}
IREF IREF 0 5u
XB   IREF VCP VBN VCN VDD 0 bias
XV   VBL IREF VCP VBN VCN VDD 0 vbl

* CONTROL LEVELS
VTP0 tp0_src 0 {vddd*tp0}
RTP0 tp0_src tp0_lv 1k
VTP1 tp1_src 0 {vddd*tp1}
RTP1 tp1_src tp1_lv 1k
VCL  cl_src 0 0
RCL  cl_src cl_lv 1k
XL0  tp0_lv TP0 TP0B VDD VDDD 0 level_up
XL1  tp1_lv TP1 TP1B VDD VDDD 0 level_up
XLC  cl_lv CLAMP CLAMPB VDD VDDD 0 level_up

* PREAMPLIFIER OUTPUT
VX   x_src 0 {vdd-0.7}
RX   x_src X 2k

* STAGE 1
XA1  VBL SUM1 amp1 IREF VCP VBN VCN VDD 0 shaper_opamp
VT1  amp1 OUT1 dc 0 ac 0
IT1  0 amp1 dc 0 ac 0
XS1  X SUM1 OUT1 VBL TP0 TP0B TP1 TP1B CLAMP CLAMPB VDD 0 shaper1

* STAGE 2
XA2  VBL SUM2 amp2 IREF VCP VBN VCN VDD 0 shaper_opamp
VT2  amp2 OUT dc 0 ac 0
IT2  0 amp2 dc 0 ac 0
XS2  OUT1 SUM2 OUT VBL TP0 TP0B TP1 TP1B VDD 0 shaper2
CL   OUT 0 2p

.control
set num_threads=1
option reltol=1e-4
save amp1 OUT1 amp2 OUT VBL VDDD vt1#branch vt2#branch

op
echo "dc_out1_v = $&v(OUT1)"
echo "dc_out_v = $&v(OUT)"
set vddd_level = "$&v(VDDD)"

* Tian's probe: one run with the series voltage, one with the shunt current
alter @vt1[acmag] = 1
ac dec 20 10 1g
alter @vt1[acmag] = 0
alter @it1[acmag] = 1
ac dec 20 10 1g
alter @it1[acmag] = 0
alter @vt2[acmag] = 1
ac dec 20 10 1g
alter @vt2[acmag] = 0
alter @it2[acmag] = 1
ac dec 20 10 1g
alter @it2[acmag] = 0

alter @vcl[dc] = $vddd_level
alter @vt1[acmag] = 1
ac dec 20 10 1g
alter @vt1[acmag] = 0
alter @it1[acmag] = 1
ac dec 20 10 1g

let tv = -ac1.v(amp1)/ac1.v(OUT1)
let ti = (1-ac2.i(vt1))/ac2.i(vt1)
let t1 = (tv*ti-1)/(tv+ti+2)
let tv = -ac3.v(amp2)/ac3.v(OUT)
let ti = (1-ac4.i(vt2))/ac4.i(vt2)
let t2 = (tv*ti-1)/(tv+ti+2)
let tv = -ac5.v(amp1)/ac5.v(OUT1)
let ti = (1-ac6.i(vt1))/ac6.i(vt1)
let t3 = (tv*ti-1)/(tv+ti+2)
let freq = frequency

* PHASE MARGIN AT THE FIRST UNITY CROSSING
* A loop that is not negative at low frequency, or never crosses unity, reports 0.
let pm = vector(3)*0
let fc = vector(3)*0
let loops = vector(3)
let idx = 0
while idx lt 3
  if idx eq 0
    let tl = t1
  end
  if idx eq 1
    let tl = t2
  end
  if idx eq 2
    let tl = t3
  end
  let tmag = db(tl)
  let tph = cph(tl)*180/pi
  let n = length(tmag)
  let k = 0
  let done = 0
  if (real(tl[0]) gt 10) and (abs(tph[0]) lt 30)
    while (k lt n-1) and (done eq 0)
      if (tmag[k] ge 0) and (tmag[k+1] lt 0)
        let x = tmag[k]/(tmag[k]-tmag[k+1])
        let pm[idx] = 180+tph[k]+x*(tph[k+1]-tph[k])
        let fc[idx] = real(freq[k])*(real(freq[k+1])/real(freq[k]))^x
        let done = 1
      end
      let k = k+1
    end
  end
  let idx = idx+1
end

let pm1 = pm[0]
let pm2 = pm[1]
let pm3 = pm[2]
let fc1 = fc[0]/1e6
let fc2 = fc[1]/1e6
let fc3 = fc[2]/1e6
let g1 = db(t1[0])
let g2 = db(t2[0])
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
echo "pm1_clamp_deg = $&pm3"
echo "fc1_mhz = $&fc1"
echo "fc2_mhz = $&fc2"
echo "fc1_clamp_mhz = $&fc3"
echo "gain1_db = $&g1"
echo "gain2_db = $&g2"
.endc
.end
