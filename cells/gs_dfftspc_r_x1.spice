* gs_dfftspc_r_x1 rising-edge TSPC register
* Conventional TSPC register of 'Development of a Cell Library for High-Speed Digital CMOS
* Circuits', section 'Rising-edge conventional D flip-flop', resized for SG13G2 at 1.2 V.
* A static inverter follows the n-latch so that Q never floats in the routed block.
.subckt gs_dfftspc_r_x1 D CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ stage sample p-latch X
*@ stage evaluate n-dynamic Y
*@ stage hold n-latch QB
*@ stage drive static-inverting Q
*@ dynamic X
*@ dynamic Y
*@ dynamic QB
*@ output Q static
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
.ends
