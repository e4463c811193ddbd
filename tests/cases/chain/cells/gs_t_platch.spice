* gs_t_platch test p-latch
.subckt gs_t_platch A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold p-latch Y
*@ dynamic Y
MP1 P1 A VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2 Y CLK P1 VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
