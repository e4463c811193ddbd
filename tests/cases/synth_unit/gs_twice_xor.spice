* two-input XOR under the name that the rebuild test uses twice
* NOR of the inputs feeding an AOI21, ten devices. The AOI21 sees A and B both directly and
* through the NOR, so it is not monotonic in the cell inputs.
.subckt gs_twice A B Y VDD VSS VNW VSUB
*@ stage nor static-inverting NOR_AB
*@ stage aoi static-nonmonotonic Y
MP1 NOR_PU A VDD VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 NOR_AB B NOR_PU VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1 NOR_AB A VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN2 NOR_AB B VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MP3 Y_PU A VDD VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP4 Y_PU B VDD VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP5 Y NOR_AB Y_PU VNW sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MN3 Y NOR_AB VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN4 Y A Y_PD VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN5 Y_PD B VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends
