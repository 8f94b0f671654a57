Kaptra model linearity, one charge at one setting
.param tpsel=0 qevent=1000 tev=10u
.param qe=1.602176634e-19
.param tp0_bit={tpsel-2*floor(tpsel/2)} tp1_bit={floor(tpsel/2)}

* MODEL
* The script includes the fitted model card, kaptra. No leakage, so the baseline stays flat.
N1 in out rst tp0 tp1 kaptra
Cout  out 0 2p
Vrst  rst 0 0
Vtp0  tp0 0 {vddd*tp0_bit}
Vtp1  tp1 0 {vddd*tp1_bit}

* EVENT
Isig in 0 pulse(0 {qevent*qe/50n} {tev} 10n 10n 40n 1)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out)
tran 2n 30u 0 2n
wrdata pulse.txt v(out)
echo "pulse_done = 1"
.endc
.end
