* a device too narrow for its contacts
.subckt gs_k025 A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=0.3u l=0.13u
MN1 Y A VSS VSUB sg13_lv_nmos w=0.25u l=0.13u
.ends
