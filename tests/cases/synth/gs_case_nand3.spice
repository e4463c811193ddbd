* gs_case_nand3 three-input NAND, Y = !(A & B & C)
.subckt gs_case_nand3 A B C Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP2 Y B VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP3 Y C VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1 Y A N1 VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2 N1 B N2 VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN3 N2 C VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
