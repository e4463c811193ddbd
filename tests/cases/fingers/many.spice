* more fingers than one cell draws
.subckt gs_many A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u m=33
MP1 Y A VDD VNW sg13_lv_pmos w=0.6u l=0.13u m=32
.ends
