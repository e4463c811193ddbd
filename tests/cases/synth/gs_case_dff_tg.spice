* gs_case_dff_tg rising-edge register, Q takes D when CLK rises
* Two latches of the gs_case_latch_tg kind: the master on M is open while CLK is low, the slave on
* S while CLK is high. CLKB and CLKP are the register's own clock, inverted and restored.
.subckt gs_case_dff_tg D CLK Q VDD VSS VNW VSUB
MP1 CLKB CLK VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 CLKB CLK VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP2 CLKP CLKB VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN2 CLKP CLKB VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP3 M CLKP D VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN3 M CLKB D VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP4 MB M VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN4 MB M VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP5 MF MB VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN5 MF MB VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP6 M CLKB MF VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN6 M CLKP MF VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP7 S CLKB MF VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN7 S CLKP MF VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP8 SB S VDD VNW sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN8 SB S VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP9 Q SB VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN9 Q SB VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 S CLKP Q VNW sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MN10 S CLKB Q VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
