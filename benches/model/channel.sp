Kaptra model check, channel transistors at one setting
.param ileak=10p
.param qe=1.602176634e-19
.include benches/lib/rig.spice
.include benches/lib/fixed_setting.spice

* CONTROLS
* The script sets tpsel, tclamp, tev1, tev2, tstop and tmax. Reset for 25 us, then the clamp until
* tclamp, as in the peaking bench.
Vrst  rst_src 0 pwl(0 {vddd} 25u {vddd} 25.001u 0)
Rrst  rst_src rst_lv 50
Vclp  clp_src 0 pwl(0 {vddd} {tclamp} {vddd} {tclamp+1n} 0)
Rclp  clp_src clamp_lv 50
Vcal  cal_src 0 1.2

* EVENTS
* 5.9 keV, then full scale, each 50 ns wide with 10 ns edges
Isig1 in 0 pulse(0 {1640*qe/50n} {tev1} 10n 10n 40n 1)
Isig2 in 0 pulse(0 {22200*qe/50n} {tev2} 10n 10n 40n 1)
.param tmax=20n
.csparam tstop={tstop}
.csparam tmax={tmax}

* With a longer R3 in the second stage at fast_cold, gmin and source stepping failed and the transient
* fallback ended at another state. A 1e14 ohm shunt on every node, 28 fA at IN against the 10 pA of
* leakage, lets gmin stepping converge.
.options method=gear reltol=1e-4 rshunt=1e14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out)
tran $&tmax $&tstop 0 $&tmax
wrdata pulse.txt v(out)
echo "pulse_done = 1"
.endc
.end
