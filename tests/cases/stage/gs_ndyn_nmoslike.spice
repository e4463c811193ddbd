* NMOS-like n-dynamic stage: the clocked foot removed
.subckt gs_ndyn_nmoslike A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage evaluate n-dynamic Y
*@ dynamic Y
MP1 Y CLK VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
