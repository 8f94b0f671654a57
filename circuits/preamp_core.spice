.subckt preamp_core IN PA_OUT FB CAL RST RSTB VBP VCP VBNF VCNF VDD VSS

* INPUT DEVICE
XM1  FOLD IN   VDD  VDD sg13_hv_pmos w=168u l=0.7u ng=12 ; gm/ID 11 at 80 uA, 118 um2 of gate against 570 fF

* FOLD SINK
* VBNF and VCNF come filtered from bias_filter, outside the drawn cell.
XM2  FOLD VBNF DEGEN VSS sg13_hv_nmos w=272u l=2u ng=16  ; 90 uA at gm/ID 13, large for 1/f
XR2  DEGEN VSS VSS rppd w=4u l=31u                       ; 2 kohm, sink gm down by 1 + gm R = 3.3

* CASCODE AND LOAD
XM3  GAIN VCNF FOLD VSS sg13_hv_nmos w=16u l=0.5u ng=2   ; gm/ID 19 for the fold node pole
XM4  LOAD VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA
XM5  GAIN VCP  LOAD VDD sg13_hv_pmos w=8u  l=1u  ng=2

* COMPENSATION
XC1  GAIN VSS  cap_cmim w=16u l=16u                      ; 0.39 pF

* OUTPUT FOLLOWER
XM6  VSS  GAIN PA_OUT PA_OUT sg13_hv_pmos w=10u l=0.5u ng=2 ; own n-well, gm/ID 10
XM7  PA_OUT VBP VDD VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA

* INJECTION CAPACITOR
* The unit MIM is 1.28 um (2.66 fF). The extraction adds 0.27 to 0.29 fF per unit from the TopMetal1
* strap to the bottom plate, which makes Cinj 2.95 fF and Cf 49.9 fF. The schematic alone is 10 % low.
XCI   IN  CAL cap_cmim w=1.28u l=1.28u ; 2.95 fF with its strap, 22100 e for a 1.2 V fall

* FEEDBACK CAPACITOR
* Cf is 17 units of the injection capacitor so that both sit in one array and track. Its output
* plate is the port FB, joined to PA_OUT one level up, so that a bench can break the loop there.
XCF1  IN  FB  cap_cmim w=1.28u l=1.28u
XCF2  IN  FB  cap_cmim w=1.28u l=1.28u
XCF3  IN  FB  cap_cmim w=1.28u l=1.28u
XCF4  IN  FB  cap_cmim w=1.28u l=1.28u
XCF5  IN  FB  cap_cmim w=1.28u l=1.28u
XCF6  IN  FB  cap_cmim w=1.28u l=1.28u
XCF7  IN  FB  cap_cmim w=1.28u l=1.28u
XCF8  IN  FB  cap_cmim w=1.28u l=1.28u
XCF9  IN  FB  cap_cmim w=1.28u l=1.28u
XCF10 IN  FB  cap_cmim w=1.28u l=1.28u
XCF11 IN  FB  cap_cmim w=1.28u l=1.28u
XCF12 IN  FB  cap_cmim w=1.28u l=1.28u
XCF13 IN  FB  cap_cmim w=1.28u l=1.28u
XCF14 IN  FB  cap_cmim w=1.28u l=1.28u
XCF15 IN  FB  cap_cmim w=1.28u l=1.28u
XCF16 IN  FB  cap_cmim w=1.28u l=1.28u
XCF17 IN  FB  cap_cmim w=1.28u l=1.28u

* RESET PATH
* The switch sits on the IN side so that the resistor's own capacitance to substrate hangs on FB, never on IN.
* The dummy turns on as the switch turns off and takes back the holes released into IN. Alone, the switch
* left -21 mV on PA_OUT at release (about 6,800 e).
XMSW  IN  RSTB MID VDD sg13_hv_pmos w=0.65u l=0.4u ; a little over twice the dummy, part of its charge leaves through MID
XMDM  IN  RST  IN  VDD sg13_hv_pmos w=0.3u  l=0.4u ; dummy half switch, smallest width
* XRST is drawn as 48 stripes and 47 bends, and l is one stripe as the PCell takes it. The model's
* effective length, 48 l plus the bends, is the 1923 um of the straight resistor.
XRST  MID FB   VSS rppd w=0.5u l=39.35u b=47      ; 1 Mohm, zero of R Cf at 3.2 MHz
.ends preamp_core
