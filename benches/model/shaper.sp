Kaptra model fit, shaper alone
.param tpsel=0 vx=2.0 steps=0
.param tp0_bit={tpsel-2*floor(tpsel/2)} tp1_bit={floor(tpsel/2)}

* SUPPLIES AND REFERENCE
Vsup  vdd_src  0 {vdd}
Rsup  vdd_src  vdd 1
Cdec  vdd      0 100n
Vsupd vddd_src 0 {vddd}
Rsupd vddd_src vddd 1
Cdecd vddd     0 100n
Iref  iref 0 5u
Rrefo iref 0 100meg

* BIAS, LEVEL SHIFTERS AND SHAPER
* Wired as in the channel netlist, with its wire loads and the rig's output load
Xbias  iref vcp vbn vcn vdd 0 bias
Xvbl   vbl iref vcp vbn vcn vdd 0 vbl
Xlvtp0 tpa0 tp0h tp0hb vdd vddd 0 level_up
Xlvtp1 tpa1 tp1h tp1hb vdd vddd 0 level_up
Xlvcl  clamp_lv clamp clampb vdd vddd 0 level_up
Xs1 x sum1 out1 vbl tp0h tp0hb tp1h tp1hb clamp clampb vdd 0 shaper1
Xa1 vbl sum1 out1 iref vcp vbn vcn vdd 0 shaper_opamp
Xs2 out1 sum2 out vbl tp0h tp0hb tp1h tp1hb vdd 0 shaper2
Xa2 vbl sum2 out iref vcp vbn vcn vdd 0 shaper_opamp
Cw_sum1   sum1   0 15f
Cw_out1   out1   0 20f
Cw_sum2   sum2   0 15f
Cw_out    out    0 20f
Cw_vbl    vbl    0 30f
Cw_clampb clampb 0 20f
Cw_clamp  clamp  0 20f
Cout      out    0 2p

* CONTROLS
Vtp0  tp0_src 0 {vddd*tp0_bit}
Rtp0  tp0_src tpa0 50
Vtp1  tp1_src 0 {vddd*tp1_bit}
Rtp1  tp1_src tpa1 50
Vclp  clamp_lv 0 0

* INPUT
* Stands in for PA_OUT at the reset level. The steps are the preamplifier's own, measured in its
* deck, as 50 ns ramps 15 us apart. Its 50 ohm is left noiseless so that only the shaper is heard.
Vx   x_src 0 dc {vx} ac 1 pwl(0 {vx} 10u {vx} 10.05u {vx+steps*step1} 25u {vx+steps*step1}
+ 25.05u {vx+steps*(step1+step2)} 40u {vx+steps*(step1+step2)}
+ 40.05u {vx+steps*(step1+step2+step3)} 55u {vx+steps*(step1+step2+step3)}
+ 55.05u {vx+steps*(step1+step2+step3+step4)} 70u {vx+steps*(step1+step2+step3+step4)}
+ 70.05u {vx+steps*(step1+step2+step3+step4+step5)} 90u {vx+steps*(step1+step2+step3+step4+step5)})
Rx   x_src x 50 noisy=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* TRANSFER AND NOISE AT EVERY SETTING
foreach select 0 1 2 3
  alterparam tpsel = $select
  reset
  save all
  ac dec 20 1k 30meg
  wrdata shaper_ac_{$select}.txt v(out) v(x)
  noise v(out) Vx dec 20 1k 30meg
  setplot previous
  wrdata shaper_noise_{$select}.txt onoise_spectrum inoise_spectrum
end

* STEPS AT THE 2 US SETTING
alterparam tpsel = 0
alterparam steps = 1
reset
save v(out)
tran 10n 90u 0 10n
wrdata shaper_tran.txt v(out)
echo "shaper_done = 1"
.endc
.end
