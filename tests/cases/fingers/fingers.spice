* fingers: ng, m and a device folded to fit its band
.subckt gs_fingers A Y VDD VSS VNW VSUB
MN1 Y A VSS VSUB sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
MN2 Y A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=3
MP1 Y A VDD VNW sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1
MP2 Y A VDD VNW sg13_lv_pmos w=1.44u l=0.13u ng=1 m=1
MP3 Y A VDD VNW sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends
