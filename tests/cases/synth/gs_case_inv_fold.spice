* gs_case_inv_fold inverter, Y = !A, devices wider than their bands
* Neither device states fingers. The 2.9 um PMOS needs three fingers in its 1.44 um band, and
* 2.9 um does not split into three equal widths on the 5 nm grid.
.subckt gs_case_inv_fold A Y VDD VSS VNW VSUB
MP1 Y A VDD VNW sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends
