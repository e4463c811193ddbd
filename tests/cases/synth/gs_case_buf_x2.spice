* gs_case_buf_x2 buffer, Y = A, two inverters
.subckt gs_case_buf_x2 A Y VDD VSS VNW VSUB
MP1 AB A VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 AB A VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 Y AB VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
MN2 Y AB VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
.ends
