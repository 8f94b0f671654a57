.subckt shaper1 X SUM OUT VBL TP0 TP0B TP1 TP1B CLAMP CLAMPB VDD VSS
XC2A  SUM   OUT         cap_cmim w=24.67u l=24.67u
XR2   SUM   OUT   VSS   rppd w=0.5u l=1968.9u
XC1A  input SUM         cap_cmim w=69.78u l=69.78u
XR1   X     input VSS rppd w=0.5u l=245.9u
XCLN  SUM   CLAMP  OUT  VSS sg13_hv_nmos w=2u   l=0.5u
.ends shaper1
