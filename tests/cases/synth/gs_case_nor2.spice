* gs_case_nor2 two-input NOR, Y = !(A | B)
.subckt gs_case_nor2 A B Y VDD VSS VNW VSUB
MP1 Y_PU A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 Y B Y_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN2 Y B VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends
