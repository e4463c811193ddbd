* inverter for synth tests
.subckt gs_inv_test A Y VDD VSS VNW VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
