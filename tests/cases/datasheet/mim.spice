.subckt unit A B VSS
XC1 A B cap_cmim w=10u l=10u
XM1 A B VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends unit

.subckt top A B VSS
X1 A B VSS unit
X2 A B VSS unit
XC2 A VSS cap_cmim w=5u l=2u   ; 15 fF
.ends top
