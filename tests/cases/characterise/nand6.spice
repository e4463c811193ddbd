* nand6: a gate just inside and just past the characteriser's limit of data inputs
.subckt gs_nand6 A1 A2 A3 A4 A5 A6 Y VDD VSS VNW VSUB
*@ stage nand static-inverting Y
MP1 Y A1 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP2 Y A2 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP3 Y A3 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP4 Y A4 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP5 Y A5 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP6 Y A6 VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y A1 N1 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 N1 A2 N2 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 N2 A3 N3 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN4 N3 A4 N4 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN5 N4 A5 N5 VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN6 N5 A6 VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
