.subckt preamp_core IN PA_OUT FB CAL RST RSTB VBP VCP VBNF VCNF VDD VSS
XM7  PA_OUT VBP VDD VDD sg13_hv_pmos w=8u  l=2u
XCF1 IN  FB  cap_cmim w=1.35u l=1.35u
XMDM IN  RST  IN  VDD sg13_hv_pmos w=0.3u l=0.4u
XM3  GAIN VCNF FOLD VSS sg13_hv_nmos w=16u l=0.5u
XM1  FOLD IN   VDD  VDD sg13_hv_pmos w=240u l=0.5u ng=16
XR2  DEGEN VSS VSS rppd w=4u l=31u
XMSW IN  RSTB MID VDD sg13_hv_pmos w=0.65u l=0.4u
XM2  FOLD VBNF DEGEN VSS sg13_hv_nmos w=256u l=2u ng=16
XM4  LOAD VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u
XRST MID FB VSS rppd w=0.5u l=1923u
.ends preamp_core
