* two-input multiplexer drawn at its first aligned column layout
* Static multiplexer, Y = S ? A1 : A0, twelve devices. An inverter makes SB, an AOI22 forms the
* inverse of Y on YB and an output inverter drives Y. YB sees S both directly and through SB, so
* its stage is not monotonic in the cell inputs.
.subckt gs_mux_aligned A0 A1 S Y VDD VSS VNW VSUB
*@ stage select static-inverting SB
*@ stage aoi static-nonmonotonic YB
*@ stage drive static-inverting Y
MP1 SB S VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN1 SB S VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 YB_PU A0 VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP3 YB_PU SB VDD VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP4 YB A1 YB_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MP5 YB S YB_PU VNW sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MN2 YB A0 N0 VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN3 N0 SB VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN4 YB A1 N1 VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN5 N1 S VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MP6 Y YB VDD VNW sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
MN6 Y YB VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
