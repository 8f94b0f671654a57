.subckt shaper_opamp INP INN OUT VBP VCP VBN VCN VDD VSS

* TAIL
XM5  tail_c VBP    VDD    VDD sg13_hv_pmos w=8u  l=2u         ; two bias units, 10 uA
XM5C tail   VCP    tail_c VDD sg13_hv_pmos w=8u  l=1u         ; cascode, 0.45 V above VDSAT at 3.0 V and -40 C

* INPUT PAIR
* The pair has its own n-well on the tail node. With the well at VDD the body effect adds
* about 0.5 V to VSG and the tail cascode runs out of headroom at 3.0 V.
XM1  mirror INN    tail   tail sg13_hv_pmos w=64u l=1u ng=8   ; gm/ID 17 at 5 uA, 64 um2 for offset and 1/f
XM2  first  INP    tail   tail sg13_hv_pmos w=64u l=1u ng=8   ; same as XM1

* MIRROR LOAD
XM3  mirror mirror VSS    VSS sg13_hv_nmos w=6u  l=3u         ; gm/ID 7, low gm keeps its offset share small
XM4  first  mirror VSS    VSS sg13_hv_nmos w=6u  l=3u         ; same as XM3

* SECOND STAGE
XM6  OUT    first  VSS    VSS sg13_hv_nmos w=48u l=1u ng=4    ; gm/ID 15 at 25 uA, gm sets the output pole
XM7  OUT    VBP    VDD    VDD sg13_hv_pmos w=20u l=2u         ; five bias units, no cascode so OUT reaches 2.4 V at 3.0 V

* COMPENSATION
XRZ  first  zero   VSS        rppd w=0.5u l=17.5u             ; 9 kohm, zero near the output pole with 2 pF load
XCC  zero   OUT               cap_cmim w=24.5u l=24.5u        ; 0.9 pF, 15 MHz GBW with gm1 86 uS
.ends shaper_opamp
