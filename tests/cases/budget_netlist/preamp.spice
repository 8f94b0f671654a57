.subckt preamp IN OUT RST VBP VCP VBN VCN VDD VSS
XM7  OUT  VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ; follower source
XM3  GAIN VCN  FOLD VSS sg13_hv_nmos w=16u l=0.5u
XM1  FOLD IN   VDD  VDD sg13_hv_pmos w=240u l=0.5u ng=16
XR2  DEGEN VSS VSS rppd w=4u l=31u
XM2  FOLD VBN  DEGEN VSS sg13_hv_nmos w=256u l=2u ng=16
XM4  LOAD VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u
.ends preamp
