* gs_case_nand2_long two-input NAND, Y = !(A & B), 0.2 um gates
.subckt gs_case_nand2_long A B Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=1.0u l=0.2u ng=1 m=1
MP2 Y B VDD VNW sg13_lv_pmos w=1.0u l=0.2u ng=1 m=1
MN1 Y A Y_PD VSUB sg13_lv_nmos w=0.8u l=0.2u ng=1 m=1
MN2 Y_PD B VSS VSUB sg13_lv_nmos w=0.8u l=0.2u ng=1 m=1
.ends
