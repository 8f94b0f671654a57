Kaptra model check, Verilog-A model at one setting
.param ileak=10p
.param qe=1.602176634e-19
.param tp0_bit={tpsel-2*floor(tpsel/2)} tp1_bit={floor(tpsel/2)}

* MODEL
* The script includes the fitted model card, kaptra. Detector and pad are model parameters.
N1 in out rst tp0 tp1 kaptra
Ileak in 0 {ileak}
Cout  out 0 2p

* CONTROLS
* The same reset and events as the transistor deck. The model has no clamp.
Vrst  rst 0 pwl(0 {vddd} 25u {vddd} 25.001u 0)
Vtp0  tp0 0 {vddd*tp0_bit}
Vtp1  tp1 0 {vddd*tp1_bit}

* EVENTS
Isig1 in 0 pulse(0 {1640*qe/50n} {tev1} 10n 10n 40n 1)
Isig2 in 0 pulse(0 {22200*qe/50n} {tev2} 10n 10n 40n 1)
.csparam tstop={tstop}

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out)
tran 20n $&tstop 0 20n
wrdata pulse.txt v(out)
echo "pulse_done = 1"
.endc
.end
