* gs_t_buf test buffer
.subckt gs_t_buf A Y VDD VSS VNW VSUB
*@ stage first static-inverting AN
*@ stage second static-inverting Y
MP1 AN A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 AN A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP2 Y AN VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN2 Y AN VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
