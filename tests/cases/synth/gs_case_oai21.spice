* gs_case_oai21 OR-AND-invert, Y = !((A1 | A2) & B1)
.subckt gs_case_oai21 A1 A2 B1 Y VDD VSS VNW VSUB
MP1 Y_PU A1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 Y A2 Y_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3 Y B1 VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 Y B1 Y_PD VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2 Y_PD A1 VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN3 Y_PD A2 VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
