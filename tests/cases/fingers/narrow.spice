* fingers too narrow for their contacts
.subckt gs_narrow A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=2 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=2 m=1
.ends
