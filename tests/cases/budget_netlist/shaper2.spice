.subckt shaper2 IN SUM OUT VBL TP0 TP0B TP1 TP1B VDD VSS
XR4   SUM   OUT   VSS   rppd w=0.5u l=1968.9u
XC4A  SUM   OUT         cap_cmim w=24.67u l=24.67u
XR3   IN    SUM   VSS   rppd w=0.5u l=234.1u
.ends shaper2
