* gs_t_nand2 test NAND2
.subckt gs_t_nand2 A B Y VDD VSS VNW VSUB
*@ stage nand static-inverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP2 Y B VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 N1 B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
