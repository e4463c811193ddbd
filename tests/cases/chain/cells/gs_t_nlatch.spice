* gs_t_nlatch test n-latch
.subckt gs_t_nlatch A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold n-latch Y
*@ dynamic Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y CLK N1 VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 N1 A VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
