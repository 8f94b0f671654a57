Kaptra model ENC from .noise
.param tpsel=2 qtest=1000
.param qe=1.602176634e-19
.param tp0_bit={tpsel-2*floor(tpsel/2)} tp1_bit={floor(tpsel/2)}

* MODEL
* Reset open, no leakage DC. The model's noiseless hold sets IN, and its parallel noise source
* carries the leakage shot noise.
N1 in out rst tp0 tp1 kaptra
Cout  out 0 2p
Vrst  rst 0 0
Vtp0  tp0 0 {vddd*tp0_bit}
Vtp1  tp1 0 {vddd*tp1_bit}

* TEST CHARGE
Isig in 0 dc 0 ac 1 pulse(0 {qtest*qe/50n} 10u 10n 10n 40n 1)

.options method=gear
.control
set num_threads=1
option numdgt=10

* EVERY SETTING
* As in the noise bench: .noise at OUT, then the peak per electron from a transient
foreach setting 6 4 2 8
  let select = $setting / 2 - 1
  alterparam tpsel = $&select
  reset
  noise v(out) Isig dec 20 1 100meg
  let onoise = onoise_total
  set noise_v = $&onoise
  tran 20n 40u 0 20n
  let base = -1
  let peak = -1
  meas tran base find v(out) at=9.9u
  meas tran peak max v(out) from=10u to=30u
  let per_e = (peak - base) / 1000
  let enc = $noise_v / per_e
  echo "enc_{$setting}us_e = $&enc"
end
.endc
.end
