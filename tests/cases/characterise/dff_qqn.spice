* gs_dff_qqn: the register with a second, inverted output
.subckt gs_dff_qqn D CLK Q QN VDD VSS VNW VSUB
*@ clock CLK
*@ stage sample p-latch X
*@ stage evaluate n-dynamic Y
*@ stage hold n-latch QB
*@ stage drive static-inverting Q
*@ dynamic X
*@ dynamic Y
*@ dynamic QB
*@ output Q static
*@ stage invert static-inverting QN
*@ output QN static
MP1 X_PU D VDD VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MP2 X CLK X_PU VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN1 X D VSS VSUB sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP3 Y CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN2 Y X Y_PD VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN3 Y_PD CLK VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP4 QB Y VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MN4 QB CLK QB_PD VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN5 QB_PD Y VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP5 Q QB VDD VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN6 Q QB VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MP6 QN Q VDD VNW sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
MN7 QN Q VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends
