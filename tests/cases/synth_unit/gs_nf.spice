* a two-finger NMOS
.subckt gs_nf A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Y A VSS VSUB sg13_lv_nmos w=1.0u l=0.13u nf=2
.ends
