* gs_case_mux2_tg inverting two-input multiplexer, Y = S ? !A1 : !A0
* Transmission gates pass A0 (S low) or A1 (S high) onto X, and an inverter drives Y from X.
.subckt gs_case_mux2_tg A0 A1 S Y VDD VSS VNW VSUB
MP1 SB S VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 SB S VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 X S A0 VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 X SB A0 VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP3 X SB A1 VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 X S A1 VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP4 Y X VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 Y X VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
