.subckt feedback IN OUT CAL RSTB VDD VSS
XCF1  IN  OUT cap_cmim w=1.35u l=1.35u
XMSW  IN  RSTB MID VDD sg13_hv_pmos w=0.5u l=0.5u
XRST  MID OUT  VSS rppd w=0.5u l=1923u
.ends feedback
