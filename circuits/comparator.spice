.subckt comparator INP INN TRIP VBP VCP VBN VCN VDD VDDD VSS

* INPUT PAIR
XM1  OUTA INP  TAIL VSS sg13_hv_nmos w=10u l=2u ; 1.6 mV sigma offset
XM2  OUTB INN  TAIL VSS sg13_hv_nmos w=10u l=2u
XM3  TAIL VCN  SINK1 VSS sg13_hv_nmos w=2u l=1u
XM4  SINK1 VBN VSS  VSS sg13_hv_nmos w=2u l=2u  ; 5 uA tail

* HYSTERETIC LOAD
* Cross-coupled devices 1.2 times the diodes give about 20 mV of hysteresis.
XM5  OUTA OUTA VDD  VDD sg13_hv_pmos w=2u l=2u
XM6  OUTB OUTB VDD  VDD sg13_hv_pmos w=2u l=2u
XM7  OUTA OUTB VDD  VDD sg13_hv_pmos w=2.4u l=2u
XM8  OUTB OUTA VDD  VDD sg13_hv_pmos w=2.4u l=2u

* SECOND STAGE
XM9  OUT2 OUTB VDD  VDD sg13_hv_pmos w=8u l=2u  ; four diodes wide, so OUT2 flips only after the first stage has latched
XM10 OUT2 VBN  VSS  VSS sg13_hv_nmos w=2u l=2u  ; 5 uA

* OUTPUT INVERTER ON VDDD
XM11 TRIP OUT2 VDDD VDDD sg13_hv_pmos w=2u l=0.5u
XM12 TRIP OUT2 VSS  VSS  sg13_hv_nmos w=1u l=0.5u
.ends comparator
