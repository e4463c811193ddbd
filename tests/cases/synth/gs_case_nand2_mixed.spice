* gs_case_nand2_mixed two-input NAND, Y = !(A & B), NMOS at l=0.2 um and PMOS at l=0.13 um
.subckt gs_case_nand2_mixed A B Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A N1 VSUB sg13_lv_nmos w=0.84u l=0.2u ng=1 m=1
MN2 N1 B VSS VSUB sg13_lv_nmos w=0.84u l=0.2u ng=1 m=1
.ends
