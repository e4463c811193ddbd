* gs_case_latch_tg static latch, Q follows D while CLK is high
* D passes to X through a transmission gate while CLK is high. X drives QB and QB drives Q;
* while CLK is low a second transmission gate returns Q to X and closes the loop.
.subckt gs_case_latch_tg D CLK Q VDD VSS VNW VSUB
MP1 CLKB CLK VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 CLKB CLK VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 X CLKB D VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 X CLK D VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP3 QB X VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 QB X VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP4 Q QB VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 Q QB VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 X CLK Q VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN5 X CLKB Q VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
