* gs_t_xor2 test XOR2
* The AOI21 sees A and B directly and through the NOR, so the cell is not monotonic.
.subckt gs_t_xor2 A B Y VDD VSS VNW VSUB
*@ stage nor static-inverting AB
*@ stage aoi static-nonmonotonic Y
MP1 P1 A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP2 AB B P1 VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 AB A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN2 AB B VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP3 P2 A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP4 P2 B VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP5 Y AB P2 VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN3 Y AB VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN4 Y A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 N1 B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
