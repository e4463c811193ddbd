* gs_case_aoi22 AND-OR-invert, Y = !(A1 & A2 | B1 & B2)
.subckt gs_case_aoi22 A1 A2 B1 B2 Y VDD VSS VNW VSUB
MP1 Y_PU A1 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP2 Y_PU A2 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3 Y B1 Y_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP4 Y B2 Y_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN1 Y A1 NA VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN2 NA A2 VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN3 Y B1 NB VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN4 NB B2 VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
