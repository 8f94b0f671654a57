.subckt preamp_core IN PA_OUT CAL RST RSTB VBP VCP VBN VCN VDD VSS
Xamp IN PA_OUT RST VBP VCP VBN VCN VDD VSS preamp
Xfb  IN PA_OUT CAL RSTB VDD VSS feedback
.ends preamp_core
