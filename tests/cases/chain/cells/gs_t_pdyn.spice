* gs_t_pdyn test p-dynamic inverter
.subckt gs_t_pdyn A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage evaluate p-dynamic Y
*@ dynamic Y
MP1 P1 CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2 Y A P1 VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN1 Y CLK VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
