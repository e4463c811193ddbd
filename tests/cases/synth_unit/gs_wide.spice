* wide NMOS beside a narrow PMOS
.subckt gs_wide A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=0.5u l=0.13u
MN1 Y A VSS VSUB sg13_lv_nmos w=1.1u l=0.13u
.ends
