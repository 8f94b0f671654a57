.subckt shaper2 IN SUM OUT VBL TP0 TP0B TP1 TP1B VDD VSS

* VBL is not connected inside. Free plates of unused units go to VSS.

* INPUT RESISTOR
XR3   IN    SUM   VSS   rppd w=0.5u l=234.1u                  ; 119 kohm, G2 = 8.4

* FEEDBACK
* C4 carries the same trim as C1 and C2 in the first stage.
XR4   SUM   OUT   VSS   rppd w=0.5u l=1968.9u                 ; 1 Mohm
XC4A  SUM   OUT         cap_cmim w=24.67u l=24.67u            ; 0.91 pF, always connected

* The switches sit on the summing node. At OUT an NMOS would stop conducting near 1.75 V when cold.
XS4N0 SUM   TP0   d0    VSS sg13_hv_nmos w=2u   l=0.5u        ; zero above 100 MHz with 1 pF
XC4B  d0    OUT         cap_cmim w=25.60u l=25.60u            ; 0.98 pF
XT4D0 d0    TP0B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal

XS4N1 SUM   TP1   d1    VSS sg13_hv_nmos w=4u   l=0.5u        ; twice the TP0 switch
XC4C  d1    OUT         cap_cmim w=36.20u l=36.20u            ; 1.97 pF
XT4D1 d1    TP1B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal
.ends shaper2
