* inverter whose output is no Verilog name
.subckt gs_bad_name A Y.1 VDD VSS VNW VSUB
*@ stage drive static-inverting Y.1
MP1 Y.1 A VDD VNW sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MN1 Y.1 A VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
