.subckt preamp IN OUT RST VBP VCP VBN VCN VDD VSS

* INPUT DEVICE
XM1  FOLD IN   VDD  VDD sg13_hv_pmos w=168u l=0.7u ng=12 ; gm/ID 11 at 80 uA, 118 um2 of gate against 570 fF

* FOLD SINK
* VBN is low-passed at 4 kHz before the sink. Unfiltered, the bias line noise through the
* sink tripled the series noise. The capacitor goes to VDD, where it also cancels part of
* the supply feedthrough of the input device.
XRF  VBN  VBNF VSS rppd w=0.5u l=3846u                   ; 2 Mohm
XMC  VDD  VBNF VDD VDD sg13_hv_pmos w=450u l=10u ng=45   ; 20 pF, inverted gate

* The filter would take 40 us to settle after power-up, and VR follows the sink current, so every
* reset phase shorts it. The filter then starts each measurement settled.
XMF  VBN  RST  VBNF VSS sg13_hv_nmos w=2u l=0.5u          ; about 2 kohm at 2.4 V of gate drive, 40 ns with 20 pF
XM2  FOLD VBNF DEGEN VSS sg13_hv_nmos w=272u l=2u ng=16 ; 90 uA at gm/ID 13, large for 1/f
XR2  DEGEN VSS VSS rppd w=4u l=31u                       ; 2 kohm, sink gm down by 1 + gm R = 3.3

* CASCODE AND LOAD
XM3  GAIN VCN  FOLD VSS sg13_hv_nmos w=16u l=0.5u ng=2   ; gm/ID 19 for the fold node pole
XM4  LOAD VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA
XM5  GAIN VCP  LOAD VDD sg13_hv_pmos w=8u  l=1u  ng=2

* COMPENSATION
XC1  GAIN VSS  cap_cmim w=16u l=16u                      ; 0.39 pF

* OUTPUT FOLLOWER
XM6  VSS  GAIN OUT  OUT sg13_hv_pmos w=10u l=0.5u ng=2   ; own n-well, gm/ID 10
XM7  OUT  VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA
.ends preamp
