* load annotation on an internal node
.subckt gs_case A CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ dynamic N1
*@ load N1 1.5f
MP1 Q A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Q CLK N1 VSUB sg13_lv_nmos w=0.5u l=0.13u
MN2 N1 A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u
.ends
