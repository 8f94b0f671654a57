.subckt shaper1 X SUM OUT VBL TP0 TP0B TP1 TP1B CLAMP CLAMPB VDD VSS

* VBL is not connected inside. Free plates of unused units go to VSS, because plates held at
* VBL couple the output swing into the op-amps' positive inputs.

* INPUT RESISTOR
XR1   X     input VSS rppd w=0.5u l=245.9u                    ; 125 kohm, G1 = 8

* C1 BANK
* The first units of C1 and C2 are trimmed to 0.913 and the others to 0.983 so that the peaking
* time, op-amp delay and rppd capacitance included, is 0.993 of the setting at tt.
XC1A  input SUM         cap_cmim w=69.78u l=69.78u            ; 7.3 pF, always connected
XS1P0 input TP0B  a0    VDD sg13_hv_pmos w=4u   l=0.5u        ; X side near 2.6 V, under 2 kohm
XC1B  a0    b0          cap_cmim w=72.41u l=72.41u            ; 7.86 pF
XS1N0 SUM   TP0   b0    VSS sg13_hv_nmos w=4u   l=0.5u        ; summing-node side, about 1 kohm
XT1A0 a0    TP0B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal
XT1B0 b0    TP0B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal

XS1P1 input TP1B  a1    VDD sg13_hv_pmos w=8u   l=0.5u        ; twice the TP0 switch for twice the C
XC1C  a1    b1          cap_cmim w=72.41u l=72.41u            ; 7.86 pF
XC1D  a1    b1          cap_cmim w=72.41u l=72.41u            ; 7.86 pF
XS1N1 SUM   TP1   b1    VSS sg13_hv_nmos w=8u   l=0.5u        ; twice the TP0 switch
XT1A1 a1    TP1B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal
XT1B1 b1    TP1B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal

* FEEDBACK
XR2   SUM   OUT   VSS   rppd w=0.5u l=1968.9u                 ; 1 Mohm
XC2A  SUM   OUT         cap_cmim w=24.67u l=24.67u            ; 0.91 pF, always connected

XS2N0 SUM   TP0   c0    VSS sg13_hv_nmos w=2u   l=0.5u        ; zero above 100 MHz with 1 pF
XC2B  c0    OUT         cap_cmim w=25.60u l=25.60u            ; 0.98 pF
XT2C0 c0    TP0B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal

XS2N1 SUM   TP1   c1    VSS sg13_hv_nmos w=4u   l=0.5u        ; twice the TP0 switch
XC2C  c1    OUT         cap_cmim w=36.20u l=36.20u            ; 1.97 pF
XT2C1 c1    TP1B  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u        ; ties unused plate, no signal

* CLAMP
* The PMOS has its own n-well on OUT. SUM and OUT are both at VBL while clamped, so it has no body
* effect and conducts with 0.9 V of gate drive, and its opening charge offsets the NMOS charge.
* Its SUM-side diffusion turns on only when OUT falls about 0.5 V below SUM, twice the full-scale swing.
XCLN  SUM   CLAMP  OUT  VSS sg13_hv_nmos w=2u   l=0.5u        ; about 1 kohm, far below R1
XCLP  SUM   CLAMPB OUT  OUT sg13_hv_pmos w=14u  l=0.5u        ; 2 to 4 kohm, width balances the NMOS charge at 2 and 8 us
.ends shaper1
