* load annotation with a garbled value
.subckt gs_case A CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ dynamic Q
*@ load Q 1..5f
MP1 Q A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Q CLK VSS VSUB sg13_lv_nmos w=0.5u l=0.13u
.ends
