* gs_case_inv_x4 inverter, Y = !A, given as two gate fingers a device, each wider than its band, so synth folds each device into three
.subckt gs_case_inv_x4 A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
.ends
