* stage that feeds its own gate
.subckt gs_keeper A Y VDD VSS VNW VSUB
*@ stage loop static-inverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 Y Y VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
