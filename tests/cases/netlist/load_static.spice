* load annotation on a port that is not dynamic
.subckt gs_case A Q VDD VSS VNW VSUB
*@ load Q 1.5f
MP1 Q A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Q A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u
.ends
