* two-contact column with little room between the rows
.subckt gs_ov1 A B W VDD VSS VNW VSUB
MP1 Y B VDD VNW sg13_lv_pmos w=1.25u l=0.13u
MN1 Y A VSS VSUB sg13_lv_nmos w=0.95u l=0.13u
MP2 Z Y VDD VNW sg13_lv_pmos w=0.6u l=0.13u
MN2 Z Y VSS VSUB sg13_lv_nmos w=0.4u l=0.13u
MP3 W Z VDD VNW sg13_lv_pmos w=0.6u l=0.13u
MN3 W Z VSS VSUB sg13_lv_nmos w=0.4u l=0.13u
.ends
