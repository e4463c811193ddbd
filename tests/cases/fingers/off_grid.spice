* a channel length off the generator's 10 nm step
.subckt gs_off_grid A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.135u
MP1 Y A VDD VNW sg13_lv_pmos w=0.6u l=0.13u
.ends
