* gs_case_xnor2 two-input XNOR, Y = !(A ^ B)
* NAND of the inputs feeding an OAI21, the mirror of gs_xor2_x1.
.subckt gs_case_xnor2 A B Y VDD VSS VNW VSUB
MP1 NAND_AB A VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP2 NAND_AB B VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 NAND_AB A NAND_PD VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 NAND_PD B VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Y_PU A VDD VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP4 Y B Y_PU VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP5 Y NAND_AB VDD VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MN3 Y NAND_AB Y_PD VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN4 Y_PD A VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN5 Y_PD B VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends
