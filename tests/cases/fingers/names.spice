* a finger name that another device already has
.subckt gs_names A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=1.0u l=0.13u ng=2
mn1_2 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u
MP1 Y A VDD VNW sg13_lv_pmos w=0.6u l=0.13u
.ends
