.subckt bias IREF VCP VBN VCN VDD VSS

* REFERENCE BRANCH
* The bench sinks IREF from the cascoded PMOS diode. IREF is also the PMOS mirror gate (VBP) of every block.
XMP1  a1   IREF VDD  VDD sg13_hv_pmos w=4u   l=2u  ; unit 5 uA, L=2u for matching
XMP1C IREF VCP  a1   VDD sg13_hv_pmos w=4u   l=1u  ; cascode keeps VDS of XMP1 equal to the copies

* NMOS BIAS BRANCH
* The copies that feed VBN and VCN have no cascode. With one gated by VCP, the zero-current state was
* stable at ss and -40 C, because VCP is derived from these two branches.
XMP2  VBN  IREF VDD  VDD sg13_hv_pmos w=4u   l=2u  ; copy of the unit
XMN2C VBN  VCN  b2   VSS sg13_hv_nmos w=2u   l=1u  ; NMOS unit cascode
XMN2  b2   VBN  VSS  VSS sg13_hv_nmos w=2u   l=2u  ; NMOS unit, 5 uA, L=2u for matching

* PMOS CASCODE GATE
* A diode of unit/8 sits about 0.4 V below VBP, leaving the unit device 0.3 V above its VDSAT.
XMN3C VCP  VCN  b3   VSS sg13_hv_nmos w=2u   l=1u
XMN3  b3   VBN  VSS  VSS sg13_hv_nmos w=2u   l=2u
XMP3  VCP  VCP  VDD  VDD sg13_hv_pmos w=1u   l=4u  ; W/L = unit/8

* NMOS CASCODE GATE
XMP4  VCN  IREF VDD  VDD sg13_hv_pmos w=4u   l=2u  ; uncascoded, see above
XMN4  VCN  VCN  VSS  VSS sg13_hv_nmos w=0.5u l=4u  ; W/L = unit/8
.ends bias
