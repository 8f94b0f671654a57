.subckt threshold VTH VBP VCP VBN VCN VDD VSS

* REPLICA OF THE INPUT DEVICE
* The gate sits at the reset level because the sink forces the replica to the
* input device current density. VTH is its drain, one I R drop higher.
XM1 VTH  GATE VDD  VDD sg13_hv_pmos w=21u l=0.7u ng=2 ; input device / 8 at 10 uA
XR1 VTH  GATE VSS  rppd w=1u l=77u                   ; 20 kohm, 0.20 V at 10 uA

* SINK
XM2 GATE VCN  SINK VSS sg13_hv_nmos w=4u l=1u
XM3 SINK VBN  VSS  VSS sg13_hv_nmos w=4u l=2u        ; 10 uA mirror
.ends threshold
