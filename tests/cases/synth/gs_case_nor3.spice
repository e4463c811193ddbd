* gs_case_nor3 three-input NOR, Y = !(A | B | C)
.subckt gs_case_nor3 A B C Y VDD VSS VNW VSUB
MP1 P1 A VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 P2 B P1 VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3 Y C P2 VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 Y B VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 Y C VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
