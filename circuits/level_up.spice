.subckt level_up A Y YB VDD VDDD VSS

* INPUT INVERTER
XIP  abar A    VDDD VDDD sg13_hv_pmos w=2u   l=0.5u          ; hv device, 1.08 V is enough to switch it
XIN  abar A    VSS  VSS  sg13_hv_nmos w=1u   l=0.5u          ; drives only the XN2 gate

* CROSS-COUPLED CORE
* The pull-downs get only VDDD on their gates while the PMOS get all of VDD. At VDD 3.6 V,
* VDDD 1.08 V, ss and -40 C an NMOS still sinks 11 times the current of a PMOS.
XN1  q1   A    VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=2    ; wide and short for drive at 1.08 V
XN2  q2   abar VSS  VSS  sg13_hv_nmos w=8u   l=0.45u ng=2    ; same as XN1
XP1  q1   q2   VDD  VDD  sg13_hv_pmos w=0.5u l=3u            ; long and narrow, loses to XN1
XP2  q2   q1   VDD  VDD  sg13_hv_pmos w=0.5u l=3u            ; same as XP1

* OUTPUT BUFFERS
XYP  Y    q1   VDD  VDD  sg13_hv_pmos w=4u   l=0.5u          ; drives the bank switch gates, under 0.5 pF
XYN  Y    q1   VSS  VSS  sg13_hv_nmos w=2u   l=0.5u
XBP  YB   q2   VDD  VDD  sg13_hv_pmos w=4u   l=0.5u
XBN  YB   q2   VSS  VSS  sg13_hv_nmos w=2u   l=0.5u
.ends level_up
