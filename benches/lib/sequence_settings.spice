* SEQUENCE SETTINGS
* Cycles of the 10 MHz clock for the applied peaking time tp_us: DELAY 2.5 peaking times, HOLD 1 us,
* CLAMP 5 R1 C1 with wcs passives (R1 C1 is half the peaking time, 1.21 times that at wcs), BLANK
* 4.5 peaking times. BLANK of 4 peaking times ended 1.6 us before OUT was back within 2 mV at 8 us
* and slow_hot in the recovery bench.
.param tp_us={2*(tpsel+1)}
.param ndelay={25*tp_us} nhold=10 nclamp={ceil(30.25*tp_us)} nblank={45*tp_us}
