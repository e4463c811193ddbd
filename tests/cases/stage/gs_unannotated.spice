* inverter with no stage annotation
.subckt gs_unannotated A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
