.subckt vbl VBL VBP VCP VBN VCN VDD VSS
XCB  VBL  VSS      cap_cmim w=57.7u l=57.7u
XMN  VBL  VBL VSS  VSS sg13_hv_nmos w=8u l=8u
XMPC VBL  VCP src  VDD sg13_hv_pmos w=4u l=1u
XMP  src  VBP VDD  VDD sg13_hv_pmos w=4u l=2u
.ends vbl
