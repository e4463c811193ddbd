* latch whose dynamic output port states its least load
.subckt gs_nl_load A B CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold n-latch Q
*@ dynamic Q
*@ load Q 1.5f
MP1 Q A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Q CLK N1 VSUB sg13_lv_nmos w=0.9u l=0.13u
MN2 N1 A N2 VSUB sg13_lv_nmos w=0.9u l=0.13u
MN3 N2 B VSS VSUB sg13_lv_nmos w=0.9u l=0.13u
.ends
