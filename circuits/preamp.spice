.subckt preamp IN OUT RST VBP VCP VBN VCN VDD VSS

* INPUT DEVICE
XM1  FOLD IN   VDD  VDD sg13_hv_pmos w=168u l=0.7u ng=12 ; gm/ID 11 at 80 uA, 118 um2 of gate against 570 fF

* FOLD SINK
* VBN is low-passed at 400 Hz before the sink. Unfiltered, the bias line noise through the
* sink tripled the series noise. Above the corner the filter's own noise falls as
* sqrt(4kT/R)/(2 pi f C), so R is high-resistance poly and C is large. The capacitor goes to
* VDD, where it also cancels part of the supply feedthrough of the input device.
XRF  VBN  VBNF VSS rhigh w=0.5u l=3380u                  ; 10 Mohm, no DC current
XMC  VDD  VBNF VDD VDD sg13_hv_pmos w=900u l=10u ng=90   ; 40 pF, inverted gate

* The filter would take 400 us to settle after power-up, and VR follows the sink current, so every
* reset phase shorts it. The filter then starts each measurement settled.
XMF  VBN  RST  VBNF VSS sg13_hv_nmos w=2u l=0.5u          ; about 2 kohm at 2.4 V of gate drive, 80 ns with 40 pF
XM2  FOLD VBNF DEGEN VSS sg13_hv_nmos w=272u l=2u ng=16 ; 90 uA at gm/ID 13, large for 1/f
XR2  DEGEN VSS VSS rppd w=4u l=31u                       ; 2 kohm, sink gm down by 1 + gm R = 3.3

* CASCODE AND LOAD
* Noise of the bias cell's VCN devices reached OUT through this cascode, 7 e rms at 6 us in the
* noise bench's device list. The cascode gate gets its own filter, shorted in reset.
XRC  VCN  VCNF VSS rhigh w=0.5u l=1360u                  ; 4 Mohm
XMCC VSS  VCNF VSS VSS sg13_hv_nmos w=220u l=10u ng=22   ; 10 pF, 4 kHz
XMFC VCN  RST  VCNF VSS sg13_hv_nmos w=2u l=0.5u          ; settles the filter in reset, as XMF
XM3  GAIN VCNF FOLD VSS sg13_hv_nmos w=16u l=0.5u ng=2   ; gm/ID 19 for the fold node pole
XM4  LOAD VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA
XM5  GAIN VCP  LOAD VDD sg13_hv_pmos w=8u  l=1u  ng=2

* COMPENSATION
XC1  GAIN VSS  cap_cmim w=16u l=16u                      ; 0.39 pF

* OUTPUT FOLLOWER
XM6  VSS  GAIN OUT  OUT sg13_hv_pmos w=10u l=0.5u ng=2   ; own n-well, gm/ID 10
XM7  OUT  VBP  VDD  VDD sg13_hv_pmos w=8u  l=2u  ng=2    ; 10 uA
.ends preamp
