* gs_t_inv test inverter
.subckt gs_t_inv A Y VDD VSS VNW VSUB
*@ stage invert static-inverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
