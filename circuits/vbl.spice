.subckt vbl VBL VBP VCP VBN VCN VDD VSS

* CURRENT SOURCE
XMP  src  VBP VDD  VDD sg13_hv_pmos w=4u l=2u                 ; one bias unit, 5 uA
XMPC VBL  VCP src  VDD sg13_hv_pmos w=4u l=1u                 ; unit cascode

* DIODE
XMN  VBL  VBL VSS  VSS sg13_hv_nmos w=8u l=8u                 ; gm/ID 6, VGS 0.91 V at 5 uA, 64 um2 for 1/f
XCB  VBL  VSS      cap_cmim w=57.7u l=57.7u                   ; 5 pF, holds VBL against gate coupling above 1 MHz
.ends vbl
