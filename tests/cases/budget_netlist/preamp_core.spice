.subckt preamp_core IN PA_OUT CAL RST RSTB VBP VCP VBN VCN VDD VSS
Xfb  IN PA_OUT CAL RSTB VDD VSS feedback
Xamp IN PA_OUT RST VBP VCP VBN VCN VDD VSS preamp
.ends preamp_core
