* p-latch whose floating output is not annotated dynamic
.subckt gs_no_dynamic A CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold p-latch Q
MP1 Q CLK VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Q A VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends
