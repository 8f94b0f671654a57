.subckt bias_filter VBN VCN VBNF VCNF RST VDD VSS

* FOLD SINK GATE
* VBN is low-passed at 400 Hz before the preamplifier's fold sink. Unfiltered, the bias line noise
* through the sink tripled the series noise. Above the corner the filter's own noise falls as
* sqrt(4kT/R)/(2 pi f C), so R is high-resistance poly and C is large. The capacitor goes to
* VDD, where it also cancels part of the supply feedthrough of the input device.
XRF  VBN  VBNF VSS rhigh w=0.5u l=3380u                  ; 10 Mohm, no DC current
XMC  VDD  VBNF VDD VDD sg13_hv_pmos w=900u l=10u ng=90   ; 40 pF, inverted gate

* The filter would take 400 us to settle after power-up, and VR follows the sink current, so every
* reset phase shorts it. The filter then starts each measurement settled.
XMF  VBN  RST  VBNF VSS sg13_hv_nmos w=2u l=0.5u          ; about 2 kohm at 2.4 V of gate drive, 80 ns with 40 pF

* CASCODE GATE
* Noise of the bias cell's VCN devices reached the preamplifier output through its cascode,
* 7 e rms at 6 us in the noise bench's device list, so the cascode gate has its own filter.
XRC  VCN  VCNF VSS rhigh w=0.5u l=1360u                  ; 4 Mohm
XMCC VSS  VCNF VSS VSS sg13_hv_nmos w=220u l=10u ng=22   ; 10 pF, 4 kHz
XMFC VCN  RST  VCNF VSS sg13_hv_nmos w=2u l=0.5u          ; settles the filter in reset, as XMF
.ends bias_filter
