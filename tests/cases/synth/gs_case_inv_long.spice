* gs_case_inv_long inverter, Y = !A, 0.15 um gates
.subckt gs_case_inv_long A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.15u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.74u l=0.15u ng=1 m=1
.ends
