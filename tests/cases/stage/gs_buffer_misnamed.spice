* two-stage buffer annotated with a wrong kind
.subckt gs_buffer_misnamed A Y VDD VSS VNW VSUB
*@ stage first static-inverting AB
*@ stage second static-noninverting Y
MP1 AB A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 AB A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 Y AB VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN2 Y AB VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
