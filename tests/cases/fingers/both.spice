* nf and ng that disagree
.subckt gs_both A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=1.0u l=0.13u nf=2 ng=4
MP1 Y A VDD VNW sg13_lv_pmos w=0.6u l=0.13u
.ends
