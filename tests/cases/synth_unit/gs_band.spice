* stack whose second column carries B in the NMOS row and C in the PMOS row
.subckt gs_band A B C Y VDD VSS VNW VSUB
MN1 N1 A VSS VSUB sg13_lv_nmos w=0.9u l=0.13u
MN2 Y B N1 VSUB sg13_lv_nmos w=0.9u l=0.13u
MP1 P1 A VDD VNW sg13_lv_pmos w=1.3u l=0.13u
MP2 Y C P1 VNW sg13_lv_pmos w=1.3u l=0.13u
.ends
