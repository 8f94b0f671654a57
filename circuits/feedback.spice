.subckt feedback IN OUT CAL RSTB VDD VSS

* INJECTION CAPACITOR
XCI   IN  CAL cap_cmim w=1.35u l=1.35u ; 2.95 fF unit, 22100 e for a 1.2 V fall

* FEEDBACK CAPACITOR
* Cf is 17 units of the injection capacitor so that both sit in one array and track.
XCF1  IN  OUT cap_cmim w=1.35u l=1.35u
XCF2  IN  OUT cap_cmim w=1.35u l=1.35u
XCF3  IN  OUT cap_cmim w=1.35u l=1.35u
XCF4  IN  OUT cap_cmim w=1.35u l=1.35u
XCF5  IN  OUT cap_cmim w=1.35u l=1.35u
XCF6  IN  OUT cap_cmim w=1.35u l=1.35u
XCF7  IN  OUT cap_cmim w=1.35u l=1.35u
XCF8  IN  OUT cap_cmim w=1.35u l=1.35u
XCF9  IN  OUT cap_cmim w=1.35u l=1.35u
XCF10 IN  OUT cap_cmim w=1.35u l=1.35u
XCF11 IN  OUT cap_cmim w=1.35u l=1.35u
XCF12 IN  OUT cap_cmim w=1.35u l=1.35u
XCF13 IN  OUT cap_cmim w=1.35u l=1.35u
XCF14 IN  OUT cap_cmim w=1.35u l=1.35u
XCF15 IN  OUT cap_cmim w=1.35u l=1.35u
XCF16 IN  OUT cap_cmim w=1.35u l=1.35u
XCF17 IN  OUT cap_cmim w=1.35u l=1.35u

* RESET PATH
* The switch sits on the IN side so that the resistor's own capacitance to substrate hangs on OUT, never on IN.
XMSW  IN  RSTB MID VDD sg13_hv_pmos w=0.5u l=0.5u ; minimum charge injected into IN
XRST  MID OUT  VSS rppd w=0.5u l=1923u            ; 1 Mohm, zero of R Cf at 3.2 MHz
.ends feedback
