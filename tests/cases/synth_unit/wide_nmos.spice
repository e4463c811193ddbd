* inverter whose NMOS is wider than the slice's NMOS band
.subckt gs_wide_nmos A Y VDD VSS VNW VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
