* dynamic node that is no net of the cell
.subckt gs_case A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage evaluate n-dynamic Y
*@ dynamic Z
MP0 Y CLK VDD VNW sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN0 Y A Y_PD VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MN1 Y_PD CLK VSS VSUB sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
