* stage that floats with no clock
.subckt gs_float A B Y VDD VSS VNW VSUB
*@ stage pass static-inverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y A N1 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 N1 B VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
