.subckt channel IN OUT PA_OUT CAL IREF TP0 TP1 RST_LV TRIP_LV VDD VDDD VSS

* BIAS
Xbias IREF VCP VBN VCN VDD VSS bias
Xvbl  VBL IREF VCP VBN VCN VDD VSS vbl

* PREAMPLIFIER AND RESET
Xcore IN PA_OUT CAL RST RSTB IREF VCP VBN VCN VDD VSS preamp_core
Xlvrst RST_LV RST RSTB VDD VDDD VSS level_up

* TRIP DETECTION
Xth  VTH IREF VCP VBN VCN VDD VSS threshold
Xcmp PA_OUT VTH TRIP_LV IREF VCP VBN VCN VDD VDDD VSS comparator

* PEAKING-TIME SELECT
Xlvtp0 TP0 TP0H TP0HB VDD VDDD VSS level_up
Xlvtp1 TP1 TP1H TP1HB VDD VDDD VSS level_up

* SHAPER
* The reset phase also closes the stage-1 clamp, so C1 takes the reset step while OUT stays at baseline.
Xs1 PA_OUT SUM1 OUT1 VBL TP0H TP0HB TP1H TP1HB RST RSTB VDD VSS shaper1
Xa1 VBL SUM1 OUT1 IREF VCP VBN VCN VDD VSS shaper_opamp
Xs2 OUT1 SUM2 OUT VBL TP0H TP0HB TP1H TP1HB VDD VSS shaper2
Xa2 VBL SUM2 OUT IREF VCP VBN VCN VDD VSS shaper_opamp

* WIRE LOAD ESTIMATES
* Schematic estimates of routing capacitance, removed once the block is drawn and extracted.
Cw_in     IN     VSS 10f
Cw_paout  PA_OUT VSS 25f
Cw_vth    VTH    VSS 10f
Cw_sum1   SUM1   VSS 15f
Cw_out1   OUT1   VSS 20f
Cw_sum2   SUM2   VSS 15f
Cw_out    OUT    VSS 20f
Cw_vbl    VBL    VSS 30f
Cw_rstb   RSTB   VSS 20f
Cw_rst    RST    VSS 30f
.ends channel
