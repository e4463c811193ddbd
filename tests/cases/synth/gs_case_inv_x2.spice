* gs_case_inv_x2 inverter, Y = !A, each device given as two gate fingers that fit their band
.subckt gs_case_inv_x2 A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=1.8u l=0.13u ng=2 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
.ends
