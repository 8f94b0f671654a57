Kaptra model fit, preamplifier alone
.param ileak=10p cdet=350f ac_run=0
.param qe=1.602176634e-19

* SUPPLIES AND REFERENCE
* As in the channel rig, with 1 ohm of source resistance
Vsup  vdd_src  0 {vdd}
Rsup  vdd_src  vdd 1
Cdec  vdd      0 100n
Vsupd vddd_src 0 {vddd}
Rsupd vddd_src vddd 1
Cdecd vddd     0 100n
Iref  iref 0 5u
Rrefo iref 0 100meg

* DETECTOR
Cdet  in 0 {cdet}
Cpad  in 0 170f
Ileak in 0 {ileak*(1-ac_run)}

* BIAS, RESET LEVEL SHIFTER AND PREAMPLIFIER
* Wired as in the channel netlist, with its wire loads
Xbias iref vcp vbn vcn vdd 0 bias
Xfilt vbn vcn vbnf vcnf rst vdd 0 bias_filter
Xcore in pa_out pa_out cal rst rstb iref vcp vbnf vcnf vdd 0 preamp_core
Xlvrst rst_lv rst rstb vdd vddd 0 level_up
Cw_paout pa_out 0 25f
Cw_rstb  rstb   0 20f
Cw_rst   rst    0 30f

* LOAD
* The first shaper stage's input (R1 in series with the smallest C1 to its virtual ground at VBL),
* the comparator gate and the rig's own load, as bench elements
Rload pa_out load 125k
Cload load   vbl_bench 7.3p
Vvbl  vbl_bench 0 0.9
Cpam  pa_out 0 50f

* CALIBRATION INPUT AT REST
Vcal  cal_src 0 1.2
Rcal  cal_src cal 50

* RESETS AND CHARGES
* Five charges, each from the reset level: the reset opens at 5, 13, 21, 29 and 37 us, each charge
* arrives 3 us later and the reset closes again 3 us after it. For the AC run the reset stays open.
Vrst  rst_src 0 pwl(0 {vddd*(1-ac_run)} 5u {vddd*(1-ac_run)} 5.001u 0
+ 11u 0 11.001u {vddd*(1-ac_run)} 13u {vddd*(1-ac_run)} 13.001u 0
+ 19u 0 19.001u {vddd*(1-ac_run)} 21u {vddd*(1-ac_run)} 21.001u 0
+ 27u 0 27.001u {vddd*(1-ac_run)} 29u {vddd*(1-ac_run)} 29.001u 0
+ 35u 0 35.001u {vddd*(1-ac_run)} 37u {vddd*(1-ac_run)} 37.001u 0)
Rrst  rst_src rst_lv 50
Isig0 in 0 pulse(0 {1640*qe/50n} 8u 10n 10n 40n 1)
Isig1 in 0 pulse(0 {22200*qe/50n} 16u 10n 10n 40n 1)
Isig2 in 0 pulse(0 {5550*qe/50n} 24u 10n 10n 40n 1)
Isig3 in 0 pulse(0 {16650*qe/50n} 32u 10n 10n 40n 1)
Isig4 in 0 pulse(0 {11100*qe/50n} 40u 10n 10n 40n 1)

* HOLD FOR THE AC RUN
* With the reset open, a noiseless 1 Tohm and a slow servo hold IN at its reset level, as in the
* noise bench. Both are out of the way above 1 kHz.
Rhold in pa_out 1T noisy=0
Chold hold 0 1
Rhleak hold 0 1e15 noisy=0
Ghold_sense 0 hold pa_out in {1u*ac_run}
Ghold_drive in 0 hold 0 {1u*ac_run}
Iac   in 0 dc 0 ac 1

.options method=gear reltol=1e-4 itl1=1000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* CHARGE STEPS
save v(pa_out) v(in)
tran 5n 43u 0 5n
wrdata preamp_tran.txt v(pa_out)

* INPUT ADMITTANCE AND NOISE, RESET OPEN
alterparam ac_run=1
reset
save all
ac dec 20 100k 3meg
wrdata preamp_ac.txt v(in) v(pa_out)
noise v(pa_out) Iac dec 20 10 1meg
setplot noise1
wrdata preamp_noise.txt onoise_spectrum
echo "preamp_done = 1"
.endc
.end
