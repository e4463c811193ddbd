* ratioed stage with no clock
.subckt gs_fight A B Y VDD VSS VNW VSUB
*@ stage ratio static-inverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y B VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 Y B VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP3 Y B VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
