* column whose NMOS and PMOS gates are on different nets
.subckt gs_cross2 A B W VDD VSS VNW VSUB
*@ stage s static-nonmonotonic Y
*@ stage i1 static-inverting Z
*@ stage i2 static-inverting W
MP1 Y B VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP2 Z Y VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN2 Z Y VSS VSUB sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP3 W Z VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN3 W Z VSS VSUB sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
